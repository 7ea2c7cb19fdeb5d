* pfd reset overlap: both outputs high for the reset path's delay when the inputs arrive together
xdut ref fdiv rst_n up upb dn dnb vdd 0 pfd
vdd vdd 0 {vdd}
vrst rst_n 0 {vdd}

* inputs through their drivers, fdiv 200 ps late on the second edge
vref ref_source 0 pulse(0 {vdd} 5n 100p 100p 19n 38.46n)
vdiv div_source 0 pwl(0 0 5n 0 5.1n {vdd} 24n {vdd} 24.1n 0 43.66n 0 43.76n {vdd} 62n {vdd} 62.1n 0)
xrefdrv ref_source 0 0 vdd vdd ref sky130_fd_sc_hd__buf_4
xdivdrv div_source 0 0 vdd vdd fdiv sky130_fd_sc_hd__buf_2

* pump switch gates as load
cup up 0 8f
cupb upb 0 8f
cdn dn 0 8f
cdnb dnb 0 8f

.control
* one thread a run, as every run of the project
set num_threads=1
tran 2p 60n
meas tran up_rise when v(up)={vdd/2} rise=1
meas tran up_fall when v(up)={vdd/2} fall=1
meas tran dn_rise when v(dn)={vdd/2} rise=1
meas tran up_rise2 when v(up)={vdd/2} rise=2
meas tran up_fall2 when v(up)={vdd/2} fall=2
meas tran dn_rise2 when v(dn)={vdd/2} rise=2
meas tran dn_fall2 when v(dn)={vdd/2} fall=2
let overlap_ns = (up_fall - dn_rise) * 1e9
let lag_up_ns = (up_fall2 - up_rise2) * 1e9
let lag_dn_ns = (dn_fall2 - dn_rise2) * 1e9
let lag_ps = (lag_up_ns - lag_dn_ns) * 1e3
echo "overlap_ns = $&overlap_ns"
echo "lag_ps = $&lag_ps"
.endc
.end
