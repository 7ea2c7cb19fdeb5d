* tri-state phase-frequency detector from sky130_fd_sc_hd cells
.subckt pfd ref fdiv rst_n up upb dn dnb vdd vss
xup ref vdd reset_b vss vss vdd vdd up sky130_fd_sc_hd__dfrtp_1
xdn fdiv vdd reset_b vss vss vdd vdd dn sky130_fd_sc_hd__dfrtp_1

* reset when both are up, or while rst_n is low
xboth up dn vss vss vdd vdd both_b sky130_fd_sc_hd__nand2_1
xreset both_b rst_n vss vss vdd vdd reset_b sky130_fd_sc_hd__and2_1

* complements for the steering switches
xupb up vss vss vdd vdd upb sky130_fd_sc_hd__inv_1
xdnb dn vss vss vdd vdd dnb sky130_fd_sc_hd__inv_1

* wire loads, estimated
cwup up vss 3f
cwdn dn vss 3f
cwupb upb vss 3f
cwdnb dnb vss 3f
cwboth both_b vss 1f
cwreset reset_b vss 2f
.ends pfd
