* 8/9 dual-modulus CML prescaler

* CML latch, transparent while ck_p is high
.subckt prescaler_latch d_p d_n ck_p ck_n q_p q_n nb vdd vss wd=4 wh=6 wc=10 mt=5 rl=2.6
* data pair, gm/ID 7 at full tail current
xd1 q_n d_p sd vss sky130_fd_pr__nfet_01v8_lvt w={wd} l=0.15 nf=1 ad={wd*0.29} as={wd*0.29} pd={2*(wd+0.29)} ps={2*(wd+0.29)}
xd2 q_p d_n sd vss sky130_fd_pr__nfet_01v8_lvt w={wd} l=0.15 nf=1 ad={wd*0.29} as={wd*0.29} pd={2*(wd+0.29)} ps={2*(wd+0.29)}
* hold pair, gm/ID 12 at balance, loop gain 2.5
* It was widened from 3 um because the 2.2 GHz sine let held states leak away at ff_hot.
xh1 q_n q_p sh vss sky130_fd_pr__nfet_01v8_lvt w={wh} l=0.15 nf=1 ad={wh*0.29} as={wh*0.29} pd={2*(wh+0.29)} ps={2*(wh+0.29)}
xh2 q_p q_n sh vss sky130_fd_pr__nfet_01v8_lvt w={wh} l=0.15 nf=1 ad={wh*0.29} as={wh*0.29} pd={2*(wh+0.29)} ps={2*(wh+0.29)}
* clock pair, gm/ID 11 at full tail current
xc1 sd ck_p tail vss sky130_fd_pr__nfet_01v8_lvt w={wc} l=0.15 nf=1 ad={wc*0.29} as={wc*0.29} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xc2 sh ck_n tail vss sky130_fd_pr__nfet_01v8_lvt w={wc} l=0.15 nf=1 ad={wc*0.29} as={wc*0.29} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
* tail, mt times the 50 uA reference
xt tail nb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 m={mt} ad=1.45 as=1.45 pd=10.58 ps=10.58
* loads, 1.7 kOhm, 0.6 V swing at tt
xr1 vdd q_p vss sky130_fd_pr__res_high_po w=0.69 l={rl}
xr2 vdd q_n vss sky130_fd_pr__res_high_po w=0.69 l={rl}
.ends

* CML latch clocked straight from CML levels
.subckt prescaler_latch_direct d_p d_n ck_p ck_n q_p q_n nb vdd vss wd=2 wh=3 wc=2 mt=2 rl=8
* data pair, gm/ID 8 at 100 uA
xd1 q_n d_p sd vss sky130_fd_pr__nfet_01v8_lvt w={wd} l=0.15 nf=1 ad={wd*0.29} as={wd*0.29} pd={2*(wd+0.29)} ps={2*(wd+0.29)}
xd2 q_p d_n sd vss sky130_fd_pr__nfet_01v8_lvt w={wd} l=0.15 nf=1 ad={wd*0.29} as={wd*0.29} pd={2*(wd+0.29)} ps={2*(wd+0.29)}
* hold pair, gm/ID 14 at balance, loop gain 3 (2.4 at rl=6)
* It was widened from 1.5 um because at ss, 105 C with low resistors the output latch kept a loop gain of 1.2,
* too little to regenerate within half a divclk period, and the divide-by-2 settled at its balance point.
xh1 q_n q_p sh vss sky130_fd_pr__nfet_01v8_lvt w={wh} l=0.15 nf=1 ad={wh*0.29} as={wh*0.29} pd={2*(wh+0.29)} ps={2*(wh+0.29)}
xh2 q_p q_n sh vss sky130_fd_pr__nfet_01v8_lvt w={wh} l=0.15 nf=1 ad={wh*0.29} as={wh*0.29} pd={2*(wh+0.29)} ps={2*(wh+0.29)}
* The clock pair sits at the data levels and works as a switch, so it is standard Vt to keep the off side off at ff.
xc1 sd ck_p tail vss sky130_fd_pr__nfet_01v8 w={wc} l=0.15 nf=1 ad={wc*0.29} as={wc*0.29} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xc2 sh ck_n tail vss sky130_fd_pr__nfet_01v8 w={wc} l=0.15 nf=1 ad={wc*0.29} as={wc*0.29} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
* tail, mt times the 50 uA reference
xt tail nb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 m={mt} ad=1.45 as=1.45 pd=10.58 ps=10.58
* loads, 4.2 kOhm, 0.55 V swing at tt
xr1 vdd q_p vss sky130_fd_pr__res_high_po w=0.69 l={rl}
xr2 vdd q_n vss sky130_fd_pr__res_high_po w=0.69 l={rl}
.ends

* series-gated CML AND, q = a & b
.subckt prescaler_and a_p a_n b_p b_n q_p q_n nb vdd vss wa=4 wb=5 mt=5 rl=2.6
* upper pair, gm/ID 7 at full tail current
xa1 q_n a_p sa vss sky130_fd_pr__nfet_01v8_lvt w={wa} l=0.15 nf=1 ad={wa*0.29} as={wa*0.29} pd={2*(wa+0.29)} ps={2*(wa+0.29)}
xa2 q_p a_n sa vss sky130_fd_pr__nfet_01v8_lvt w={wa} l=0.15 nf=1 ad={wa*0.29} as={wa*0.29} pd={2*(wa+0.29)} ps={2*(wa+0.29)}
* The lower pair sits at the upper pair's levels and works as a switch, so it is standard Vt.
xb1 sa b_p tail vss sky130_fd_pr__nfet_01v8 w={wb} l=0.15 nf=1 ad={wb*0.29} as={wb*0.29} pd={2*(wb+0.29)} ps={2*(wb+0.29)}
xb2 q_p b_n tail vss sky130_fd_pr__nfet_01v8 w={wb} l=0.15 nf=1 ad={wb*0.29} as={wb*0.29} pd={2*(wb+0.29)} ps={2*(wb+0.29)}
xt tail nb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 m={mt} ad=1.45 as=1.45 pd=10.58 ps=10.58
xr1 vdd q_p vss sky130_fd_pr__res_high_po w=0.69 l={rl}
xr2 vdd q_n vss sky130_fd_pr__res_high_po w=0.69 l={rl}
.ends

.subckt prescaler clk_p clk_n mc ibias out_p out_n vdd vss

* bias reference, 50 uA at gm/ID 9.5
xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* clock coupling
* The input sits near vdd, which leaves no room under the data pairs, so the clock is AC coupled and rebiased to 0.62 vdd.
* 450 fF against about 70 fF of clock gates passes 85% of the swing
xcp ck_p clk_p sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcn ck_n clk_n sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* 20 kOhm, high-pass corner near 15 MHz
xbp ck_p ckcm vss sky130_fd_pr__res_high_po w=0.35 l=20
xbn ck_n ckcm vss sky130_fd_pr__res_high_po w=0.35 l=20
* common-mode divider, 28 uA
xdt vdd ckcm vss sky130_fd_pr__res_high_po w=0.35 l=24
xdb ckcm vss vss sky130_fd_pr__res_high_po w=0.35 l=40
xdc ckcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* estimated wire loads
cwp ck_p vss 10f
cwn ck_n vss 10f
cwb qb_p vss 5f
cwbn qb_n vss 5f

* 4/5 core, masters track while clk is low
xma da_p da_n ck_n ck_p qam_p qam_n ibias vdd vss prescaler_latch
xsa qam_p qam_n ck_p ck_n qa_p qa_n ibias vdd vss prescaler_latch
xmb qa_p qa_n ck_n ck_p qbm_p qbm_n ibias vdd vss prescaler_latch
xsb qbm_p qbm_n ck_p ck_n qb_p qb_n ibias vdd vss prescaler_latch
xmc dc_p dc_n ck_n ck_p qcm_p qcm_n ibias vdd vss prescaler_latch
xsc qcm_p qcm_n ck_p ck_n qc_p qc_n ibias vdd vss prescaler_latch

* da = !(qb | qc), dc = qb & m5
xga qb_n qb_p qc_n qc_p da_p da_n ibias vdd vss prescaler_and
xgc qb_p qb_n m5_p m5_n dc_p dc_n ibias vdd vss prescaler_and

* divide-by-2 on the falling edge of qb
xmd out_n out_p qb_p qb_n qdm_p qdm_n ibias vdd vss prescaler_latch_direct
* output latch, lighter load for the 0.4 V swing of the CML interface
xsd qdm_p qdm_n qb_n qb_p out_p out_n ibias vdd vss prescaler_latch_direct rl=6

* mc gated by the divide-by-2 output, held while qa is low
* The hold latch closes on the qa fall three input cycles after out rises, which puts the mc sampling point
* 0.5 to 1 ns after divclk. An mc change from there to one divclk period later sets the modulus of the next period.
* gate at 100 uA, it only has to settle within two input cycles
xgm out_p out_n mcx_p mcx_n gm_p gm_n ibias vdd vss prescaler_and wa=2 wb=2 mt=2 rl=8
xlm gm_p gm_n qa_p qa_n m5_p m5_n ibias vdd vss prescaler_latch_direct

* mc buffering, small inverters because mc has 2 ns to settle
xi1n mcx_n mc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xi1p mcx_n mc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n mcx_p mcx_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xi2p mcx_p mcx_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
