Lead ramp jitter
================

The first edge-jitter estimate from .noise (``humgate/jitter.py``) put the opening edge at
10.4 ps rms at tt, 9.9 ps at ss 0 C and 9.4 ps at ss 85 C, against the 10 ps stretch row
and a budget of 5 ps. The two window ramps added under 1 ps.

The lead_delay ramp ran on a single mirror of the 5 uA reference, about 8 uA at the reader's
switching point, for 1.5 ns. Its charge error is the leg current's shot noise
integrated over that time, and at so small a current it came to about 0.5% of the ramp.

The leg is now three times the reference diode (120 fingers) and the MIM is 3.8 x 3.8 um,
so the ramp time stays at 1.48 ns with 19 uA. The estimate fell to 5.3 ps at tt and 4.9 ps
at ss 0 C, for 19 uW more at tt (64.9 uW in all). The MIM now carries more of the ramp's
capacitance, so the window lead follows the MIM corner more closely: 1.95 ns at ff 0 C
and 2.59 ns at ss 0 C, against 2.19 and 2.48 ns before. The opening shift under supply
bounce at ss 0 C fell from 69.9 to 57.6 ps, because the larger MIM returns to vdd.

At the crossed corners, run again with ``signoff sim bench/crossed/crossed.toml`` after the
change, the window lead is 2.79 ns at sf 0 C 1.98 V with high passives (2.56 ns before)
and 1.80 ns at fs 0 C 1.98 V with low passives, and the detector output is low 0.52 ns
before the opening at ss 0 C 1.62 V with low passives (0.65 ns before).
