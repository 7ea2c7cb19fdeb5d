# Bias bench current read-back

The first start-up runs of the bias bench reported a ready time of about 1 us after en, while every node voltage had settled within 100 ns. The currents read through the 0 V ammeters alternated by 2.5% from one time step to the next and crept for microseconds, although the voltages on both sides were constant to 10 uV. This is the trapezoidal rule ringing on the device capacitances once the time step grows, and the 1% window caught it.

The bias and hold benches now run with `.option method=gear`. The ammeter currents are then smooth, and the ready time reads 92 ns at tt.
