* reference input buffer, to the phase detector and the logic
.subckt refbuf ref_in ref ref_l vdd vss
xin ref_in vss vss vdd vdd ref_a sky130_fd_sc_hd__buf_2
xpfd ref_a vss vss vdd vdd ref sky130_fd_sc_hd__buf_4
xlogic ref vss vss vdd vdd ref_l sky130_fd_sc_hd__buf_2
cwref_a ref_a vss 3f
.ends refbuf
