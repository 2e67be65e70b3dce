Static current of the bias branches
===================================

With the NMOS bias branch at half the PMOS diode current, trim_bias and lead_delay drew
14.5 uA beyond the reference at tt_027C_1v80 and code 31, but 15.1 uA at ff_000C_1v98 and
15.9 uA at ff_085C_1v98, against 15 uA.

At 1.98 V the mirror legs carry a few percent more current through their drains, and the
low-Vt devices leak more at 85 C.

The NMOS bias branch now takes a quarter of the PMOS diode current, and the NMOS diode
was lengthened to keep the line current. At code 31 the two blocks draw 13.0 uA at tt and
14.3 uA at ff_085C_1v98, and 10.7 uA at tt and code 16. The fitted starved share of the
line dropped by about 0.03 with the change. The timing_block testbench, which meters each
block's supply pin, showed the fault.
