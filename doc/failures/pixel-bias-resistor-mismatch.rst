Bias resistor mismatch
======================

The bias resistor was first a 1 x 9 um generic poly resistor. Five mismatch
samples of the pixel_gate bench at tt_027C_1v80 spread the lift with a sigma
of 13.5 mV and the lift margin with a sigma of 15 mV. At ff_000C_1v98 the
margin is about 120 mV, so three sigma would have left it near 75 mV.

The kit gives this resistor a mismatch of 12% over the square root of its area
in square microns. The resistor is now 2 x 18.7 um, with the same value, and
the lift sigma fell to 6.7 mV. Its body adds about 2 fF to the anode.
