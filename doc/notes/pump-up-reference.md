# Pump up reference

In the first pump the up mirror (xp0 to xpup) was fed by an nfet copy of the 25 uA reference, and Idn came straight from the same nfet reference. The feeding nfet has its drain at vdd minus the pfet Vsg, and the pfet_01v8 threshold is close to 1 V in this kit. At ss_cold and 1.62 V that drain sat at 0.27 V, against 0.7 V on the reference diode, so Iup came out 2.5 to 3% below Idn before any mismatch.

We now derive both currents from the pfet mirror. xpdn is a copy of xpup, and an always-on copy of the up switch (xprep) gives it the same drain voltage as xpup. Its current feeds the down mirror diode. The nfet reference and xp0 now only set the size of Icp, and the up/down match depends on two matched pairs (xpup with xpdn, xnd with xndn). Together with the down cascode (pump-down-cascode.md), this brought the systematic error at ss_cold from 3.0% down to 0.55%.
