# OTA loop break on the extracted netlist

The ota bench opened the follower loop with a 1 kH inductor from the dummy node to the OTA's inverting input and fed the ac probe through a 1 F capacitor. On the schematic this gave smooth curves. On the extracted cp_core and ota at ss_hot it gave 63.6 degrees, where a single operating point and ac run at the same state (Vctrl 1.1 V, down only) gave 77 degrees. The loop gain of that run jumped by up to 15 dB from one frequency point to the next between 3 and 50 MHz, so the figure was numerical noise from the badly scaled break, and it depended on which operating point the previous state left behind.

The inverting input drives only gates, so we now open the loop with a 0 V series source carrying the ac stimulus (fb is the dummy node plus the stimulus). The dc loop stays closed and the gain is still -v(dummy)/v(fb). On the schematic at ss_hot the new break gives the same figures as the old one to within 0.1 degree (81.5 degrees worst). On the extracted netlists it gives smooth curves and 74.8 degrees worst at ss_hot. The block bench `benches/ota_follower.sp` uses the same break.
