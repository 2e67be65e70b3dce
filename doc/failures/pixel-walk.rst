Walk with excess bias
=====================

The photon bench moves vex by 50 mV either side of the corner's value and prints the
fall of the mean photon-to-flip-flop delay per 100 mV (``photon.walk_ps_per_100mv``).
The aim is 15 ps per 100 mV. The figures are:

.. list-table::
   :header-rows: 1

   * - Corner
     - Walk, ps per 100 mV
   * - tt_027C_1v80
     - 23.3
   * - ss_000C_1v62
     - 45.6
   * - ss_085C_1v62
     - 29.7
   * - ff_000C_1v98
     - 26.3
   * - ff_085C_1v98
     - 17.5

The walk is set by the anode's approach to the lift. While the bias switch is on, an
avalanche takes the anode toward the lift L, about 0.84 V at tt_027C_1v80, with a time
constant of about 0.1 ns (500 ohm in parallel with the bias path, on 320 fF), and the
skewed inverter switches at 0.53 V, 64% of L. L is proportional to vex, so the time to
the threshold, the time constant times ln(L / (L - threshold)), changes by the time
constant times threshold / (L - threshold) per unit of relative vex. The sense and det
edges add to it, because the pull-down's overdrive is small when the anode creeps up to
the threshold. The walk is worst at ss_000C_1v62, where the threshold sits closest to
the lift.

15 ps per 100 mV would need the threshold near 53% of the lift. Each 35 mV off the
threshold halves the pull-up current against the 20 um LVT pull-down, which slows the
sense rise after arming and loses the detector-low margin. Raising the lift needs a
bias path of about 1 kohm, which puts the arming time at ss_085C_1v62 near 1.4 ns,
beyond the 1.2 ns of row anode_armed. The 2 x 26 um bias resistor took about 1 ps per
100 mV off the walk at tt_027C_1v80. The aim is not met.
