Bias switch gate load
=====================

A 10 um LVT bias switch in four fingers presented 15.0 to 15.6 fF at the bias
pin, measured as gate charge over the rising edge in the pixel_gate bench,
against the 15 fF allowed for each tap of the bias line.

The switch is now 9 um in two fingers. The wider fingers have a lower
threshold, so the arming time did not change (1.058 ns against 1.059 ns at
ss_085C_1v62) and the pin is 13.0 to 14.3 fF.
