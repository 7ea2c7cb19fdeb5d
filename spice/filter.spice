* Chortune loop filter

.subckt filter vctrl vz vss

* Rz, 19 kOhm, the pump reference resistor's width
xrz vctrl vz vss sky130_fd_pr__res_high_po w=1.41 l=81.3

* Cz, 50 pF in five 10 pF plates, 31 times Cp with the VCO's 1.2 to 1.6 pF
xcz0 vz vss sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
xcz1 vz vss sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
xcz2 vz vss sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
xcz3 vz vss sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
xcz4 vz vss sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6

* Cp, 0.2 pF beside the VCO's load
xcp vctrl vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends filter
