Design review
=============

The findings below come from reading the plan before any circuit was drawn, with arithmetic
only and no simulation. Each has a failing case, the fix taken, and the run that now shows
it. No limit was eased by any fix.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A varactor DC-coupled under a tank centred at VDD sees VDD - Vctrl of 0.5 to 1.5 V, far
       from its C-V transition, so a band is narrower than a step at 1.98 V.
     - blocker
     - Varactors AC-coupled through cap_mim_m3_1 and biased from vvar through res_high_po.
     - bands bench: lowest and highest Kvco of every code at every corner
   * - DR2
     - Kvco follows f cubed, so 2.29 to 2.60 GHz alone spans 1.46:1 and a 1.6:1 budget cannot
       be built.
     - blocker
     - Kvco budget of 130 to 260 MHz/V, carried into DR3 and DR7.
     - bands bench, as DR1
   * - DR3
     - At ss_hot the filter's own corners raise Rz squared Cz to 1.58 of nominal, and the
       margin falls to 51 to 54 degrees.
     - blocker
     - Pump reference set by a res_high_po matched to Rz, so the loop gain carries Rz Cz. Design
       point at the geometric centre of the spread.
     - loop bench: every band at Vctrl 0.5, 0.8 and 1.1 V, every corner
   * - DR4
     - A last-step-only search meets its code limit whatever the transistors do.
     - blocker
     - The search bench runs all four steps on transistors, takes the ideal code from its own
       16-band sweep, and checks the last count against the measured frequency.
     - search bench; ``search.count_error`` at most one
   * - DR5
     - With the pump idle for the start-up wait, Cp shares its charge with Cz and only 1.9 mV
       of the 60 mV start remain.
     - blocker
     - With force_band the logic releases the counters and the phase detector on the first
       reference edge after en. The settle bench holds Cp and Cz together at the start voltage
       until the logic releases the pump, so the two share no charge, and checks both at the
       first compared edge.
     - settle bench prints ``start_vctrl_mv`` and ``start_vz_mv`` and stops unless both lie 57
       to 63 mV from lock on one side; ``tests/cases/start_vz_at_lock.json``
   * - DR6
     - A few mV of error in Vlock moves settling by tens of percent, and a separate VCO run can
       be 150 ppm off from time-step error.
     - major
     - Vlock is interpolated between two open-loop runs of the whole netlist with the same
       step settings, 15 mV either side of it. The oscillator's slow bias nodes start at
       their running state. The last 100 kHz crossing is interpolated.
     - settle bench; ``tests/test_measure.py`` reads back an exponential's settling within 2%
   * - DR7
     - 15 steps over 2.29 to 2.60 GHz need S of at least 20.7 MHz, and the old landing window
       reached past 1.1 V.
     - major
     - Frequency falls with code and a bit stays while the count is above 2N, so Vlock lies in
       Vmid - (S + 13 MHz)/Kvco to Vmid + 13 MHz/Kvco.
     - bands bench: S of every code and each channel's landing window, every corner
   * - DR8
     - A 3 kOhm hold leaves Vctrl 98 mV short after the 0.31 us wait at ss_hot.
     - major
     - Hold divider with the gates at most 1 kOhm at ss, switched off after the search. The
       wait is entered again after every restart.
     - hold bench at every corner; logic testbench changes chan while locked
   * - DR9
     - Releasing the pump with the divider at a random phase drives Vctrl out of the pump's
       range.
     - major
     - Counters held in reset through the search and released with the phase detector on one
       reference edge.
     - logic testbench checks the first fdiv edge after release in a fixed window
   * - DR10
     - A tail current that follows the bias raises the swing at ff_hot past 1.98 V across
       some devices.
     - major
     - Amplitude held at every corner and the off switches biased so that no terminal pair
       exceeds 1.98 V.
     - vco bench prints the largest terminal voltage as a project row
   * - DR11
     - A 2 us loop run takes 15 to 45 CPU-minutes and the whole CI far more than 30 minutes.
     - major
     - ``minutes`` set on long benches, band sweeps in one ngspice session, faults aimed at
       short benches, CPU time recorded.
     - the CPU table in the README
   * - DR12
     - A reset overlap of 150 to 300 ps cannot be built from and2_1 and dfrtp_1.
     - minor
     - The cells' own overlap is measured at every corner and given to the model.
     - pfd bench, ``pfd.overlap_ns``
   * - R2.1
     - The release crosses into divclk, so the first fdiv edge misses its reference edge by up
       to one divclk period. Each nanosecond of starting phase error outweighs the 60 mV start.
     - major
     - The first divider period is trimmed to N - 14 VCO cycles so the first edges meet on
       average. The settle bench runs the worst release phase that the model finds over one
       divclk period, within 50 ps.
     - settle bench prints ``start_phase_ps``, ``model_worst_phase_ps`` and
       ``start_offset_ps``; logic testbench checks the first edge window

Review of the first circuit
---------------------------

The first circuit was read block by block with its records at tt and measured in short runs of
its own blocks. R3.1 to R3.7 come from that reading, and R3.8 to R3.11 from a second reading
of the changed plan, by arithmetic only. R3.12 to R3.16 come from the records of the corner
runs that followed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3.1
     - The varactor gates settle with 124 ns through 11 kOhm and the vvar divider, so the held
       oscillator still drifted by 2 MHz when Vlock was read, and the loop had to move Cz by
       7.6 mV. Settling measured the bench's start.
     - blocker
     - vvar from a regulator with a follower output, gate resistors of 12 kOhm on 2.5 pF
       (30 ns), about 3% of tank Q. Vlock is read from the oscillator alone, with the top
       level's loads, only once its frequency moves by less than 20 kHz a period, and the
       settle bench checks its start against the stored node's mean over the last 0.5 us.
     - settle bench prints ``held_drift_khz`` and stops on a drifting record;
       ``tests/cases/held_drifting.json`` fails that check
   * - R3.2
     - vvar was 11/18 of vdd while the varactor's transition moves by +-0.11 V with process,
       so Kvco fell to 16 to 26 MHz/V at the range ends at three corners and the margin to 35
       to 45 degrees.
     - blocker
     - Two staggered varactor pairs on vvar and 0.6 vvar, vvar from an nfet Vgs that does not
       follow vdd, Rz 19 kOhm and Cp 0.2 pF for the new Kvco. vvar follows only about a third
       of the varactor's shift, so the lowest and highest bands still leave the Kvco budget at
       ss and ff_hot.
     - loop bench prints every band's Kvco span and the phase margin at every corner
   * - R3.3
     - Kvco was taken from 30 ns runs while the gate bias still settled.
     - minor
     - The loop bench starts its runs from the oscillator's running state.
     - loop bench
   * - R3.4
     - The vco and vco_noise benches drove vvar from an ideal source that no block makes.
     - major
     - Both benches take vvar from the bias block.
     - vco and vco_noise benches at every corner
   * - R3.5
     - The pump and phase detector alone deliver 37.8 fC a period at zero skew, the loop's
       held run 95 fC.
     - major
     - The charge against skew is convex (168 uA a picosecond at -290 ps, 763 uA at
       +150 ps, in the block alone), so the zero-skew figure of a straight line through the
       held runs meant little, and edge shape at the detector's inputs moves it by several fC.
       With ref through its own buffer and fdiv through a driver as weak as the retiming
       flop, the block came within 2.4 fC of the held loop at the same skew at every corner,
       so the model's charge table comes from block runs alone.
     - settle bench prints ``block_zero_ps`` and ``lock_phase_ps``
   * - R3.6
     - A new user needed four commands, and ``make sim`` stopped after two hours with no result.
     - major
     - ``make sim`` and ``make test`` install the packages that they import and list each
       ngspice run with its simulated and CPU time as it ends.
     - a clean clone on this machine
   * - R3.7
     - ivco moved by -21% at ss_hot, and S was 16.6 to 24.3 MHz against 20 to 24 MHz.
     - minor
     - Bank capacitors trimmed so that S sits inside the budget at the high-capacitance
       corner. The tail reference is unchanged and stays open, as does S at tt and ff_hot.
     - vco and bands benches at every corner
   * - R3.8
     - A budget of 250 CPU-minutes would need a 16 ps step and about 5000 ppm of frequency
       error.
     - blocker
     - 400 CPU-minutes at an 8 ps step, with the search holding only the blocks that act
       during it.
     - the README's CPU table
   * - R3.9
     - Ten long runs on eight cores run two deep, so the wall time is about twice the longest
       run.
     - major
     - Longest rows first. The README gives the order and the wall time.
     - the README's CPU table
   * - R3.10
     - An ideal code taken near the final code hides a search that went far wrong.
     - major
     - The search bench walks from the final code until two adjacent codes bracket the
       channel on the oscillator alone.
     - ``tests/cases/search_eight_off.json`` reads back a code error of 8
   * - R3.11
     - A phase aim from a pump-and-PFD run that is 57 fC off the loop moves the start by about
       375 ps while the start check still passes.
     - major
     - The start no longer aims at the locked phase: it takes the model's slowest release
       phase (R4.12), and the block runs give the model its charge table.
     - settle bench prints ``model_worst_phase_ps`` and ``start_phase_ps``
   * - R3.12
     - The model's settling from the nominal 60 mV start can differ from the transistors' by
       up to 15% for the start's own tolerance (2 mV on Cz).
     - major
     - The settle bench runs the model from the transistors' printed start, with parameters
       from the same corner (R4.11 for its pump).
     - settle bench, ``model_error_pct``
   * - R3.13
     - Settling was set by single periods 100 to 180 kHz off: the fdiv edge left d_cosim on an
       analog time point and jumped by one 8 ps step against the VCO's cycles, 140 kHz of pump
       charge. In silicon the logic's own clock-to-output delay would move the edge the same
       way with corner and data.
     - blocker
     - A sky130_fd_sc_hd__dfxtp_1 in ``logicbuf`` retimes fdiv on the next divclk edge, and the
       first period after release is four VCO cycles shorter to keep the first edge centred.
     - settle bench at every corner; logic testbench checks the first fdiv edge one divclk
       period early
   * - R3.14
     - The oscillator runs that give the loop its start lacked the top level's wire loads, so
       the whole netlist ran 4 to 7 MHz below them, and the swinging varactor gates and bank
       switch drains started at their means, which put the frequency 6.7 MHz high for 150 ns.
     - major
     - The oscillator runs carry the wire loads and the control node's load, and two 20 ns
       restarts move each node's start by what its mean missed.
     - settle bench prints ``vlock_error_mv`` and ``held_drift_khz``
   * - R3.15
     - The held run's charge is not Icp times its phase offset (152 uA at tt): it rises by
       180 uA a picosecond from -660 to -40 ps and by about 380 uA from there to the locked
       phase. One held run put the aim 220 ps (tt) to 1 ns (ss_hot) from the locked phase.
     - major
     - Up to five block runs, the second with three times Icp as its slope and the later
       ones with the secant through the two nearest zero charge, until one delivers under
       2 fC. The steep charge comes from the pump's own turn-on transient (R3.16).
     - settle bench prints ``block_runs``, ``block_slope_ua`` and ``block_charge_fc``;
       ``tests/test_locked_skew.py``
   * - R3.16
     - Near lock the pump and phase detector deliver 2.4 to 3.2 times the DC pump current a
       picosecond of skew, because the shorter pulse ends inside the up branch's turn-on
       transient. At 2.5 times the DC gain the loop's margin at tt, band 7, falls from 63.7 to
       50.8 degrees and its crossover rises to 2.05 MHz.
     - major
     - Open. The phase margin row is met with the DC current, and settling from the 60 mV
       start stays at 0.42 to 0.44 us. A pump that reaches its DC current within a fraction
       of the reset overlap would remove it.
     - pump-and-detector block runs at six skews (``doc/notes/pump-gain-near-lock.md``)

Review of the drawn core
------------------------

The circuit with the drawn core was read with its records and measured outside CI in block
runs of the phase detector and pump at three corners, a new user's ``make sim`` on a fresh
clone, and whole-loop runs that the configuration does not make. R4.1 to R4.5 and R4.10 come
from that reading, R4.6 to R4.9 from a second reading of the planned repairs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4.1
     - The flops and inv_1 cells cannot swing the 30 um steering pfets: at tt upb never falls
       below 0.56 V in a 0.43 ns pulse, tail_p floats to 1.54 V, and the pump's slope near
       lock is 2.4 to 3.2 times its DC current, so the loop's margin is near 51 degrees while
       the row reads 59 to 67.
     - blocker
     - One cross-coupled nor2 or nand2 for each switch gate, sized to its load, from dfrbp_1,
       and a delay cell in the reset path (``doc/notes/pfd-switch-drive.md``). The loop bench
       takes its gain from the pump deck's slope near lock.
     - pump deck in the loop bench, ``gain_ratio`` (0.75 to 1.3, project row) at every
       corner; loop bench ``pm_deg`` with that gain
   * - R4.2
     - The bands, vco and prescaler benches bias the oscillator, its buffer and the CML from
       ideal sources, while the bias block gives 22% less tail current at ss_hot.
     - major
     - Every bench takes its currents from the bias block. The band sweep already did, so
       the band figures moved by at most 0.1 MHz. The VCO buffer now draws 0.58 to 0.82 mA
       where the stand-in gave 0.87 to 1.18 mA.
     - bands, vco and prescaler benches at every corner
   * - R4.3
     - ``make sim`` printed nothing for 38 minutes, ended with three status numbers and
       rewrote committed plots and tables.
     - minor
     - Long ngspice runs report their CPU time every 3 minutes, the user's plot and tables go
       into ``build/``, the committed plot comes from ``make plots`` with its run named, and
       the two commands stand at the top of the README.
     - ``make sim`` on a clean clone
   * - R4.4
     - The lock-time claim rests on the model alone, and no power-up run exists.
     - major
     - ``make powerup`` runs the whole top level from en on one channel and corner, outside
       CI. At tt on 2470 MHz the search ends at 3.20 us and the loop locks from 6.31 us, beside
       the model's 6.38 us, in 158 CPU-minutes.
     - ``doc/notes/powerup.md``, the datasheet's power-up plot; the model bench's ``lock_us``
       in CI
   * - R4.5
     - Ten whole-loop runs start eight at a time, so a slower machine runs two waves near the
       120 minute limit.
     - major
     - ``make test`` runs the chortune configuration with at least ten jobs, so every
       whole-loop run starts in the first wave.
     - README CPU table from the CI run
   * - R4.6
     - The trial make-before-break drive (four stages to the up dummy gate) crossed mid-supply
       323 ps after the flop at tt against a 337 ps overlap, and 767 against 716 ps at ss_cold.
     - major
     - As R4.1: the dummy gates cross at 0.34 to 0.39 of the overlap at every corner.
     - pfd bench ``dummy_share`` (at most 0.5, project row)
   * - R4.7
     - With drivers between the flops and the ports the overlap read on up and dn is 159 ps at
       tt, under the 0.2 ns row, and depends on the node pair.
     - major
     - The pfd bench reads the overlap on the flops' outputs by their hierarchical names,
       with the extracted pump as the load.
     - pfd bench ``overlap_ns`` at every corner
   * - R4.8
     - A pump sweep to +150 ps misses the zero-charge skew at ss_cold (+185 ps).
     - major
     - The pump deck sweeps -300 to +400 ps coarsely, then 75 ps either side of the zero in
       the same session, and fails when the window leaves the data.
     - pump deck in the loop bench at every corner; ``tests/test_pump_gain.py``
   * - R4.9
     - gain_ratio read 1.16 converged, 1.27 at a 20 ps step and 1.31 at 100 ps.
     - minor
     - The pump deck runs at a 5 ps maximum step.
     - pump deck in the loop bench
   * - R4.10
     - The bias core and the vvar regulator have no stability shown, and vvar is benched on
       20 fF.
     - major
     - The bias bench breaks each loop by double injection at a zero-volt source in the block,
       with vvar loaded by the VCO and its coil. The core had 58.4 degrees at ss_cold, and a
       490 ohm res_high_po in series with its compensation capacitor gives 76.7 to 82.0
       degrees (``doc/notes/bias-core-phase-margin.md``).
     - bias bench, ``core_pm_deg`` and ``vvar_pm_deg``, project rows of at least 60 degrees
   * - R4.11
     - The settle bench's model settled 17.5% short of the transistors at tt. Its block runs
       held Vctrl on a source, where the pump gives about 15% more charge a picosecond than
       into the loop filter, and lay on the far side of the zero from the settling excursion.
     - major
     - The block runs drive the loop filter and the idle oscillator, and the first lies about
       100 ps past the zero on the settling side (``doc/notes/model.md``). The start's aim
       moves from -126 to -148 ps at tt, where the loop locked at -142 ps.
     - settle bench ``model_error_pct`` and ``start_offset_ps``; model bench
   * - R4.12
     - The settle bench held Cz at lock and aimed at the locked phase. From Vctrl and Cz 60 mV
       off, released by the logic, no corner settles by 2 us.
     - blocker
     - Bench starts there; unmet (``doc/notes/settle-start-at-rest.md``).
     - settle bench ``settle_us``
