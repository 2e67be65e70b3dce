Restoring inverters at slow process and low supply
==================================================

With standard-threshold inverters after the ramps, the width at code 16 before trim was
1002 ps at ss_000C_1v62 and 830 ps at ss_085C_1v62, 17% apart, while the mirrored
currents differed by only 2% to 3% between the two temperatures.

At ss, 1.62 V and 0 C, Vtn + |Vtp| of a standard inverter is close to the supply. Both
devices are nearly off at mid-supply, so an inverter fed by a slow ramp flips when one
device reaches its threshold, not at its switching point. That threshold moves by about
1 mV/K, and the ramps are slow enough to turn this into tens of picoseconds.

The inverters that read the ramps are now low-Vt devices. Their switching point stays
within 1% of the supply from 0 C to 85 C at every corner, and the temperature drift of the
trimmed width is -3 to +16 ps. The timing_block testbench at both ss corners showed the
fault, and a dc sweep of single inverters at the five corners showed the cause.
