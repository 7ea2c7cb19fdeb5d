* CML to rail-to-rail clock converter

.subckt cml2cmos in_p in_n divclk vdd vss

* reference, about 25 uA from a poly resistor
xrr vdd nb vss sky130_fd_pr__res_high_po w=0.35 l=40
* gm/ID 12, 25 uA
xnr nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* level shifter, gm/ID 11 at 50 uA each
* A shared resistor drops the output common mode by about 0.3 V to leave room under the PMOS loads of the next stage.
xn5 an in_p s1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn6 ap in_n s1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail, 4 times the reference
xn7 s1 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4 kOhm loads for 0.4 V, 3.2 kOhm shared
xrc vdd top vss sky130_fd_pr__res_high_po w=0.35 l=2.3
xrp top ap vss sky130_fd_pr__res_high_po w=0.35 l=3.1
xrn top an vss sky130_fd_pr__res_high_po w=0.35 l=3.1

* input pair, gm/ID 14 at 50 uA each
xn1 d1 ap s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 d2 an s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail, 4 times the reference
xnt s nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS loads and mirrors, gm/ID 9 at 50 uA
xp1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp3 o d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp4 e d2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* NMOS mirror, gm/ID 10 at 50 uA
xn3 e e vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn4 o e vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output inverters, PMOS twice the NMOS, the second one sized for buf_4 and 10 fF of wire
xi1n o1 o vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1p o1 o vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2n divclk o1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2p divclk o1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
