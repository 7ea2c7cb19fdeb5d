* two-finger units of one mirror, a flipped finger and an end dummy, as Magic extracts them
.subckt pair in out vdd vss
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.3 ps=2 w=2 l=1
X1 vss in out vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.5 ps=3 w=2 l=1
X2 in in vss vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.5 as=0.4 ps=2.5 w=2 l=1
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=9.9 ps=40 w=2 l=1
X4 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.3 ps=2 w=2 l=0.5
X5 out vdd vss sky130_fd_pr__res_high_po_0p35 l=10
Cw0 in out 1e-15
Cw1 in vss 2e-15
.ends pair
