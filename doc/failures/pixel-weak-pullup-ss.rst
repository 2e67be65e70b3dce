Weak pull-up at ss 1.62 V 0 C
=============================

With a 0.42/1 um PMOS over a 12 um LVT pull-down the threshold met the lift at
ff_000C_1v98 (105 mV margin), but at ss_000C_1v62 det fell only 3.10 ns after
the trigger, after the clock opening. The dark pixel read 10 and the photon
inside the window read 11.

The PMOS gives a few microamps at ss 0 C, and the sense node carries about
10 fF of pull-down drain, gate overlap and detector inverter. This is the case
that finding R2 of the design review predicts.

The pull-up is now a 0.42 um PMOS switch with about 16 kohm of high-resistance
poly below it. At the threshold the PMOS is barely on and limits the current,
and once the anode is armed the resistor limits it. det is now low 1.73 ns
after the trigger at ss_000C_1v62, 0.57 ns before the earliest opening, so no
active reset of the sense node is needed. The pixel_gate bench at
ss_000C_1v62 showed the failure.
