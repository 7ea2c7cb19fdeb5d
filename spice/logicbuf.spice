* buffers between the logic and the analog blocks, and the retiming flop of fdiv
.subckt logicbuf fdiv_l mc_l hold_l pump_en_l band3_l band2_l band1_l band0_l divclk
+ fdiv mc hold pump_en band3 band2 band1 band0 divclk_l vdd vss
xfdiv fdiv_l vss vss vdd vdd fdiv_raw sky130_fd_sc_hd__buf_2
* fdiv is retimed on the next divclk edge, so its edge follows divclk and not the logic's
* clock-to-output delay, which moves with the corner and with the data. The logic's 1.5 ns
* (its slow-corner estimate) leaves about 1.5 ns of set-up in the 3.27 ns divclk period.
xretime divclk fdiv_raw vss vss vdd vdd fdiv sky130_fd_sc_hd__dfxtp_1
xmc mc_l vss vss vdd vdd mc sky130_fd_sc_hd__buf_2
xhold hold_l vss vss vdd vdd hold sky130_fd_sc_hd__buf_2
xpump pump_en_l vss vss vdd vdd pump_en sky130_fd_sc_hd__buf_2
xband3 band3_l vss vss vdd vdd band3 sky130_fd_sc_hd__buf_2
xband2 band2_l vss vss vdd vdd band2 sky130_fd_sc_hd__buf_2
xband1 band1_l vss vss vdd vdd band1 sky130_fd_sc_hd__buf_2
xband0 band0_l vss vss vdd vdd band0 sky130_fd_sc_hd__buf_2
xdivclk divclk vss vss vdd vdd divclk_l sky130_fd_sc_hd__buf_4
.ends logicbuf
