* LC VCO core, 2.29 to 2.60 GHz in 16 bands with a 3 nH coil
.subckt vco vctrl vvar band3 band2 band1 band0 tank_p tank_n itail vdd vss

* cross-coupled pair, gm/ID 10 at balance, 1.8 mA each
* The bodies sit on the tail node in an isolated p-well. With the body on vss the drain-body
* voltage would reach vdd plus the swing, well past 1.98 V.
xm1 tank_p tank_n tail tail sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 tank_n tank_p tail tail sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail mirror 1:60, gm/ID 8 at L 0.5, about 3.5 mA
xm3 itail itail vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 tail itail vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=60 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fixed tank capacitance, 0.87 pF differential
xcf tank_p tank_n sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5

* varactors, 4 pF coupling, wells on vctrl
* Minimum-length fingers, because longer ones drop the varactor Q below 5 through the n-well resistance.
* The gates are biased from vvar, which must sit about 0.3 V above the middle of the Vctrl range.
xcv1 tank_p gate_p sky130_fd_pr__cap_mim_m3_1 w=44 l=44
xcv2 tank_n gate_n sky130_fd_pr__cap_mim_m3_1 w=44 l=44
xv1 gate_p vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 m=205
xv2 gate_n vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 m=205
xrv1 gate_p vvar vss sky130_fd_pr__res_high_po w=0.35 l=10
xrv2 gate_n vvar vss sky130_fd_pr__res_high_po w=0.35 l=10

* Each bit drives its switch gates to 0.9 vdd, because with the full rail the drain ripple of an on
* switch takes gate-drain past 1.98 V at ff. An off switch drain is held at vdd/2 by a divider
* between vdd and its own bit, so its swing stays between the rails.
* bank bit 0, 57 fF a side, switch Q about 20
xc0p tank_p sw0p sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25
xc0n tank_n sw0n sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25
xs0p sw0p gate0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs0n sw0n gate0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xg0a band0 gate0 vss sky130_fd_pr__res_high_po w=0.35 l=10
xg0b gate0 vss vss sky130_fd_pr__res_high_po w=0.35 l=90
xb0a vdd mid0 vss sky130_fd_pr__res_high_po w=0.35 l=100
xb0b mid0 band0 vss sky130_fd_pr__res_high_po w=0.35 l=100
xb0p sw0p mid0 vss sky130_fd_pr__res_high_po w=0.35 l=100
xb0n sw0n mid0 vss sky130_fd_pr__res_high_po w=0.35 l=100

* bank bit 1, 114 fF a side, switch Q about 20
xc1p tank_p sw1p sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25 m=2
xc1n tank_n sw1n sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25 m=2
xs1p sw1p gate1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1n sw1n gate1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xg1a band1 gate1 vss sky130_fd_pr__res_high_po w=0.35 l=10
xg1b gate1 vss vss sky130_fd_pr__res_high_po w=0.35 l=90
xb1a vdd mid1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xb1b mid1 band1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xb1p sw1p mid1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xb1n sw1n mid1 vss sky130_fd_pr__res_high_po w=0.35 l=100

* bank bit 2, 228 fF a side, switch Q about 20
xc2p tank_p sw2p sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25 m=4
xc2n tank_n sw2n sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25 m=4
xs2p sw2p gate2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2n sw2n gate2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xg2a band2 gate2 vss sky130_fd_pr__res_high_po w=0.35 l=10
xg2b gate2 vss vss sky130_fd_pr__res_high_po w=0.35 l=90
xb2a vdd mid2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xb2b mid2 band2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xb2p sw2p mid2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xb2n sw2n mid2 vss sky130_fd_pr__res_high_po w=0.35 l=100

* bank bit 3, 456 fF a side, switch Q about 20
xc3p tank_p sw3p sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25 m=8
xc3n tank_n sw3n sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25 m=8
xs3p sw3p gate3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=32 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3n sw3n gate3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=32 ad=1.16 as=1.16 pd=8.58 ps=8.58
xg3a band3 gate3 vss sky130_fd_pr__res_high_po w=0.35 l=10
xg3b gate3 vss vss sky130_fd_pr__res_high_po w=0.35 l=90
xb3a vdd mid3 vss sky130_fd_pr__res_high_po w=0.35 l=100
xb3b mid3 band3 vss sky130_fd_pr__res_high_po w=0.35 l=100
xb3p sw3p mid3 vss sky130_fd_pr__res_high_po w=0.35 l=100
xb3n sw3n mid3 vss sky130_fd_pr__res_high_po w=0.35 l=100
.ends
