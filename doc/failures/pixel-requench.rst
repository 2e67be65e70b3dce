Slow re-quench
==============

After the trigger fell at ss_000C_1v62, the 1 um quench PMOS took a dark anode
back within 10% of vex 5.2 ns later, so the SPAD stayed above breakdown for 5 ns
after every gate. The PMOS charges about 320 fF of anode from near 0 V to 1.26 V,
and at ss 0 C and 1.62 V a 1 um device gives well under 100 uA over most of that
swing.

The quench PMOS is now 3 um, which brings the re-quench to 1.9 ns at
ss_000C_1v62. It adds about 16 fF of gate to the quench_b line over eight pixels and
about 2 fF to each anode. The anode bench holds the trigger high for the least
allowed 8 ns and prints the re-quench time of every pixel, and the least trigger-low
time is that of the slowest pixel.
