* Chortune dummy-node OTA

.subckt ota inp inn out ibias vdd vss

* bias
* 10 uA diode, 1.25 uA/um, gm/ID 15
xnb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* nmos pair tail, 1:1
xntail tail_n ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* feeds xpb, 1:1
xnbp bias_p ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* feeds xpcb, 1:1
xnbc cas_p ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 10 uA diode, 1 uA/um, gm/ID 10
xpb bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* pmos pair tail, 1:1
xptail tail_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* feeds xncb, 1:1
xpbc cas_n bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascode gates
* 10 uA at 5 uA/um and L = 2, strong inversion sets the gate below the folding nodes
xpcb cas_p cas_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 10 uA at 10 uA/um and L = 2, strong inversion sets the gate above the sink nodes
xncb cas_n cas_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nmos input pair
* lvt, 5 uA each, gm/ID 22, works from 0.55 V up
xnin fold_l inn tail_n vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* matched to xnin
xnip fold_r inp tail_n vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* pmos input pair
* 5 uA each, gm/ID 17, works up to about vdd - 1.2 V
xpin sink_l inn tail_p vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* matched to xpin
xpip sink_r inp tail_p vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* folding sources
* 15 uA, 1 uA/um, 1.5:1 to xpb
xpfl fold_l bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=1 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* matched to xpfl
xpfr fold_r bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=1 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* pmos cascode, 10 uA, 1 uA/um
xpcl cas_l cas_p fold_l vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* matched to xpcl
xpcr first cas_p fold_r vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* sink mirror
* nmos cascode, 10 uA, 1.7 uA/um
xncl cas_l cas_n sink_l vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* matched to xncl
xncr first cas_n sink_r vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 15 uA, 2.5 uA/um, gm/ID 12
xnsl sink_l cas_l vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* matched to xnsl
xnsr sink_r cas_l vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* output stage
* The pump moves 150 uA into or out of the dummy node, so the stage idles at 200 uA.
* A source follower cannot reach 1.1 V at 1.62 V with these thresholds.
* 50 to 350 uA, 1 uA/um at idle
xpout out first vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.25 nf=1 ad=58 as=58 pd=400.6 ps=400.6
* 200 uA sink, 20:1 to xnb
xnout out ibias vss vss sky130_fd_pr__nfet_01v8 w=160 l=1 nf=1 ad=46.4 as=46.4 pd=320.6 ps=320.6

* Miller compensation
* 1 pF
xcc first comp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 2 kOhm, above 1/gm of xpout, moves the zero into the left half plane
xrc comp out vss sky130_fd_pr__res_high_po w=1.41 l=7.5

.ends ota
