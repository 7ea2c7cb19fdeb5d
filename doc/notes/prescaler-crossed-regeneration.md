# Prescaler divide-by-2 at ss, hot, low supply and low resistors

At the crossing of ss, 105 C and 1.62 V with the resistors at their low corner, the prescaler's
4/5 core still toggled (qb swinging about 0.47 V), but the divide-by-2 latches hung at their
balance point. out_p and out_n both sat near 1.44 V with a few tens of mV between them, so
divclk stayed stuck at 2.2 and 2.86 GHz. The bench's 50 uA stand-in was not the cause: the bias
block gives 53 uA there, and the block failed the same way with 53 uA.

The clock pair still steered. In a DC run it passed 95 uA against 1 uA even in triode. What was
missing was regeneration. The output latch had a hold-pair loop gain of only 1.2 there (gm/ID
8.6 with its sources lifted, into 2.96 kOhm), too little to rebuild the state within half a
divclk period while the slow qb edges switch the clock pair. A larger tail made it worse by
lowering the sources further, a 6 um clock pair helped only a little, and 10% more qb swing
cured it.

The hold pair of `prescaler_latch_direct` is now 3 um in place of 1.5 um. The loop gain is 1.7
at the crossing, 2.4 at tt for the output latch and 3 for the others. The input capacitance
(75.7 fF) and current (3.16 mA) at tt are unchanged, the delay grows by 7 to 18 ps, and the mc
window moves in by 20 to 40 ps. Every prescaler row holds at the four locked corners and the
four crossings (prescaler bench, one run per corner, outside CI). The mc hold latch uses the
same subcircuit and took the change too.
