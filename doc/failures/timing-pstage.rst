Starved pull-up stage in the window line
========================================

The first window line had one N ramp and one P ramp, so the switching points of the two
restoring inverters would cancel. The P current source was a low-Vt PMOS of 0.5 um length
mirrored from a 2 um diode. The same kind of mirror in lead_delay lost 33% of its current
from ff to ss while its N partner moved 11%. In the line the P stage ran out of drain
voltage at high codes, so its delay fell only from 286 ps at code 0 to 167 ps at code 31
against 491 ps expected, the W(code) curve bent away from A/(16 + code) + B and the fitted
starved share fell to 0.57 at tt_027C_1v80.

Low-Vt PMOS is weak and has twice the threshold mismatch of standard PMOS, so a PMOS
source for 60 uA with enough headroom is either large or poorly matched, and the length
ratio made it track the process badly.

Both timed ramps now fall and take their current from nbias. The low-Vt restoring
inverters keep their switching point steady with temperature, so the cancellation is not
needed. The pbias sources only slow the reset edges after win_open falls. The
timing_block testbench at the five corners showed the fault.
