# Varactor bias level

The interface gives vvar as about 0.8 V. With the varactor wells on vctrl and the gates biased from vvar, the C-V transition (about 0.3 V gate over well in the tt model) then falls at Vctrl = 0.5 V. A sweep with vvar = 0.8 V gave Kvco near 80 MHz/V at the top of the Vctrl range, well under the 130 MHz/V floor.

We need vvar = 1.10 V at tt to centre the slope on Vctrl = 0.8 V. The model also moves the transition by +0.112 V at ss and -0.112 V at ff. With vvar held at 1.10 V, ss_hot gave a Kvco of 109 MHz/V between 0.8 and 1.1 V. The bias block must therefore make vvar follow the varactor threshold (about 1.21 V at ss and 0.99 V at ff). vvar need not follow vdd, because the Vctrl range is the same at every supply. The testbenches set vvar to 0.767 V plus the model's own threshold parameter (cnwvc_vt1) in place of that bias output.
