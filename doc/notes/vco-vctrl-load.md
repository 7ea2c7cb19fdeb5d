# Load on vctrl

The plan allows about 0.4 pF of VCO load on vctrl. The design has 0.7 to 1.5 pF over Vctrl 0.5 to 1.1 V at tt (1.2 pF at 0.8 V), from the vco bench's AC run at the operating point.

The load follows from Kvco. Holding 130 to 260 MHz/V over a 0.6 V range with a 3 nH coil needs about 0.45 pF/V of effective varactor slope a side, spread over at least 1 V of gate-well voltage to keep the slope flat. The varactors' average capacitance is then close to 0.5 pF a side before the fringe capacitance of the short fingers is added (see vco-varactor-q.md), and vctrl carries both sides. A larger coil would lower it by about the same ratio as the tank capacitance, but the amplitude at 3 to 4 mA would then take the cross-coupled pair past 1.98 V.

The loop filter should take Cp as about 1.2 pF of VCO load plus its own capacitor, not 0.4 pF.
