Long sense pull-up
==================

To lower the skewed inverter's threshold at slow NMOS, 0 C and 1.98 V, the sense pull-up
PMOS was lengthened from 0.15 um to 1 um. The threshold fell by about 75 mV there, but
at ss_085C_1v62 the pixel_gate block testbench showed det falling 4.15 ns after the
trigger, after both clock edges, and every pixel read 11.

With the anode armed near 0.14 V, the 20 um LVT pull-down still leaks a few microamps
at 85 C, and the long PMOS could no longer outrun it, so sense rose only as the anode
settled toward 0 V.

The pull-up is back at 0.15 um, and the lift is raised with the bias resistor instead
(pixel-lift-crossed).
