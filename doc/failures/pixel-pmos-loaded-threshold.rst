Skewed inverter with a plain PMOS load
======================================

The first front end loaded a 2 um LVT pull-down with a 0.42/0.3 um PMOS. Its
switching threshold sat at 0.59 to 0.62 V at every corner, so the lift margin
was only 13 mV at ff_000C_1v98, where the sustained avalanche holds the anode
at 0.62 V. Photon to det took 346 ps at tt_027C_1v80 and 598 ps at
ss_000C_1v62, because the anode had to climb to 83% of its lift before the
inverter switched.

The LVT pull-down at L = 0.15 um in narrow fingers is close to its threshold
there, and the inverter threshold moves only about 35 mV for each doubling of
the pull-down. A 12 um pull-down and a 0.42/1 um PMOS brought the threshold to
0.50 V at ff_000C_1v98 but broke the ss corner (see pixel-weak-pullup-ss).

The fix is a 20 um pull-down in two wide fingers, a resistor-limited pull-up,
and a little more bias-path resistance (lift 0.67 V at ff_000C_1v98). The
pixel_gate bench at the five corners showed the failure and shows the fix.
