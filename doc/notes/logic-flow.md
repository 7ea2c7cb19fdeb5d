# chortune_logic in the stock OpenROAD flow

The logic is placed and routed on sky130hd by the stock OpenROAD flow, with its own
`flow/config.mk` and `flow/constraint.sdc`. `python3 flow/run.py` runs the flow from scratch into
`build/flow/orfs` on two threads, then times the routed design in one OpenROAD session for each of
ss_n40C_1v60, ss_100C_1v60, ff_n40C_1v95 and ff_100C_1v95, with the flow's extracted SPEF and a
5% derate (0.95 early, 1.05 late). It prints the figures of the flow bench from those reports and
from a check of antennas and unrouted nets on the final database. The flow repairs at two corners
(`CORNERS = slow fast`, ss_n40C_1v60 and ff_n40C_1v95) with 0.1 ns of set-up and hold margin.

## Constraints

| Item | Value | Reason |
|---|---|---|
| ref (`i[9]`) | 38.46 ns | 26 MHz reference |
| divclk (`i[8]`) | 2.9 ns | 345 MHz, divide-by-8 of the top band during the search |
| en, chan, force_band, band_in | input delay 0 to 9.6 ns on ref | reference-domain registers outside; force_band and band_in pass straight to the band outputs |
| hold, pump_en, band, cal_done, chan_error | output delay 0 to 19.2 ns on ref | settled before the next compared reference edge |
| fdiv (`o[17]`) | output delay 0 to 1.0 ns on divclk | buf_4, buf_2 and set-up of the retiming flop in logicbuf |
| mc (`o[16]`) | port switches 0.715 to 3.102 ns after divclk | prescaler window near the channels less the buf_4 and buf_2 around the logic |
| count (`o[7:0]`) | output delay 0 on divclk | read by the search testbench only |
| ref registers to divclk | max delay 2.9 ns, no hold | window and run enter two-flop synchronisers |
| divclk to ref | max delay 38.46 ns, no hold | the count is read two reference cycles after the window closes |
| en, chan to divclk | max delay 38.46 ns, no hold | the divclk flops leave reset into their reset values, and a new chan restarts the search |

The mc window comes from the prescaler bench, biased from the bias block, over its four
corners. mc only toggles while the loop runs near a channel (the search holds it low and counts
at divide-by-8), so the bench searches the window's early end at 2.38 GHz and its late end at
2.52 GHz, 38 MHz below and 50 MHz above the outer channels (`signoff sim`, 2026-12-21):

| Corner | mc_earliest_ns (2.38 GHz) | mc_window_ns (2.52 GHz) |
|---|---|---|
| tt | 0.780 | 3.869 |
| ss_cold | 0.636 | 3.711 |
| ss_hot | 0.598 | 3.692 |
| ff_hot | 0.865 | 3.960 |

The SDC takes 0.865 and 3.692 ns. The buf_4 that feeds divclk into the logic and the buf_2 that
carries mc to the prescaler add 0.59 ns at ss_n40C_1v60 and 0.15 ns at ff_n40C_1v95 (5 fF loads,
derated), so the port must switch between 0.715 and 3.102 ns after `i[8]`.

## Results

From `python3 flow/run.py` with the window above (2026-12-21, 8 minutes on two threads).

| Figure | Value | Where |
|---|---|---|
| violations | 0 | no DRC, antenna or unrouted net |
| setup_slack_ns | 0.149 | ss_n40C_1v60, `counter.count` |
| hold_slack_ns | 0.105 | ff_n40C_1v95, `search.code` from `i[1]` |
| cells | 274 | less fill and tap cells |
| area_um2 | 2712.6 | those cells |

Clock to output, with routed parasitics and the derate:

| Output | Slow, worst of the two ss | Fast, least of the two ff |
|---|---|---|
| fdiv_l | 1.660 ns | 0.451 ns |
| mc | 2.771 ns | 0.831 ns |
| hold | 4.579 ns | 0.667 ns |
| pump_en | 2.159 ns | 0.634 ns |

mc now passes a clkdlybuf4s50_1 from the hold repair, so it lies 0.116 ns inside the window's
early end at ff_n40C_1v95 and 0.33 ns inside its late end at ss_n40C_1v60. hold is slower than
the other outputs because it is decoded from the one-hot state through a nor4_1. The loop runs
and the model take 1.8 ns for every output and 1.0 ns more for mc (2.8 ns).

## Reset test

`benches/reset_tb.sv` starts with every input unknown, pulls en low with the rest still unknown,
then drives the inputs and runs both clocks with en low. It samples all 18 bits of `o` a quarter
divclk period after every clock edge from then on, through 12 reference cycles after en rises
(the wait and the first count window) and 6 more with force_band set, so that pump_en, fdiv and
mc switch too. It prints `unknown_outputs = 0`, both before and after the change below. With the
reset of fdiv, mc and the search state taken out of a copy of the RTL it reported 6 unknown bits.

## Failures met and fixes

**Asynchronous load.** Synthesis stopped at `check -assert` with three unmapped `$_ALDFFE_PNP_`
cells. `band_search` loaded `chan_seen` and `force_seen` from chan and force_band in its reset
branch, which is an asynchronous load, and sky130_fd_sc_hd has no such cell. They now reset to
constants, and a third flop (`seen`) lets a difference restart the search only from the second
reference edge after reset. The loop benches start the reference after en rises, so flops that
only sampled chan on every edge would have restarted a forced band on its first edge and
delayed the release by a reference period. The behaviour now differs from the asynchronous
load only for a change of chan on the first edge after reset. The logic bench still reports 0
failures and the reset test 0 unknown outputs.

**Count increment at ss_n40C_1v60.** The first run ended 1.4 ns short on the saturating 8-bit
count. Its path was 3.7 ns, because synthesis saw only the typical Liberty (where 2.9 ns is
ample) and mapped the increment onto ha cells. The dfrtp_1 alone takes 0.8 ns from clock to Q
at the slow corner. We now give ABC a 1000 ps period, about the slow-corner period in typical
delays, and no adder map. The worst set-up slack is 0.091 ns, on the divider's `cycle`.

**Clock tree without parasitics.** The tree builder names its buffers and nets after the clock
ports (`clkbuf_0_i[8]`), and OpenSTA found none of them in the SPEF, so the tree was timed
without wires (48 warnings, 8 partly unannotated drivers). The flow's own final report has the
same fault. `flow/post_cts.tcl` renames them without brackets after the tree is built, and the
timing script now fails unless every driver but the open outputs of the tree's dummy loads is
annotated.

**Run time.** Pin access took 100 to 140 s in each of global and detailed routing on one thread,
and detailed routing spent 90 s on one met2 spacing error at 40% utilization. With two threads,
30% utilization and a placement density of 0.5 the flow takes 5 to 6 minutes.

**Hold on mc.** mc left its port 0.504 ns after divclk at ff_n40C_1v95, ahead of the window's
early end. It took three attempts:

1. The window taken at 2.2 and 2.86 GHz, the ends of the tuning range (0.83 to 2.585 ns at the
   port): hold slack -0.328 ns, and the flow inserted no hold buffer on mc.
2. The window taken near the channels, as above: hold slack -0.211 ns. The post-CTS repair
   stopped with "unable to repair all hold checks within margin", and a hold margin of 0.05 ns
   gave the same -0.210 ns.
3. The repair's own log and a rerun of `repair_timing -hold` on the post-CTS database showed
   the cause. Its delay cell of choice, dlygate4sd3_1, adds 0.36 ns at ff_n40C_1v95 but 1.15 ns
   at ss_n40C_1v60, which would leave mc 0.095 ns inside its late end, under the 0.1 ns set-up
   margin, so the repair inserted nothing. With `-allow_setup_violations` it inserted that cell
   and met hold by 0.159 ns. `flow/config.mk` now takes dlygate4sd3_1 out of the repair's
   cells, and it inserts a clkdlybuf4s50_1 (0.26 ns fast, 0.92 ns slow) instead. The hold slack
   is +0.105 ns and the set-up slack +0.149 ns.

## Not run

`make lvs` and the KLayout DRC of the stock flow were not run. The flow bench judges routing,
antennas and timing only.
