Bias kicks in lead_delay
========================

A lead with one N ramp and one P ramp, each fed by switched mirror legs from its own
PMOS and NMOS diodes, spread from 2.36 ns at ff_085C_1v98 to 3.37 ns at ss_000C_1v62.
Every time a stage switched, the drain of its current source jumped, and the charge
through the gate capacitance moved the bias diode by 20 mV at ss and 32 mV at ff, which
changed the ramp current by 15% to 25%.

A single ramp fed by a leg straight from iref spread only 2.29 to 2.54 ns, but the leg
dropped into triode while the trigger stayed high and disturbed iref by about 20 mV. The
iref node recovers in about 20 ns, so the second gate of a pair 40 ns apart opened 170 ps
earlier than the first.

The leg current is now steered and never switched off. It flows out of the ramp through
one steering device until the ramp is read, then from the supply through the other, so
the leg drain stays near 1 V. The window lead is 2.44 to 2.58 ns at the five corners and the
second gate differs from the first by under 1 ps. The timing_block testbench, which runs
two gates 40 ns apart, showed both faults.
