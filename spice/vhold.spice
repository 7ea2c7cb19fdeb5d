* Chortune Vctrl hold at vdd/2

.subckt vhold hold vctrl vz vdd vss

* hold inverter
* drives the 45 um2 gate of xptop in about 1 ns
xinvp hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* half of xinvp
xinvn hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* divider
* The two switches are sized for about the same on-resistance, so the tap stays
* within 3 mV of vdd/2. The divider draws about 0.9 mA while hold is high.
* about 10 Ohm at 1.62 V
xptop div_top hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=1 ad=87 as=87 pd=600.6 ps=600.6
* 1 kOhm, Thevenin 500 Ohm with xrlow
xrtop div_top mid vss sky130_fd_pr__res_high_po w=5.73 l=17
* matched to xrtop
xrlow mid div_low vss sky130_fd_pr__res_high_po w=5.73 l=17
* about 10 Ohm at 1.62 V
xnlow div_low hold vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6

* Park the tap at vdd while hold is low, so the lvt nfets see Vgs = -Vctrl. A
* floating tap let the gates leak 290 nA at ff_hot.
* minimum size, only parks a node
xpark mid hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* transmission gates
* Near mid-rail at 1.62 V the pfets are nearly off, so the lvt nfets set the
* on-resistance. The pfets are 0.5 um long because at 0.15 um they leak about
* 30 nA/um at ff_hot with Vgs = 0.
* vz side, about 200 Ohm at ss, charges Cz
xnz vz hold mid vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* helps at ff and high Vctrl
xpz vz hold_b mid vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* vctrl side, half of xnz, charges only Cp
xnc vctrl hold mid vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* half of xpz
xpc vctrl hold_b mid vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends vhold
