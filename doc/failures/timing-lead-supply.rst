Lead against supply
===================

The first lead_delay read its ramp with a low-Vt inverter whose NMOS (0.5/0.3 um) had its
gate on the ramp. That NMOS is strongly on while the ramp is still near the supply, and
its current grows with the supply, so the PMOS had to pull the ramp further down before
the reader switched. At sf 0 C the clock opening at the tree root rose from 2.55 ns at
1.62 V to 3.15 ns at 1.98 V, and to 3.37 ns with high resistance and capacitance, in the
timing_block block testbench. The collection window's lead reached 3.30 ns there, at the
edge of row lead, and 3.38 ns in one mismatch sample.

The reader NMOS is now 1 um long, which keeps it weak beside the PMOS at every supply,
and the ramp MIM is 1 x 1 um and returns to vdd, the rail that the PMOS reads against.
Over the crossed corners the root opening now spans 2.08 to 2.74 ns, against 2.22 to
3.37 ns before.

A reader whose NMOS was a mirrored current source, so that only the PMOS threshold
counted, was tried first and dropped. It read the ramp 0.5 to 0.9 V below the supply,
where the steering device has left saturation, and at 85 C with a 0.6 uA pull-down the
PMOS leakage opened the window at 0.6 ns.
