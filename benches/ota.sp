* ota loop gain as a follower on the pump dummy node

vdd vdd 0 {vdd}

* bias
xbias vdd ivco ibuf icml icp iota vvar vdd 0 bias
xlvco ivco ivco 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlbuf ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlcml icml icml 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* control voltage, filter side of the pump
vctrl vctrl 0 0.8

* pump idle, both currents steered into the dummy node
vup up_s 0 0
vupb upb_s 0 {vdd}
vdn dn_s 0 0
vdnb dnb_s 0 {vdd}
rup up_s up 1k
rupb upb_s upb 1k
rdn dn_s dn 1k
rdnb dnb_s dnb 1k
xpump up upb dn dnb vctrl dummy icp vdd 0 cp_core

* loop opened for ac by a series source, closed at dc
* fb drives only gates, so this opens the loop exactly. A 1 kH and 1 F break gave a
* noisy ac solution on the extracted netlist at ss_hot.
xota vctrl fb dummy iota vdd 0 ota
vprobe fb dummy dc 0 ac 1

.control
* one thread a run, as every run of the project
set num_threads=1
save v(dummy) v(fb) v(vctrl)
set pm_min = 180
set gbw_min = 1e4
set a0_min = 200
set offset_max = 0
let vdd_level = @vdd[dc]
set vdd_level = $&vdd_level

* Vctrl at 0.5, 0.8 and 1.1 V, pump idle, up only and down only
foreach level 0.5 0.8 1.1
  alter vctrl dc=$level
  foreach state 0 1 2
    if $state = 0
      alter vup dc=0
      alter vupb dc=$vdd_level
      alter vdn dc=0
      alter vdnb dc=$vdd_level
    end
    if $state = 1
      alter vup dc=$vdd_level
      alter vupb dc=0
    end
    if $state = 2
      alter vup dc=0
      alter vupb dc=$vdd_level
      alter vdn dc=$vdd_level
      alter vdnb dc=0
    end
    op
    let offset = abs(v(dummy) - v(vctrl))*1e3
    set offset_now = $&offset
    if offset > $offset_max
      set offset_max = $&offset
    end
    ac dec 20 100 1e9
    let gain = -v(dummy)/v(fb)
    let gain_db = db(gain)
    let phase = 180/pi*cph(gain)
    meas ac ugf when gain_db=0
    meas ac ph_ugf find phase at=ugf
    let pm = 180 + ph_ugf
    let gbw = ugf/1e6
    let a0 = gain_db[0]
    echo "Vctrl $level state $state pm $&pm gbw $&gbw a0 $&a0 offset $offset_now"
    if pm < $pm_min
      set pm_min = $&pm
    end
    if gbw < $gbw_min
      set gbw_min = $&gbw
    end
    if a0 < $a0_min
      set a0_min = $&a0
    end
  end
end

echo "pm_deg = $pm_min"
echo "gbw_mhz = $gbw_min"
echo "dc_gain_db = $a0_min"
echo "offset_mv = $offset_max"
.endc
.end
