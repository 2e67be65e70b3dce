Pull-up resistor on the PMOS source
===================================

The first resistor-limited pull-up placed the poly resistor between vdd and
the PMOS source. At ss_000C_1v62 det fell at 1.87 to 1.90 ns and photon to
det took 351 to 363 ps, against 2.0 ns and 350 ps.

A transient at ss_000C_1v62 showed the PMOS source at 1.22 V with only 17 uA
flowing while the anode was armed. The resistor drop and the body effect left
the PMOS barely on, so the PMOS and not the resistor set the rise of the sense
node.

The resistor now sits below the PMOS drain, and the PMOS is 0.42 um wide. A
variant sweep of the front end at ss_000C_1v62 and ff_000C_1v98 chose it, and
the pixel_gate bench at the five corners confirms det low by 1.73 ns and
photon to det within 327 ps.
