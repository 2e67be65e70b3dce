Weak-inversion starve devices
=============================

The first lead and window stages took their current from wide mirror legs on the iref
node (64 fingers of 0.5/2 um for 10 uA) with the switch between the leg and the rail.
At tt_027C_1v80 the window lead came out at 0.48 ns instead of about 2.45 ns, and the first
ramp node rose to 2.3 V, above the supply, when the trigger arrived.

A leg sized for the reference current density is in weak inversion, so it needs a large
gate area for a few microamps. When its source was switched to ground, its channel charge
was drawn partly from the drain, which is the ramp node, and its drain capacitance shared
charge with the ramp. Both were comparable to the MIM, so most of the swing happened
before the current source took over.

The current sources now sit at the rail in strong inversion with the switch above them,
and they are small (4/1 um for the line). The window lead keeps a mirror leg of the reference
but steers its current instead of switching it, see timing-bias-kick.rst. The
timing_block testbench at tt_027C_1v80 showed the fault.
