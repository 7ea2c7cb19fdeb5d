* Chortune current-steering charge pump

.subckt cp_core up upb dn dnb out dummy ibias vdd vss

* reference
* 25 uA diode, 2.5 uA/um, gm/ID 10
xn0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 1:1 copy of xn0 feeding the pfet reference
xn1 ref_p ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 25 uA, 1:6.25 to xpup and xpdn, gm/ID 11
xp0 ref_p ref_p vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* up source
* 150 uA, gm/ID 11, 200 um2 for 0.4% sigma against xpdn
xpup tail_p ref_p vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=1 nf=1 ad=58 as=58 pd=400.6 ps=400.6

* down reference
* Idn is copied from the same pfet mirror as Iup, so xn0, xn1 and xp0 only set Icp
* and never the up/down match. Matched to xpup.
xpdn ref_s ref_p vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=1 nf=1 ad=58 as=58 pd=400.6 ps=400.6
* always-on copy of xpso, so xpdn sees the drain voltage of xpup
xprep ref_n vss ref_s vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* down mirror
* 150 uA, gm/ID 10, 120 um2 for 0.5% sigma
xnd mirror_d ref_n vss vss sky130_fd_pr__nfet_01v8 w=60 l=2 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
* matched to xnd
xndn mirror_o ref_n vss vss sky130_fd_pr__nfet_01v8 w=60 l=2 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6

* Both cascodes take their gate from ref_n. At 1 uA/um the lvt Vgs is about 0.55 V,
* which leaves about 0.2 V on the mirror drains and lets tail_n fall to about 0.3 V.
* lvt cascode, 150 uA, gm/ID 20
xndc ref_n ref_n mirror_d vss sky130_fd_pr__nfet_01v8_lvt w=150 l=0.5 nf=1 ad=43.5 as=43.5 pd=300.6 ps=300.6
* matched to xndc
xndcn tail_n ref_n mirror_o vss sky130_fd_pr__nfet_01v8_lvt w=150 l=0.5 nf=1 ad=43.5 as=43.5 pd=300.6 ps=300.6

* up steering
* The on switch is a follower from 0 V, so tail_p sits near 1.1 V and xpup keeps
* 0.45 V at 1.62 V. 5 uA/um.
xpso out upb tail_p vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
* matched to xpso
xpsd dummy up tail_p vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* down steering
* triode below Vctrl 0.9 V, 25 mV drop at 150 uA
xnso out dn tail_n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* matched to xnso
xnsd dummy dnb tail_n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends cp_core
