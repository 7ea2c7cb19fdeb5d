# fdiv retimed on divclk

In the CI run of 2026-12-20 the loop was within 150 kHz of 2444 MHz 0.4 us after release at tt,
but settling read 1.95 us, because single reference periods fell 100 to 180 kHz off every three
to eight periods up to the end of the record. Measured against the VCO's own cycles, the fdiv
edge jumped between about 104 and 111 ps from period to period. The adc_bridge in front of
d_cosim samples divclk on analog time points, so the logic's output edge moved by one time
step (up to 8 ps), and one step of pump pulse is about 1.2 fC on the control node, or 140 kHz.
In silicon the same path would carry the logic's clock-to-output delay, which moves with the
corner, the supply and the data.

fdiv now passes a sky130_fd_sc_hd__dfxtp_1 in `logicbuf`, clocked by divclk from cml2cmos, so
its edge follows the analog divclk edge one divclk period after the logic's. With the logic's
1.5 ns output delay the flop has about 1.5 ns of set-up in the 3.27 ns divclk period. The
first period after release is now four VCO cycles shorter (no extra swallows), which keeps the
first fdiv edge near the second reference edge.

The first settle run on the retimed loop (tt, same bench otherwise) settled in 0.351 us with a
locked error of 7.1 kHz, against 1.948 us before.
