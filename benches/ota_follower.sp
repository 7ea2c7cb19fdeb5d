* ota alone as a follower on a pump-like dummy node, ideal 10 uA reference

vdd vdd 0 {vdd}
ibias vdd ibias 10u

vin vin 0 0.8

* the pump's idle, up-only and down-only currents into the dummy node, and its drains
iload dummy 0 0
cload dummy 0 0.2p

* loop opened for ac by a series source, closed at dc
* fb drives only gates, so this opens the loop exactly. A 1 kH and 1 F break gave a
* noisy ac solution on the extracted netlist at ss_hot.
xota vin fb dummy ibias vdd 0 ota
vprobe fb dummy dc 0 ac 1

.control
* one thread a run, as every run of the project
set num_threads=1
save v(dummy) v(fb)
set pm_min = 180
foreach level 0.5 0.8 1.1
  alter vin dc=$level
  foreach load 0 150u -150u
    alter iload dc=$load
    op
    ac dec 20 100 1e9
    let gain = -v(dummy)/v(fb)
    let gain_db = db(gain)
    let phase = 180/pi*cph(gain)
    meas ac ugf when gain_db=0
    meas ac ph_ugf find phase at=ugf
    let pm = 180 + ph_ugf
    echo "Vin $level load $load pm $&pm ugf $&ugf"
    if pm < $pm_min
      set pm_min = $&pm
    end
  end
end
echo "pm_deg = $pm_min"
.endc
.end
