* VCO buffer, two CML pairs for the prescaler and the LO outputs
.subckt vcobuf tank_p tank_n ibias pre_p pre_n lo_p lo_n vdd vss

* 100 fF input coupling, gates biased at 0.61 vdd
xci1 tank_p in_p sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xci2 tank_n in_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrd1 vdd bias vss sky130_fd_pr__res_high_po w=0.35 l=35
xrd2 bias vss vss sky130_fd_pr__res_high_po w=0.35 l=55
xri1 in_p bias vss sky130_fd_pr__res_high_po w=0.35 l=20
xri2 in_n bias vss sky130_fd_pr__res_high_po w=0.35 l=20

* reference diode, 25 uA at gm/ID 9
xm0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* prescaler pair, gm/ID 9 at balance, 0.55 mA into 620 ohm
* Both pairs sit in an isolated p-well on their tail node, because their drains overshoot vdd.
xm1 pre_n in_p tail1 tail1 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 pre_p in_n tail1 tail1 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail 1:16
xm3 tail1 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1 vdd pre_n vss sky130_fd_pr__res_high_po w=1.41 l=1.5
xr2 vdd pre_p vss sky130_fd_pr__res_high_po w=1.41 l=1.5

* LO pair, same sizes
xm4 lo_n in_p tail2 tail2 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5 lo_p in_n tail2 tail2 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6 tail2 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr3 vdd lo_n vss sky130_fd_pr__res_high_po w=1.41 l=1.5
xr4 vdd lo_p vss sky130_fd_pr__res_high_po w=1.41 l=1.5
.ends
