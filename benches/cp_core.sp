* pump core alone: up and down currents over Vctrl from an ideal reference

vdd vdd 0 {vdd}
ibias vdd ibias 25u

* out held at Vctrl, dummy held beside it as the OTA would
vctrl vctrl 0 0.8
vdummy dummy 0 0.8

* logic levels through a gate's output resistance, up only
vup up_s 0 0
vupb upb_s 0 {vdd}
vdn dn_s 0 0
vdnb dnb_s 0 {vdd}
rup up_s up 1k
rupb upb_s upb 1k
rdn dn_s dn 1k
rdnb dnb_s dnb 1k

xpump up upb dn dnb vctrl dummy ibias vdd 0 cp_core

.control
* one thread a run, as every run of the project
set num_threads=1
save i(vctrl)
let vdd_level = @vdd[dc]
set vdd_level = $&vdd_level

alter vup dc=$vdd_level
alter vupb dc=0
dc vctrl 0.5 1.1 0.05
let iup = i(vctrl)*1e6

alter vup dc=0
alter vupb dc=$vdd_level
alter vdn dc=$vdd_level
alter vdnb dc=0
dc vctrl 0.5 1.1 0.05
let idn = -i(vctrl)*1e6

* 0.8 V is point 6 of the sweep
let icp = (dc1.iup[6] + idn[6])/2
let mismatch = vecmax(abs(dc1.iup - idn))/icp*100
echo "mismatch_pct = $&mismatch"
echo "icp_ua = $&icp"
.endc
.end
