Buffered window output
======================

A small low-Vt reader on the second ramp followed by two standard inverters to drive
win_close raised the supply drift of the trimmed width at ss from 41 ps to 81 ps
(1.62 V against 1.8 V), and the code chosen at ss reached 31, the end of the range.

The two buffers add delay that is not starved, and at ss and 1.62 V that delay grows
faster than the starved part shrinks.

One wide low-Vt inverter now reads the second ramp and drives the 33 fF load. Its gate
loads the ramp node, so that node has the smallest MIM. The supply drift is +28 ps at ss
and +31 ps at ff. The timing_trim testbench at the five corners showed the fault.
