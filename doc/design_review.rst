Design review
=============

The column plan was reviewed before any circuit was drawn, by reviewers who had only the
specification and the plan. Each finding below was shown with a failing case, and the plan was
fixed before design started. A second reading of the plan added S1. The first cut of the column
was then reviewed on its netlists, which added F1 to F6, and run at crossed corners, which added
C1 to C5. The trim scans and the jitter estimate added F7 and F8. The last column says where
each case stands and which bench prints the figure that covers it. Unless a row says otherwise,
its figures come from ``signoff run signoff/humgate.toml`` in ``.ci/run`` on a clean clone of
commit 19a9973 of 2026-12-20, with column_core simulated from its extracted layout and the
timing blocks from their schematics, and the crossed figures from ``make crossed`` of the same
day, which predates F8.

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
       Met on the extracted core: armed by 1.024 ns at worst (ss 85 C), and a lift margin
       of 224 mV at worst (ff 0 C) with eight avalanches on one vex source.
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
       extracted core: the detector output is low 0.59 ns before the opening at worst (ss
       85 C), and 32 of 32 reads are correct at every corner.
   * - R3
     - The photon-to-flip-flop delay (175 to 390 ps) was missing from the timing chain. A
       mid-window photon reached the closing flip-flop after its setup point and read 00.
     - serious
     - The delay is budgeted at 0.35 ns at most. Benches place photons against the
       collection window measured in the same run, and the window lead is taken to the collection
       window's opening.
     - ``photon.photon_to_ff_ps`` and ``window.photon_to_ff_ps`` per pixel, row photon_read,
       and ``window.lead_ns`` (row lead). Met on the extracted core: 336 ps at worst (ss 0 C)
       and 16 of 16 reads at every corner.
   * - R4
     - A plain inverter and MIM lead spreads 2.9 to 1 between ss 1.62 V 0 C and ff 1.98 V
       85 C, against the 2.2 to 1 that row lead allows.
     - serious
     - The MIM-loaded stages run from an untrimmed mirror leg of the reference, so their
       delay follows the MIM and the reference, with the unstarved share under a third.
     - ``window.lead_ns`` at every corner (row lead). Met on the extracted core: 1.87 to
       2.59 ns since F8, and 2.07 to 2.70 ns at the crossed corners before F8 (C1, C2).
   * - R5
     - With 80 ps of supply drift and 20 ps sigma, one pixel yields 97.7% and a run of 60
       fixed-seed samples passes with about 25% chance.
     - serious
     - The width budget allows 72 ps of systematic error and holds each pixel's random
       spread after trim under 10 ps sigma at 1.62 V slow.
     - ``window.width_ps`` over 30 mismatch samples at each slow corner (row
       window_width_mismatch). Met on the extracted core: 610 to 676 ps. ``model.yield_pct``
       (stretch row model_yield): 100% of 10,000 drawn dies at both slow corners.
   * - R6
     - The CPU count left out the power bench, which at the default step takes 2000 s, and
       the model loads. The real count was 130 to 160 minutes.
     - serious
     - Long decks set an explicit maximum step between gates, gates in the gate cycle are
       20 ns apart, and every run is counted.
     - ``.ci/run`` prints the wall time of the sign-off, recorded in the README.
   * - R7
     - A trim range of 0.68 to 2.0 holds only without the unstarved delay. With 70% starved
       it is 0.78 to 1.70, and the step near code 0 is 49 ps.
     - minor
     - Codes chosen over process and mismatch at 27 C and 1.8 V must stay at 10 or above,
       where the step is under 14 ps.
     - ``window.code`` at every corner and sample (rows trim_headroom and
       trim_headroom_mismatch). The extracted trees had pushed the slow samples to code 31,
       the end of the range, so the window line's sinks were widened by 5%, and by 10% more
       once the trim moved to the collection window (F10). Codes 13 to 25 at the corners and
       24 to 27 over the slow samples.
   * - R8
     - Noiseless ngspice scans make each pixel's read a step, so the summed scan is a
       staircase and each 50% point is known only to half a step.
     - minor
     - The scan bench offsets pixel k's photon by k/8 of the step, and the baseline rule
       counts points outside the window.
     - ``humgate/trim_procedure.py`` and ``tests/test_trim_procedure.py``: the known-answer
       staircase, and grid phases with every 50% point within 1/16 of a step since T2. The
       trim_scan bench scans in 60 ps steps with the k/8 offsets (row trim_procedure). Met:
       593.1 to 650.3 ps with the returned codes, found on the collection window.
   * - S1
     - The trim procedure's 50% level was not defined. Read as hits over shots, a scan with
       a 0.3 plateau has no edges and a good die is rejected. With a 0.6 plateau and 60 ps
       of edge smear, each edge is found 58 ps inside the true one, so a 716 ps window
       measures 600 ps and passes trim.
     - serious
     - The 50% level is halfway between the scan's baseline and its plateau, for both edges
       and for the truncation check. Known-answer scans with plateaus of 0.3 and 0.6 and a
       nonzero baseline go with the procedure.
     - ``tests/test_trim_procedure.py``: plateaus of 1.0, 0.6 and 0.3 and a 0.6 plateau on a
       0.1 baseline, each to 0.01 ps, where a half-of-peak level would be off by 30 ps. Row
       trim_procedure met at every corner.
   * - F1
     - The outputs were stated valid 0.3 ns after the closing edge. At ss 0 C with 20 fF on
       each pin they cross 50% 359 to 387 ps after the clock and reach 10% or 90% after 447
       to 473 ps, since the flip-flop alone takes 179 to 217 ps.
     - minor
     - The valid time is stated from the trigger, with its basis (README, Ports). The drawn
       flip-flop's wiring, about 4.5 fF on the slave and 7 fF on each clock phase, slowed the
       path further, to 694 ps at 50% and 775 ps at 90% at ss 0 C.
     - ``gate_cycle.clock_to_pin_ps`` and ``gate_cycle.clock_to_pin_settled_ps`` at every
       corner, the worst output that changes between two gates.
   * - F2
     - The window lead ramp slews 0.21 V/ns where it is read, about 4.8 ps per mV of vdd against
       vss. With 1 ohm and 1 nH in each supply lead, all eight pixels firing early move
       every opening by 67 ps. The ramp MIM returned to vss while its reader switches
       against vdd.
     - serious
     - The ramp MIM now returns to vdd, and the core and the timing blocks return on
       separate ground straps to the pin. Aim: under 30 ps. Not met: 33 to 58 ps at the five
       corners (35 to 70 ps before the larger lead MIM of F8), because the shared pin still
       lifts the timing ground by about 9 mV. A ground
       pin of the timing blocks' own is the remaining cure and changes the port list
       (``doc/failures/timing-supply-coupling.rst``).
     - ``supply.opening_shift_ps`` at every corner, stretch row opening_shift. Met since W1:
       0.6 to 16.9 ps with 1 ohm, 1 nH and 1 pF at each of vdd, vss and vss_timing.
   * - F3
     - A photon during arming holds an avalanche of 1.2 to 1.4 mA until the bias turns
       off, 2.8 to 4.2 pC a detection and about 11 mA in vss with all eight firing. The
       fixture's vex node dips by 66 mV, which lowers the lift.
     - serious
     - The charge per detection is stated in the README. The core's vss strap is 4 um of
       metal4 from every pixel to the port. The lift solve holds eight sustained avalanches
       on one vex source with the fixture's 10 ohm, and the bias resistor grew to 2 x 25 um
       to hold R1 there (C3).
     - ``supply.charge_per_detection_pc`` (1.95 to 2.78 pC) and
       ``supply.avalanche_peak_ma`` (up to 8.5 mA) at every corner, and
       ``photon.lift_margin_mv``, 224 mV at worst with eight avalanches.
   * - F4
     - The flip-flop comment gave a resolution time constant near 70 ps. A photon swept
       toward the closing edge at ss 0 C fitted 93 to 105 ps, so a photon near the capture
       point could leave q_close unresolved at the stated read time.
     - minor
     - The master latch is drawn at twice the slave's widths, and its comment no longer
       gives a number. The README states the read time with its basis. On the extracted core the slowest photon stepped to within about
       0.02 ps of capture reached the pin 1.16 ns after the closing clock at ss 0 C, so a read
       6 ns after the trigger leaves 1.3 ns. The fitted time constant there is 212 ps over
       photons 0.3 to 10 ps before capture, a coarse estimate that includes the slower
       drawn output path and is not comparable with the review's 93 to 105 ps.
     - ``photon.resolution_tau_ps``, ``photon.clock_to_pin_at_1ps_ps`` and
       ``photon.slowest_clock_to_pin_ps`` at every corner.
   * - F5
     - The window line's sinks copy 16 um long diodes into 1 um sources, so their ratio rests
       on threshold roll-off and barrier lowering, and the second ramp's 1 x 1 um MIM is small
       beside the gate of the driver that reads it.
     - minor
     - The reasons are written beside the devices. Trim at 27 C and 1.8 V takes out the
       process shift of both, and the drift from the trim point is what the window bench
       measures: +55 ps from the trim point to ss 85 C 1.62 V, against +53 ps before.
     - ``window.width_ps`` at every corner (row window_width).
   * - F6
     - The photon and gate-cycle benches ran at the fixture's code 16, not at the code
       trimmed for the corner's process at 27 C and 1.8 V.
     - minor
     - Both benches now trim first, in the same ngspice session, and run at that code.
     - ``photon.code`` and ``gate_cycle.code`` at every corner, equal to ``window.code``.
   * - C1
     - At sf, 0 C, 1.98 V with high resistance and capacitance the window lead reached 3.30 ns, and
       3.38 ns in one of ten mismatch samples. The window lead rose 1.5 ns per volt of supply at sf
       0 C, which trim does not touch.
     - serious
     - The lead_delay reader's NMOS is 1 um long, so its pull-down no longer grows with the
       supply ahead of the PMOS, and the ramp MIM is 1 x 1 um
       (``doc/failures/timing-lead-supply.rst``).
     - Row lead_mismatch of ``bench/crossed/crossed.toml``: 2.70 ns nominal and 2.63 to
       2.75 ns over ten samples.
   * - C2
     - At sf, 0 C, 1.98 V the window lead was 3.06 ns, 2.90 to 3.15 ns over ten samples.
     - minor
     - As C1.
     - Rows lead and lead_mismatch of ``bench/crossed/crossed.toml``: 2.56 ns, 2.49 to
       2.61 ns over ten samples.
   * - C3
     - At fs, 0 C, 1.98 V with low resistance and capacitance the lift margin was 69 mV,
       against the 100 mV of R1. The skewed inverter's threshold is highest there and the
       low poly resistance lowers the lift.
     - serious
     - The bias resistor is 2 x 25 um instead of 2 x 18.7 um
       (``doc/failures/pixel-lift-crossed.rst``).
     - Row lift_margin of ``bench/crossed/crossed.toml``: 110 mV with eight avalanches on one
       vex source, the lowest of the crossings.
   * - C4
     - At fs, 0 C, 1.98 V the lift margin was 111 mV.
     - minor
     - As C3.
     - Row lift_margin of ``bench/crossed/crossed.toml``: 154 mV.
   * - C5
     - At ss, 0 C, 1.62 V with low resistance and capacitance the detector fell 1.05 ns
       before the opening, and the photon took 498 ps to the flip-flops, against the plan's
       350 ps.
     - minor
     - The larger lift of C3 brings the photon delay down. The shorter lead of C1 takes some
       of the detector's margin.
     - Rows detector_low and photon_read of ``bench/crossed/crossed.toml``: the detector is
       low 0.65 ns before the opening, and 16 of 16 reads are correct. The photon delay is
       407 ps, still over the plan's 350 ps (``doc/crossed_corners.rst``).
   * - F7
     - The plan takes the collection window's width as the difference of the clock edges. The
       trim scans show the window that photons see 13 to 29 ps wider, because both flip-flops
       capture later than their clock edge less the photon-to-flip-flop delay, by 9 to 14 ps
       at the opening and 29 to 33 ps at the closing (tt, code 28, from a bisection of each
       capture point in a scratch run outside the benches). The production procedure therefore returns codes 2 to 4 above the
       window bench's, up to 30 at the slow corners.
     - minor
     - No change to the circuit. The procedure trims the window that photons see, which is
       what the spectrometer uses, and its widths at the corners stay inside the row. The
       window rows judge the clock-edge difference, so their worst mismatch sample (676 ps)
       would read about 29 ps wider as a scanned window, still under 720 ps. Slow dies with
       mismatch can reach code 31, the end of the range, under the procedure. Wider window
       sinks bought only one code there (``doc/failures/timing-trim-range.rst``).
     - ``trim_scan.scan_minus_clock_ps_code12`` and ``_code28`` and ``trim_scan.code`` at every
       corner, row trim_procedure. Since F10 the window rows judge the collection window and
       the window bench trims on it, and both benches return the same code at every corner
       (13 to 25). The scanned window is 12 to 20 ps wider than the clock edges.
   * - F8
     - The edge-jitter estimate from .noise put the opening edge at 10.4 ps rms at tt, over
       the 10 ps stretch row and twice the plan's 5 ps budget. The lead_delay ramp ran on one mirror
       of the 5 uA reference for 1.5 ns, and its shot noise set the crossing.
     - minor
     - The lead_delay mirror leg is three times the reference diode and its MIM 3.8 x 3.8 um,
       which keeps the ramp time and adds 19 uW (``doc/failures/timing-lead-jitter.rst``).
       The window lead now follows the MIM corner more, 1.87 to 2.59 ns against 2.19 to 2.48 ns.
     - ``model.edge_jitter_ps`` at every corner (stretch row edge_jitter): 4.8 to 5.6 ps.
       Rows lead and power: 1.87 to 2.59 ns and 64.9 uW.

Collection window, supplies and repairs
---------------------------------------

A review of the landed column, of its waveforms at three corners and of the plan beyond the
specification added the rows below. The B rows are the plan's own review of that part
(B1 to B5), with the test or run that now covers each. The P rows are the review of the
isolated slave, the skew budget and the timing ground, and the M rows the review of the sign-off
in which the skew missed. The P and M rows, and F9, take their figures from the same run of
``.ci/run`` on a clean clone of commit 164352d of 2026-12-21. Unless a row says otherwise, its
figures come from ``signoff run signoff/humgate.toml`` and ``signoff run
signoff/column_core.toml`` in ``.ci/run`` on a clean clone of commit ef5bca2 of 2026-12-20,
with column_core simulated from its extracted layout and the timing blocks from their
schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - F9
     - Skew was taken on the clock pins alone, by the window bench and by the core bench,
       while each pixel's photon-to-flip-flop delay differs under mismatch. In the window
       bench's own samples the clock-pin skew was 9.43 ps at worst, and the clock edges less
       each pixel's detector delay spread by 23.0 ps (ss 0 C, sample 8).
     - serious
     - Skew, width and lead are now taken on the collection window: the photon times at
       which each pixel's read changes, found with photons at both edges of every pixel
       (``humgate/edges.py``, ``Column.collection_window``). The photons of a first run
       spread across each edge place the pixels' common offset, and each pixel then
       bisects its own edge to 1 ps, all eight in parallel in one ngspice session. On the
       collection window the skew reached 30.9 ps in the first eight samples at ss 0 C,
       most of it in each flip-flop's own capture point, which the detector's slow edge
       (6 mV/ps at the master) turned from millivolts of mismatch into picoseconds.
       Faster clock phases inside the flip-flop did not help. A buffer of two inverters
       now gives both flip-flops a fast edge, which halved the flip-flops' share of the
       spread, from 6.8 and 7.3 ps to 3.0 and 4.1 ps sigma at ss 0 C, at about 100 ps of
       photon-to-flip-flop delay (``doc/failures/pixel-dff-capture-spread.rst``).
     - ``window.skew_ps`` (rows skew and skew_mismatch), ``core.skew_ps`` (row core_skew)
       and ``trim_scan.width_ps``. On commit ef5bca2 the collection window's skew over the
       slow samples was 10.7 to 42.3 ps, over 30 ps in 5 of 60 samples, against 9.0 ps
       between the clock pins. With the flip-flop of P1 and M1 and the sizes of M2 it is
       6.3 to 26.8 ps, against 9.4 ps between the clock pins, and 3.0 ps at worst with
       identical pixels, which is the measure's resolution. Met.
   * - F10
     - Width was taken as the difference of the clock edges. The window that photons see is
       20 to 30 ps wider, so the worst mismatch sample read near 705 ps rather than 676 ps.
     - serious
     - As F9. The window bench also trims on the collection window, as the production
       procedure does: the eight pixels' photons spread across each edge at code 28 place
       the window's excess over the clock edges, and the trim law is fitted through codes
       12 and 28. The slow corners then chose code 30 and the top of the range over
       mismatch, so the window line's sinks were made 10% wider
       (``doc/failures/timing-trim-range.rst``).
     - ``window.width_ps`` (rows window_width and window_width_mismatch), ``window.code``
       (rows trim_headroom and trim_headroom_mismatch, at most 29). Widths 593.2 to 650.8 ps at the corners and 590.2 to 680.1 ps over the
       slow samples. Codes 13 to 25 at the corners and 24 to 27 over the slow samples. The
       production procedure and the window bench choose the same code at every corner.
   * - W1
     - At arming all eight anodes discharge through their bias switches at once, about
       4.8 pC a gate, 12.9 to 22.4 mA at the vss pin in every gate. With 1 ohm and 1 nH in
       each lead at ff 0 C the core's ground jumped 0.40 V, vdd drooped 0.28 V and the dark
       gate's lead moved by 22 ps.
     - serious
     - lead_delay, window_delay and trim_bias return on vss_timing, a ground pin of their
       own, with their NMOS bodies, and 5.4 pF of MIM with 14 ohm in series decouples vdd
       to vss_timing. The bias driver stays on vss, and its output PMOS is 10 um instead
       of 24 um, which slows the bias edge and lowers the arming peak at ff 0 C from 22.3
       to 19.1 mA within row anode_armed (``doc/failures/timing-bias-slew.rst``,
       ``doc/failures/timing-supply-coupling.rst``).
     - The supply bench with 1 ohm, 1 nH and 1 pF at each of vdd, vss and vss_timing at
       every corner: ``supply.opening_shift_ps`` and ``supply.closing_shift_ps`` (stretch
       rows, at most 30 ps), ``supply.reads_correct`` (row bounce_reads, 24 of 24), and
       ``supply.dark_edge_shift_ps`` (stretch row dark_edge_shift, at most 10 ps). Opening shift 0.6 to 16.9 ps, closing shift 1.3 to 7.1 ps, every
       read correct, arming peak 11.0 to 18.9 mA at the vss pin, and vss_timing moves 58 to
       142 mV where vss moves 119 to 243 mV. The dark gate's edges move 2.0 to 14.3 ps, over
       the 10 ps aim at tt and ff 0 C (``doc/failures/timing-arming-ring.rst``). Open.
   * - W2
     - The detector-low margin was taken at 50% of the swing. At ss 85 C the detector output
       reached 10% only 0.21 ns before the opening clock, while the opening flip-flop's
       master resolves 0.34 ns before it.
     - serious
     - The margin is taken at 10% of vdd. The detector inverter's NMOS is an LVT device
       instead of a 0.6 um standard one, and the bias resistor 2 x 26 um to keep the lift
       (``doc/failures/pixel-detector-fall.rst``). For F9 the detector inverter now drives
       a buffer of two inverters, which drives det, its route and both flip-flops.
     - ``anode.det_low_margin_ns`` (row detector_low) and ``window.detector_low_ns`` in
       every slow sample (row detector_low_mismatch), at least 0.3 ns. 0.46 ns at worst (ss 85 C) at the corners and 0.34 ns over the
       slow samples.
   * - W3
     - After the trigger fell at ss 0 C the 1 um quench PMOS took a dark anode back to vex
       only 6.2 ns later, so the SPAD stayed above breakdown for 6 ns after the gate.
     - minor
     - The quench PMOS is 3 um (``doc/failures/pixel-requench.rst``). The anode bench holds
       the trigger high for the least allowed 8 ns and prints each pixel's re-quench time,
       and the datasheet states the least trigger-low time.
     - ``anode.requench_ns`` and ``anode.trigger_low_min_ns`` at every corner, 0.89 to 1.92 ns.
       That is the re-quench alone; the least trigger-low time is 10 ns (M8).
   * - W4
     - The waveform bench placed its mid-window photon from the clock edges of the trim run
       at 27 C and 1.8 V, so at ss 0 C it landed about 40 ps into the window.
     - minor
     - The photon is placed from the clock edges and detector delay found at the corner
       itself.
     - ``bench/waveforms/gate.py``, ``gate.photon_ns`` against ``gate.opening_ns`` and
       ``gate.closing_ns``.
   * - W5
     - The photon-to-flip-flop delay walks with the SPAD's excess bias, about 35 ps per
       100 mV near the operating point, so a spread of breakdown voltage across the eight
       SPADs becomes skew of the collection window.
     - minor
     - The walk is printed at every corner, and the datasheet gives the skew that a stated
       breakdown spread adds. The anode approaches the lift with a time constant of about
       0.1 ns and the detector threshold sits at 64% of the lift, so the walk follows the
       lift margin. Aim of 15 ps per 100 mV (stretch) not met (``doc/failures/pixel-walk.rst``).
     - ``photon.walk_ps_per_100mv`` at every corner (stretch row walk). 18.2 to 46.1 ps per 100 mV, worst at ss 0 C. Open.
   * - T1
     - The trim procedure refused a clean scan whose plateau stood 0.049 hits per shot above
       a 0.002 baseline at 2,000 shots a point, about ten counting sigmas, because its
       contrast floor was an absolute 0.05.
     - minor
     - Counting statistics decide: the plateau must stand five counting sigmas of one
       point above the baseline (``doc/failures/trim-contrast.rst``).
     - ``tests/test_trim_procedure.py``: the low-contrast scan is measured as 598.85 ±
       4.92 ps, and a 3.8 sigma contrast is refused.
   * - T2
     - Each 50% point was interpolated between the two points around it, so counting noise
       entered each edge whole. A true 600 ps window scanned with 2,000 shots a point
       measured 606.1 ps.
     - minor
     - Each edge is fitted over its whole transition, weighted by counting statistics, and
       the procedure prints the standard error of each edge and of the width
       (``doc/failures/trim-edge-interpolation.rst``).
     - ``tests/test_trim_procedure.py``: binomial scans from fixed seeds, unequal edges in
       both orders, 300 scans a case against the stated error.
   * - C6
     - ``make crossed`` on commit d4fc42d met 12 of 12 rows at the sixteen crossings, the
       narrowest the detector-low margin, 0.314 ns at fs 85 C 1.62 V, taken at 50%. The
       README and ``doc/crossed_corners.rst`` spoke of eighteen crossings.
     - minor
     - The crossed detector_low row reads the anode bench, which now takes the margin at
       10%. The texts say sixteen.
     - Row detector_low of ``bench/crossed/crossed.toml`` at the sixteen crossings
       (``doc/crossed_corners.rst``). With the detector buffer of F9 it
       misses at two crossings, 0.24 ns at ss 85 C 1.62 V with low passives and 0.25 ns at
       fs 85 C 1.62 V, against 0.35 ns at worst before the buffer. Open.
   * - B1
     - A dark gate of a 32-pixel column takes 5.9 times as long as one of eight, and the
       short benches at 32 pixels with their samples would take CI past an hour.
     - serious
     - The 32-pixel column is judged in CI by its drawn core and its main function at
       typical only, with its other rows in a make target.
     - Not built yet (``signoff/pending``).
   * - B2
     - 32 sustained avalanches through the fixture's 10 ohm vex source leave the lift under
       the detector threshold at fs 0 C 1.98 V with low resistance.
     - serious
     - The vex source impedance is stated as 80 ohm divided by the pixel count.
     - Not built yet (``signoff/pending``).
   * - B3
     - A ground pin for the bias switches' sources rang to +0.57 V and -0.33 V with 1 ohm and
       1 nH, forward-biasing the switches' sources.
     - serious
     - The avalanche current and the arming discharge stay on vss, and the timing blocks
       move to vss_timing with their NMOS bodies.
     - The supply bench at every corner, as W1. Met: no pin for the switches' sources is drawn.
   * - B4
     - With the late clock of a background window, a read at 6 ns leaves only three
       resolution time constants.
     - minor
     - The read time moves to 7 ns with the background window.
     - Not built yet (``signoff/pending``).
   * - B5
     - One more inverter of taper for 16 pixels inverts the bias line.
     - minor
     - The bias driver's stages are widened or grown in pairs.
     - Not built yet (``signoff/pending``).
   * - P1
     - An inverter between master_b and the slave's input gate, with q left where it is,
       inverts q, so a photon in the window reads 10 and every read row scores zero.
     - serious
     - The slave's own inverter is fed from master rather than master_b, so it drives the
       slave with master_b's sense and q is unchanged. It keeps the slave's old state off
       the master loop, which moved the capture point by 13.7 ps (opening) and 12.1 ps
       (closing) with the last read at ss 0 C (``doc/failures/pixel-dff-capture-spread.rst``).
     - Rows photon_read, main_typical and main_corners, met at every corner (16, 32 and 32 reads). The capture
       memory is 0.56 and 0.57 ps at ss 0 C (rows capture_memory_open and
       capture_memory_close of ``bench/blocks/blocks.toml``, against the 1 ps budget).
   * - P2
     - At 4 ps of photon lead and 2 ps per tree leaf, the worst of 60 samples averages
       23.5 ps, and with 15 ps of systematic skew most runs exceed 30 ps.
     - serious
     - Systematic skew held under 5 ps. A one-at-a-time run of every device of the pixel at
       its own sigma (``bench/blocks/pixel_sensitivity.py``) sized the flip-flop's master
       input gate, master inverter and first clock inverter and moved the bias resistor to
       high-resistance poly. The opening flip-flop's share fell from 3.8 to 2.2 ps and the
       front end's from 4.3 to 4.1 ps sigma at ss 0 C. The front end stays over its 2.8 ps,
       mostly in the anode threshold's LVT pull-down (2.4 ps), which cannot grow without
       slowing the arming.
     - Rows skew, core_skew and skew_mismatch, met: 3.0 ps with identical pixels, 2.0 ps on the
       drawn core alone and 26.8 ps at worst over the 60 slow samples (ss 0 C sample 12).
   * - P3
     - The isolating inverter took clock-to-q from 246 to 288 ps against the 250 ps budget.
     - minor
     - Fed from master, the new inverter adds no stage to the path from the master to q.
     - Row dff_clk_to_q of the pixel_dff bench: 228 ps at ss 0 C (213 ps before), setup
       53 ps against 80 ps.
   * - P4
     - A deep n-well tied to vss_timing shorts vdd to vss_timing through the timing blocks'
       PMOS wells.
     - minor
     - The isolated p-well ties to vss_timing and the deep n-well with its ring to vdd.
     - Not built yet: the timing blocks are still schematics (``signoff/pending``).
   * - P5
     - Once drawn, the extraction shows ideal isolation and understates the deep n-well's
       junctions.
     - minor
     - The supply bench is to bracket the substrate path between vss and vss_timing with
       10 ohm and 1 kohm once the blocks are drawn.
     - Not built yet: the timing blocks are still schematics and the supply bench has no
       substrate path (``signoff/pending``).
   * - M1
     - The flip-flop remembers its last read. Fed from master_b, the slave's old state kicked
       the master loop as the slave gate opened, and moved the capture point by 13.7 ps
       (opening) and 12.1 ps (closing) at ss 0 C. The benches left each slave wherever the
       operating point put it, so in sample 7 of ss 0 C half of the opening flip-flops started
       high and half low.
     - serious
     - As P1. Every column bench, the core bench and the pixel capture bench preset each
       slave to a dark gate's read, and each dark gate that places the clock edges checks
       that it leaves the slaves there.
     - Rows capture_memory_open and capture_memory_close of the pixel capture bench (1 ps at
       every corner and in 30 samples at each slow corner): 0.24 to 0.61 ps (opening) and
       0.30 to 0.60 ps (closing) over the five corners without mismatch. In 30 samples at
       each slow corner, 0.93 ps at worst for the opening flip-flop, and for the closing one
       1.54 ps (ss 0 C sample 26) and 1.59 ps (ss 85 C sample 22), which miss their 1 ps and
       stay open.
   * - M2
     - The photon lead's own spread under mismatch (5.9 and 5.5 ps sigma at ss 0 C) leaves
       the skew row without margin over 60 samples, even with the memory gone.
     - serious
     - A one-at-a-time budget of every device (``make sensitivity``,
       ``doc/capture_budget.rst``) sized the flip-flop to 2.3 ps and moved the bias resistor
       to high-resistance poly. The front end stays at 4.2 ps, over its 2.8 ps.
     - Row skew_mismatch, met: 7.6 to 26.8 ps at ss 0 C and 6.3 to 21.4 ps at ss 85 C, with
       four samples over 22.5 ps. Rows photon_open_spread and photon_close_spread of
       the block bench miss their 4 ps at ss 0 C (5.1 and 4.8 ps) and meet it at ss 85 C
       (3.8 ps).
   * - M3
     - The edge search read each flip-flop 0.7 ns after its clock, while a photon within 1 to
       2 ps of the capture point leaves the master undecided for up to about 1 ns at ss 0 C,
       and the output then shows the slave's old state.
     - minor
     - Each probe checks that the master and the slave of every flip-flop it reads stand
       within 10% of a rail, and runs again to the read-out time, 5.5 ns after the trigger,
       where one does not.
     - ``Column.edge_reads``, with a unit test of the check (``tests/test_core.py``), in the
       window, trim_scan and core benches.
   * - M4
     - The edge search accepted a read that contradicts another of the same pixel. With a
       band of late reads 3 to 6 ps before a 10 ps edge, it returned the band's edge.
     - minor
     - The first probe is made at the estimates even where the shared pass has settled that
       side, and any read early at or after a late read of the same pixel stops the search.
     - ``tests/test_edges.py``: the banded stub and a read against the shared pass both
       raise.
   * - M5
     - CI took 3340 s against the 30 minute aim, most of it in the 65 window runs of 16 to 25
       whole-column transients.
     - minor
     - Not mended here. The isolated slave and the edge search's checks add work to each
       run.
     - ``.ci/run`` prints its wall time: 3757 s on 8 cores, 3157 s of it the spec check of
       humgate, where the 65 window runs took 1337 transients of 12.8 s. Open.
   * - M6
     - The supply bench assumes ideal isolation between vss and vss_timing, while the
       p-substrate joins them unless the timing blocks sit in a deep n-well.
     - minor
     - Not built yet. The bench is to bracket the substrate path at 10 ohm and 1 kohm.
     - ``signoff/pending`` (substrate_path).
   * - M7
     - Row model_agreement compared clock edges; the collection window is 17 to 28 ps wider.
     - serious
     - The model adds both edges' capture offsets.
     - ``model.width_error_ps``, every corner.
   * - M8
     - Documents gave a 2 ns trigger-low time, omitted the cathodes' 100 pF, and called clock shifts window shifts.
     - minor
     - Datasheet and README corrected.
     - Operating conditions.

Figures of the review rows
--------------------------

The run behind the P and M rows prints the figures below, which cover the rows named in
parentheses. Each is the worst over the eight pixels at the corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - tt 27 C 1.80 V
     - ss 0 C 1.62 V
     - ss 85 C 1.62 V
     - ff 0 C 1.98 V
     - ff 85 C 1.98 V
   * - Lift margin over the detector threshold, eight avalanches on one vex source (R1, F3), mV
     - photon
     - 303
     - 269
     - 330
     - 220
     - 297
   * - Detector output at 10% of vdd before the clock opening, worst pixel (R2, W2), ns
     - anode
     - 0.91
     - 0.70
     - 0.55
     - 1.04
     - 0.87
   * - Photon to flip-flop input, worst pixel (R3), ps
     - window
     - 340
     - 479
     - 429
     - 303
     - 284
   * - Trim code chosen on the collection window at 27 C and 1.8 V (R7, F10)
     - window
     - 17
     - 26
     - 26
     - 13
     - 13
   * - Trim code returned by the production procedure from scans (R8, S1, F7)
     - trim_scan
     - 18
     - 25
     - 25
     - 13
     - 13
   * - Collection window less the clock-edge difference at the corner (F7, F10), ps
     - window
     - 21
     - 28
     - 25
     - 19
     - 17
   * - Clock edge to output pin at 50%, worst (F1), ps
     - gate_cycle
     - 451
     - 734
     - 691
     - 319
     - 328
   * - Clock edge to output pin at 10% or 90%, worst (F1), ps
     - gate_cycle
     - 531
     - 811
     - 780
     - 403
     - 410
   * - Opening shift, every pixel firing as it arms, package leads (F2), ps
     - supply
     - 6.5
     - 0.7
     - 0.8
     - 21.9
     - 7.0
   * - Closing shift, every pixel firing at the opening, package leads (W1), ps
     - supply
     - 5.3
     - 2.5
     - 3.4
     - 7.8
     - 7.7
   * - Dark gate's edges, package leads against near-ideal (W1), ps
     - supply
     - 13.3
     - 9.2
     - 6.1
     - 16.6
     - 4.9
   * - Reads correct through the package bounce, of 24 (W1)
     - supply
     - 24
     - 24
     - 24
     - 24
     - 24
   * - Arming charge of the eight anodes per gate (W1), pC
     - supply
     - 5.97
     - 5.40
     - 5.43
     - 6.35
     - 6.51
   * - Largest excursion of vss, package leads (W1, B3), mV
     - supply
     - 158
     - 118
     - 115
     - 232
     - 218
   * - Largest excursion of vss_timing, package leads (W1, B3), mV
     - supply
     - 91
     - 59
     - 58
     - 141
     - 130
   * - Charge per detection (F3), pC
     - supply
     - 2.60
     - 2.73
     - 2.39
     - 2.40
     - 2.19
   * - Peak avalanche current, all eight pixels (F3), mA
     - supply
     - 8.49
     - 7.65
     - 7.25
     - 8.53
     - 8.17
   * - Slowest clock edge to pin of the photons stepped onto the closing capture point (F4), ps
     - photon
     - 768
     - 1498
     - 836
     - 516
     - 456
   * - Resolution time constant fitted over photons 0.3 to 10 ps before capture (F4), ps
     - photon
     - 45
     - 126
     - 23
     - 58
     - 24
   * - Edge jitter estimate, opening edge (F8), ps rms
     - model
     - 5.3
     - 5.4
     - 4.8
     - 5.5
     - 4.8
   * - Walk of the collection window per 100 mV of vex (W5), ps
     - photon
     - 24.5
     - 48.3
     - 32.7
     - 27.4
     - 19.5
   * - Re-quench, trigger fall to every anode within 10% of vex (W3), ns
     - anode
     - 1.31
     - 1.95
     - 1.77
     - 0.90
     - 0.91

The trim code of the production procedure differs from the window bench's by one at tt and
at both slow corners, where both predicted widths lie within a few picoseconds of half a
code step from 600 ps. The opening shift at ff 0 C grew from 16.9 to 21.9 ps and the dark
gate's edges from 12.6 to 16.6 ps against ef5bca2. Which of the pixel's changes moved them
was not run down.
