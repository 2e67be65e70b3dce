Design review
=============

The column plan was reviewed before any circuit was drawn, by reviewers who had only the
specification and the plan. Each finding below was shown with a failing case, and the plan was
fixed before design started. A second reading of the plan added S1. The last column says where
each case stands in the current netlists and which bench prints the figure that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - R1
     - A lone bias switch small enough to leave a useful lift is velocity-saturated for most
       of the discharge and arms the anode at 1.76 ns at ss 1.62 V 85 C. A switch wide enough
       to arm in time lifts the anode to within 80 mV of the skewed inverter threshold at ff
       1.98 V 0 C, and a plain divider estimate hides this.
     - serious
     - The bias path is a wide switch in series with a kit poly resistor, so the path is
       linear and the resistor sets both the discharge time and the lift. The lift is solved
       at DC at each corner and must clear the inverter threshold by 100 mV.
     - ``anode.armed_ns`` (row anode_armed) and ``photon.lift_margin_mv`` at every corner.
       Met on the schematic: armed by 0.864 ns at worst (ss 85 C) and a lift margin of
       181 mV at worst (ff 0 C).
   * - R2
     - With the inverter threshold pinned at 0.35 to 0.5 V, the LVT pull-down is in weak
       inversion at ss 0 C and the detector output falls only at 2.1 to 2.8 ns. A dark pixel
       then reads 10 and both photon cases read 11.
     - serious
     - The threshold is set against the lift rather than a fixed band, which allows a
       stronger pull-up. The clock opening sits at 2.6 ns typical, 2.3 ns at the earliest,
       and the detector output must be low 0.3 ns before it at every corner.
     - ``anode.det_low_margin_ns`` at every corner, and the no-photon case of
       ``gate_cycle.pixels_correct`` (rows main_typical and main_corners). Met on the
       schematic: the detector output is low 1.27 ns before the opening at worst (ss), and
       32 of 32 reads are correct at every corner.
   * - R3
     - The photon-to-flip-flop delay (175 to 390 ps) was missing from the timing chain. A
       mid-window photon reached the closing flip-flop after its setup point and read 00.
     - serious
     - The delay is budgeted at 0.35 ns at most. Benches place photons against the
       collection window measured in the same run, and the window lead is taken to the collection
       window's opening.
     - ``photon.photon_to_ff_ps`` and ``window.photon_to_ff_ps`` per pixel, row photon_read,
       and ``window.lead_ns`` (row lead). Met on the schematic: 338 ps at worst (ss 0 C)
       and 16 of 16 reads at every corner.
   * - R4
     - A plain inverter and MIM lead spreads 2.9 to 1 between ss 1.62 V 0 C and ff 1.98 V
       85 C, against the 2.2 to 1 that row lead allows.
     - serious
     - The MIM-loaded stages run from an untrimmed mirror leg of the reference, so their
       delay follows the MIM and the reference, with the unstarved share under a third.
     - ``window.lead_ns`` at every corner (row lead). Met on the schematic: 2.36 to 2.53 ns.
   * - R5
     - With 80 ps of supply drift and 20 ps sigma, one pixel yields 97.7% and a run of 60
       fixed-seed samples passes with about 25% chance.
     - serious
     - The width budget allows 72 ps of systematic error and holds each pixel's random
       spread after trim under 10 ps sigma at 1.62 V slow.
     - ``window.width_ps`` over 30 mismatch samples at each slow corner (row
       window_width_mismatch). Met on the schematic: 606 to 670 ps. The model's yield row is
       not built yet.
   * - R6
     - The CPU count left out the power bench, which at the default step takes 2000 s, and
       the model loads. The real count was 130 to 160 minutes.
     - serious
     - Long decks set an explicit maximum step between gates, gates in the gate cycle are
       40 ns apart, and every run is counted.
     - ``.ci/run`` prints the wall time of the sign-off, recorded in the README.
   * - R7
     - A trim range of 0.68 to 2.0 holds only without the unstarved delay. With 70% starved
       it is 0.78 to 1.70, and the step near code 0 is 49 ps.
     - minor
     - Codes chosen over process and mismatch at 27 C and 1.8 V must stay at 10 or above,
       where the step is under 14 ps.
     - ``window.code`` at every corner and sample. Codes 17 to 27 at the corners and 26 to 29
       over the slow mismatch samples.
   * - R8
     - Noiseless ngspice scans make each pixel's read a step, so the summed scan is a
       staircase and each 50% point is known only to half a step.
     - minor
     - The scan bench offsets pixel k's photon by k/8 of the step, and the baseline rule
       counts points outside the window.
     - The trim procedure and its scan bench are not built yet, and stand in
       ``signoff/pending``.
   * - S1
     - The trim procedure's 50% level was not defined. Read as hits over shots, a scan with
       a 0.3 plateau has no edges and a good die is rejected. With a 0.6 plateau and 60 ps
       of edge smear, each edge is found 58 ps inside the true one, so a 716 ps window
       measures 600 ps and passes trim.
     - serious
     - The 50% level is halfway between the scan's baseline and its plateau, for both edges
       and for the truncation check. Known-answer scans with plateaus of 0.3 and 0.6 and a
       nonzero baseline go with the procedure.
     - Not built yet. The rule stands with the procedure's entry in ``signoff/pending``.
