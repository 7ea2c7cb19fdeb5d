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
xcf tank_p tank_n sky130_fd_pr__cap_mim_m3_1 w=20.2 l=20.2

* varactors, wells on vctrl
* Minimum-length fingers, because longer ones drop the varactor Q below 5 through the n-well resistance.
* Two pairs are biased 0.5 V apart, so that their C-V slopes overlap into one flat Kvco over
* Vctrl 0.5 to 1.1 V that survives the kit's +-0.11 V shift of the varactor transition.
* upper pair, gates on vvar, slope centred near Vctrl 1.0 V
* 2.4 pF coupling a side, 125 fingers, half the Kvco each
xcvh1 tank_p gate_hp sky130_fd_pr__cap_mim_m3_1 w=34.7 l=34.7
xcvh2 tank_n gate_hn sky130_fd_pr__cap_mim_m3_1 w=34.7 l=34.7
xvh1 gate_hp vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 m=125
xvh2 gate_hn vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 m=125
* 12 kOhm on 2.8 pF, 33 ns
* Each gate resistor loads the tank through its coupling capacitor. The four of them come to
* 12 kOhm differential against the tank's 390 ohm, about 3% of its Q.
xrvh1 gate_hp vvar vss sky130_fd_pr__res_high_po w=0.35 l=11
xrvh2 gate_hn vvar vss sky130_fd_pr__res_high_po w=0.35 l=11

* lower pair, gates at 0.6 vvar, slope centred near Vctrl 0.5 V
xcvl1 tank_p gate_lp sky130_fd_pr__cap_mim_m3_1 w=34.7 l=34.7
xcvl2 tank_n gate_ln sky130_fd_pr__cap_mim_m3_1 w=34.7 l=34.7
xvl1 gate_lp vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 m=125
xvl2 gate_ln vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 m=125
* 20 and 30 kOhm, 12 kOhm Thevenin and 26 uA from vvar a gate
xrvl1a vvar gate_lp vss sky130_fd_pr__res_high_po w=0.35 l=18.3
xrvl1b gate_lp vss vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xrvl2a vvar gate_ln vss sky130_fd_pr__res_high_po w=0.35 l=18.3
xrvl2b gate_ln vss vss sky130_fd_pr__res_high_po w=0.35 l=27.5

* Each bit drives its switch gates to 0.9 vdd, because with the full rail the drain ripple of an on
* switch takes gate-drain past 1.98 V at ff. An off switch drain is held at vdd/2 by a divider
* between vdd and its own bit, so its swing stays between the rails.
* bank bit 0, 51 fF a side, switch Q about 20
xc0p tank_p sw0p sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95
xc0n tank_n sw0n sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95
xs0p sw0p gate0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs0n sw0n gate0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xg0a band0 gate0 vss sky130_fd_pr__res_high_po w=0.35 l=10
xg0b gate0 vss vss sky130_fd_pr__res_high_po w=0.35 l=90
xb0a vdd mid0 vss sky130_fd_pr__res_high_po w=0.35 l=100
xb0b mid0 band0 vss sky130_fd_pr__res_high_po w=0.35 l=100
xb0p sw0p mid0 vss sky130_fd_pr__res_high_po w=0.35 l=100
xb0n sw0n mid0 vss sky130_fd_pr__res_high_po w=0.35 l=100

* bank bit 1, 102 fF a side, switch Q about 20
xc1p tank_p sw1p sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=2
xc1n tank_n sw1n sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=2
xs1p sw1p gate1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1n sw1n gate1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xg1a band1 gate1 vss sky130_fd_pr__res_high_po w=0.35 l=10
xg1b gate1 vss vss sky130_fd_pr__res_high_po w=0.35 l=90
xb1a vdd mid1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xb1b mid1 band1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xb1p sw1p mid1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xb1n sw1n mid1 vss sky130_fd_pr__res_high_po w=0.35 l=100

* bank bit 2, 204 fF a side, switch Q about 20
xc2p tank_p sw2p sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=4
xc2n tank_n sw2n sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=4
xs2p sw2p gate2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2n sw2n gate2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xg2a band2 gate2 vss sky130_fd_pr__res_high_po w=0.35 l=10
xg2b gate2 vss vss sky130_fd_pr__res_high_po w=0.35 l=90
xb2a vdd mid2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xb2b mid2 band2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xb2p sw2p mid2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xb2n sw2n mid2 vss sky130_fd_pr__res_high_po w=0.35 l=100

* bank bit 3, 408 fF a side, switch Q about 20
xc3p tank_p sw3p sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=8
xc3n tank_n sw3n sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 m=8
xs3p sw3p gate3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=32 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3n sw3n gate3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=32 ad=1.16 as=1.16 pd=8.58 ps=8.58
xg3a band3 gate3 vss sky130_fd_pr__res_high_po w=0.35 l=10
xg3b gate3 vss vss sky130_fd_pr__res_high_po w=0.35 l=90
xb3a vdd mid3 vss sky130_fd_pr__res_high_po w=0.35 l=100
xb3b mid3 band3 vss sky130_fd_pr__res_high_po w=0.35 l=100
xb3p sw3p mid3 vss sky130_fd_pr__res_high_po w=0.35 l=100
xb3n sw3n mid3 vss sky130_fd_pr__res_high_po w=0.35 l=100
.ends
