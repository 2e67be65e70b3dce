Lead reader size
================

Enlarging the low-Vt inverter that reads the lead_delay ramp (0.6/0.3 um NMOS, 1.5/0.5 um PMOS)
to cut its threshold mismatch lengthened the window lead from 2.45 ns to 3.20 ns at
tt_027C_1v80 and spread it from 3.17 to 3.41 ns over the corners.

The steering device that connects the leg to the ramp has its gate at the supply, so it
leaves saturation when the ramp falls below about vdd - Vt. With the larger reader the
ramp was read below that point, where the leg's drain capacitance joins the ramp and the
ramp slows down.

The reader is now 0.5/0.3 um NMOS and 3/0.4 um PMOS, which keeps its switching point above
that point at every corner, and the MIM was resized for the window lead. The window lead sigma is 38 ps
over 20 mismatch samples at tt_027C_1v80. The timing_block testbench showed the fault.
