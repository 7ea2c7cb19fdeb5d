* pump charge a period at zero skew, control node held at {vctrl:.4f} V
.include {header}
.include {netlist}
vsup vdd 0 {vdd}

* bias, unused outputs into their diode loads
xbias vdd ivco ibuf icml icp iota vvar vdd 0 bias
xlvco ivco ivco 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlbuf ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlcml icml icml 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ref and fdiv from one source through equal drivers and loads
vclock clock 0 pulse(0 {vdd} {period:.6e} 0.5n 0.5n {high:.6e} {period:.6e})
rref clock ref_in 50
rdiv clock div_in 50
xrefdrv ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xdivdrv div_in 0 0 vdd vdd fdiv sky130_fd_sc_hd__buf_2
cwref ref 0 10f
cwfdiv fdiv 0 10f

xpfd ref fdiv vdd up upb dn dnb vdd 0 pfd
xpump up upb dn dnb vctrl dummy icp vdd 0 cp_core
xota vctrl dummy dummy iota vdd 0 ota
vctrl vctrl 0 {vctrl:.6f}

.control
set wr_singlescale
set wr_vecnames
save i(vctrl)
tran 1p {stop:.6e} 0 5p
wrdata {out} i(vctrl)
.endc
.end
