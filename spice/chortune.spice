* Chortune synthesizer top level, logic outside through d_cosim bridges
.subckt chortune ref_in en fdiv_l mc_l hold_l pump_en_l band3_l band2_l band1_l band0_l
+ ref_l divclk_l lo_p lo_n vctrl vz vdd vss

* bias and references
xbias en ivco ibuf icml icp iota vvar vdd vss bias

* oscillator
xvco vctrl vvar band3 band2 band1 band0 tank_p tank_n ivco vdd vss vco
xcoil tank_p tank_n vdd coil
xvcobuf tank_p tank_n ibuf pre_p pre_n lo_p lo_n vdd vss vcobuf

* divider
xprescaler pre_p pre_n mc icml out_p out_n vdd vss prescaler
xcml2cmos out_p out_n divclk vdd vss cml2cmos

* reference buffer
xrefbuf ref_in ref ref_l vdd vss refbuf

* phase detector and pump
xpfd ref fdiv pump_en up upb dn dnb vdd vss pfd
xpump up upb dn dnb vctrl dummy icp vdd vss cp_core
xota vctrl dummy dummy iota vdd vss ota
xfilter vctrl vz vss filter
xhold hold vctrl vz vdd vss vhold

* logic to and from the analog blocks
xlogicbuf fdiv_l mc_l hold_l pump_en_l band3_l band2_l band1_l band0_l divclk
+ fdiv mc hold pump_en band3 band2 band1 band0 divclk_l vdd vss logicbuf

* wire loads between blocks, estimated
cwvctrl vctrl vss 20f
cwvz vz vss 10f
cwref ref vss 10f
cwfdiv fdiv vss 10f
cwmc mc vss 15f
cwdivclk divclk vss 10f
cwpre_p pre_p vss 15f
cwpre_n pre_n vss 15f
cwtank_p tank_p vss 10f
cwtank_n tank_n vss 10f
.ends chortune
