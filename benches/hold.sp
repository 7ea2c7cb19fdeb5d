* vctrl hold settling and leakage

.option method=gear

vdd vdd 0 {vdd}

* hold from a buffer, asserted at 20 ns
vhold_in hold_in 0 pulse(0 {vdd} 20n 100p 100p 1 2)
xbuf hold_in 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2

xhold hold vctrl vz vdd 0 vhold
xfilter vctrl vz 0 filter

* VCO varactor load on vctrl at its largest, and wire
cvco vctrl 0 1.8p
cwire vz 0 20f

* second copy with hold low, control nodes forced for the leakage
vhold_off off_in 0 0
xbuf_off off_in 0 0 vdd vdd hold_off sky130_fd_sc_hd__buf_2
vdd_leak vdd_off 0 {vdd}
xleak hold_off leak_c leak_z vdd_off 0 vhold
vleak_c leak_c 0 0.8
vleak_z leak_z 0 0.8

* filter read-back, one port driven and the other shorted
xread_z read_c read_z 0 filter
vread_c read_c 0 dc 0
vread_z read_z 0 dc 0 ac 1
xread_p drive_c drive_z 0 filter
vdrive_c drive_c 0 dc 0 ac 1
vdrive_z drive_z 0 dc 0

.ic v(vctrl)=0 v(vz)=0

.control
* one thread a run, as every run of the project
set num_threads=1
save v(vctrl) v(vz) v(hold) i(vleak_c) i(vleak_z) i(vdd_leak) i(vread_z) i(vdrive_c)
let half = @vdd[dc]/2
set half = $&half

tran 0.1n 500n
meas tran t_hold when v(hold)=$half rise=1
let target = 0.632*$half
meas tran t_tau when v(vz)=$&target rise=1
let tau = (t_tau - t_hold)*1e9
let low = $half - 0.005
meas tran t_vz when v(vz)=$&low rise=1
meas tran t_vc when v(vctrl)=$&low rise=1
meas tran vz_end find v(vz) at=500n
meas tran vc_end find v(vctrl) at=500n
let settle = (max(t_vz, t_vc) - t_hold)*1e9
let error = max(abs(vz_end - $half), abs(vc_end - $half))*1e3
echo "tau_ns = $&tau"
set tau_ns = $&tau
echo "settle_ns = $&settle"
echo "error_mv = $&error"

* leakage with hold low over the Vctrl range
dc vleak_c 0.5 1.1 0.05 vleak_z 0.5 1.1 0.6
let leak = vecmax(abs(i(vleak_c)) + abs(i(vleak_z)))*1e9
let off = vecmax(abs(i(vdd_leak)))*1e9
echo "leak_na = $&leak"
echo "off_na = $&off"

* Rz, Cz and Cp from the port admittances at 10 kHz, 100 kHz and 1 MHz
ac dec 1 10k 1meg
let w = 2*pi*frequency
let rz = -1/real(i(vread_z))/1e3
let cz = -imag(i(vread_z))/w*1e12
let cp = -imag(i(vdrive_c))/w*1e12
let rz_c = -1/real(i(vdrive_c))/1e3
print rz cz cp rz_c
let rz_kohm = rz[1]
let cz_pf = cz[1]
let cp_pf = cp[1]
echo "rz_kohm = $&rz_kohm"
echo "cz_pf = $&cz_pf"
echo "cp_pf = $&cp_pf"

* Thevenin resistance of the hold, VCO load left out
let rth = $tau_ns/(cz_pf + cp_pf)*1e3
echo "rth_ohm = $&rth"
.endc
.end
