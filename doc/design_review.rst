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
       reference edge after en. The settle bench holds Cp and Cz at their start voltages from
       the bench until 1 ns before the first compared edge, so no charge is shared while the
       pump waits, and checks the state at that edge.
     - settle bench prints ``start_vctrl_mv`` and ``start_vz_mv`` and stops outside 57 to 60 mV
       and 2 mV; ``tests/cases/start_vz_5mv.json``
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
       average. The settle bench moves the reference phase until the first fdiv and
       reference edges meet within 50 ps.
     - settle bench prints ``start_offset_ps`` against the locked offset, a project row of
       50 ps; logic testbench checks the first edge window
