* bias start-up from power-up and from enable

.option method=gear

vdd vdd 0 {vdd}

* supply ramp for the power-up copy, 0 to vdd in 100 ns from 10 ns
vramp vdd_ramp 0 pwl(0 0 10n 0 110n {vdd})

* enable copy on the steady supply, en asserted at 1 us through a buffer
ven en_in 0 pulse(0 {vdd} 1u 100p 100p 10 20)
xbuf en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbias en ivco ibuf icml icp iota vvar vdd 0 bias

* power-up copy with en tied high
xbias_up vdd_ramp up_vco up_buf up_cml up_cp up_ota up_var vdd_ramp 0 bias

* consumer diodes, ammeters in series
vm_vco ivco load_vco 0
vm_buf ibuf load_buf 0
vm_cml icml load_cml 0
vm_cp icp load_cp 0
vm_ota iota load_ota 0
xd_vco load_vco load_vco 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd_buf load_buf load_buf 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xd_cml load_cml load_cml 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd_cp load_cp load_cp 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd_ota load_ota load_ota 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

vmu_vco up_vco uload_vco 0
vmu_buf up_buf uload_buf 0
vmu_cml up_cml uload_cml 0
vmu_cp up_cp uload_cp 0
vmu_ota up_ota uload_ota 0
xu_vco uload_vco uload_vco 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu_buf uload_buf uload_buf 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu_cml uload_cml uload_cml 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu_cp uload_cp uload_cp 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu_ota uload_ota uload_ota 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* vvar feeds only high-value resistors
cvar vvar 0 20f
cvar_up up_var 0 20f

.control
* one thread a run, as every run of the project
set num_threads=1
save i(vm_vco) i(vm_buf) i(vm_cml) i(vm_cp) i(vm_ota) i(vmu_vco) i(vmu_buf) i(vmu_cml) i(vmu_cp) i(vmu_ota) i(vramp) v(vvar) v(up_var) v(en) i(vdd)
tran 0.5n 2u

* off state just before en
meas tran off_current find i(vdd) at=0.95u
meas tran t_en when v(en)=0.9 rise=1

* final values and the last time each output is 1% away, power-up counted
* from the start of the ramp
set ready = 0
set powerup = 0
foreach name vco buf cml cp ota
  meas tran final_$name find i(vm_$name) at=1.99u
  let err = abs(i(vm_$name)/final_$name - 1)
  meas tran t_$name when err=0.01 cross=last
  let t = (t_$name - t_en)*1e9
  if t > $ready
    set ready = $&t
  end
  meas tran ufinal_$name find i(vmu_$name) at=1.99u
  let uerr = abs(i(vmu_$name)/ufinal_$name - 1)
  meas tran tu_$name when uerr=0.01 cross=last
  let tu = (tu_$name - 10n)*1e9
  if tu > $powerup
    set powerup = $&tu
  end
end
meas tran vvar_final find v(vvar) at=1.99u
let verr = abs(v(vvar)/vvar_final - 1)
meas tran t_var when verr=0.01 cross=last
let t = (t_var - t_en)*1e9
if t > $ready
  set ready = $&t
end
meas tran uvar_final find v(up_var) at=1.99u
let uverr = abs(v(up_var)/uvar_final - 1)
meas tran tu_var when uverr=0.01 cross=last
let tu = (tu_var - 10n)*1e9
if tu > $powerup
  set powerup = $&tu
end
meas tran supply find i(vramp) at=1.99u

let current = -supply*1e6
let off = abs(off_current)*1e9
let ivco = final_vco*1e6
let ibuf = final_buf*1e6
let icml = final_cml*1e6
let icp = final_cp*1e6
let iota = final_ota*1e6
echo "ready_ns = $ready"
echo "powerup_ns = $powerup"
echo "current_ua = $&current"
echo "off_na = $&off"
echo "ivco_ua = $&ivco"
echo "ibuf_ua = $&ibuf"
echo "icml_ua = $&icml"
echo "icp_ua = $&icp"
echo "iota_ua = $&iota"
echo "vvar_v = $&vvar_final"
.endc
.end
