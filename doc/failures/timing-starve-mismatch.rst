Mismatch of the window line
===========================

With 0.5 um long NMOS current sources and a 2 um long low-Vt PMOS diode, the width at code
16 had a sigma of 23 ps over 10 mismatch samples at tt_027C_1v80, against a target well
under 10 ps.

Threshold mismatch of the current sources and of the low-Vt diode and half-current leg
dominated. For a fixed current the relative current mismatch falls only with the length.

The current sources are now 4/1 um, the PMOS diode 8/16 um, its quarter leg 2/16 um and
the unit finger of the reference mirror 2/2 um. The sigma is 8.3 ps at 643 ps over 20
samples. The longer
current sources made the current flatter with supply, which raised the drift at ff to
+48 ps. Legs 2 um long restore a slight rise of current with supply and bring it back to
+31 ps. The timing_block testbench with mismatch samples at tt_027C_1v80 showed each step.
