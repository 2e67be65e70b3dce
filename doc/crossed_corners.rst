Crossed corners
===============

The locked corners take process, supply and temperature to their extremes together: slow
NMOS and PMOS at 1.62 V with high resistance and capacitance, and fast at 1.98 V with low.
The specification's ranges also allow their crossings, and ``bench/crossed/crossed.toml``
holds sixteen of them: fast process at 85 C and 1.62 V, slow process at 0 C and 1.98 V,
each process extreme with the opposite passives, sf and fs at both supply ends and both
temperatures, and the two crossings where the first cut was weakest (sf at 0 C and 1.98 V
with high passives, fs at 0 C and 1.98 V with low). Every crossing sets vex to 1.4 V. The
configuration is not part of CI. You run it with ``make crossed``, which takes about 45
minutes on 8 cores.

It runs the column benches (anode, photon, window) on the drawn core, extracted, and the
block testbenches of the pixel, the flip-flop and the timing blocks on their schematics, and
holds them to the specification's rows and to the design review's margins:

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Bound
   * - anode_armed
     - ``anode.armed_ns``
     - at most 1.2 ns
   * - detector_low
     - ``anode.det_low_margin_ns``
     - at least 0.3 ns
   * - photon_read
     - ``photon.pixels_01``
     - at least 16
   * - lift_margin
     - ``photon.lift_margin_mv``, eight avalanches on one vex source
     - at least 100 mV
   * - window_width
     - ``window.width_ps``
     - 480 to 720 ps
   * - lead, lead_mismatch
     - ``window.lead_ns``, and over ten mismatch samples at sf 0 C 1.98 V
     - 1.5 to 3.3 ns
   * - pixel_reads
     - ``pixel_gate.reads_correct``
     - at least 4
   * - dff_setup
     - ``pixel_dff.setup_ps``
     - at most 80 ps
   * - trimmed_width, trimmed_code
     - ``timing_trim.width_trimmed_ps`` and ``timing_trim.code_chosen``
     - 480 to 720 ps, codes 10 to 31
   * - leg_headroom
     - ``timing_block.leg_vds_min_v``
     - at least 0.15 V

Every row held at every crossing in ``make crossed`` of 2026-12-20, which ended in
SIGNOFF PASS. The column figures of that run are below. The window lead in parentheses is the range
over the ten mismatch samples.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lead, ns
     - Width, ps
     - Code
     - Armed, ns
     - Detector low, ns
     - Lift margin, mV
     - Photon to flip-flop, ps
     - Reads
   * - ff_085C_1v62
     - 2.09
     - 583
     - 19
     - 0.84
     - 0.80
     - 376
     - 216
     - 16 of 16
   * - ss_000C_1v98
     - 2.41
     - 609
     - 22
     - 0.82
     - 1.25
     - 168
     - 344
     - 16 of 16
   * - ss_000C_1v62_rclow
     - 2.20
     - 609
     - 19
     - 0.82
     - 0.65
     - 181
     - 407
     - 16 of 16
   * - ss_085C_1v62_rclow
     - 2.22
     - 633
     - 19
     - 0.88
     - 0.63
     - 259
     - 320
     - 16 of 16
   * - ff_000C_1v98_rchigh
     - 2.41
     - 630
     - 21
     - 0.84
     - 1.35
     - 316
     - 211
     - 16 of 16
   * - ff_085C_1v98_rchigh
     - 2.41
     - 629
     - 21
     - 0.92
     - 1.22
     - 415
     - 195
     - 16 of 16
   * - fs_000C_1v62
     - 2.07
     - 588
     - 19
     - 0.83
     - 0.68
     - 182
     - 346
     - 16 of 16
   * - fs_000C_1v98
     - 2.21
     - 608
     - 19
     - 0.79
     - 1.19
     - 154
     - 327
     - 16 of 16
   * - fs_085C_1v62
     - 2.07
     - 624
     - 19
     - 0.90
     - 0.58
     - 274
     - 286
     - 16 of 16
   * - fs_085C_1v98
     - 2.24
     - 622
     - 19
     - 0.87
     - 1.05
     - 252
     - 274
     - 16 of 16
   * - sf_000C_1v62
     - 2.41
     - 583
     - 22
     - 0.82
     - 0.85
     - 304
     - 273
     - 16 of 16
   * - sf_000C_1v98
     - 2.56 (2.49 to 2.61)
     - 623
     - 22
     - 0.78
     - 1.44
     - 257
     - 247
     - 16 of 16
   * - sf_085C_1v62
     - 2.34
     - 583
     - 22
     - 0.88
     - 0.82
     - 378
     - 240
     - 16 of 16
   * - sf_085C_1v98
     - 2.50
     - 613
     - 22
     - 0.86
     - 1.31
     - 343
     - 223
     - 16 of 16
   * - sf_000C_1v98_rchigh
     - 2.70 (2.63 to 2.75)
     - 626
     - 25
     - 0.87
     - 1.50
     - 302
     - 235
     - 16 of 16
   * - fs_000C_1v98_rclow
     - 2.09
     - 615
     - 16
     - 0.73
     - 1.19
     - 110
     - 369
     - 16 of 16

The lowest figures are a lift margin of 110 mV at fs 0 C 1.98 V with low passives, a lead of
2.07 ns at fs 0 C 1.62 V and 2.75 ns in a mismatch sample at sf 0 C 1.98 V with high
passives, and a detector margin of 0.58 ns at fs 85 C 1.62 V. The block testbenches gave a
flip-flop setup of 32 ps at worst, trimmed widths of 580 to 628 ps with codes 15 to 24, and
0.36 V of headroom on the reference legs.

A first pass on the first cut of the column found the window lead above 3.3 ns in mismatch samples
at sf 0 C 1.98 V with high passives, and lift margins of 69 and 111 mV at fs 0 C 1.98 V.
The design review lists these as C1 to C5 with their repairs. The photon-to-flip-flop delay
exceeds the plan's 350 ps at two crossings, 407 ps at worst at ss 0 C 1.62 V with low
passives, while every read there is correct. It is not a row.

The table predates the widening of the window lead's mirror leg against its jitter
(``doc/failures/timing-lead-jitter.rst``), and ``make crossed`` has not been run again
since. Single runs of ``signoff sim bench/crossed/crossed.toml`` after the change give a
window lead of 2.79 ns at sf 0 C 1.98 V with high passives and 1.80 ns at fs 0 C 1.98 V
with low passives, and a detector margin of 0.52 ns at ss 0 C 1.62 V with low passives.

Detector low at 10% of the swing
--------------------------------

The anode bench now takes the detector-low margin where the detector output has fallen to
10% of vdd. The anode bench was run at all sixteen crossings with ``signoff sim
bench/crossed/crossed.toml anode --samples 0`` on 2026-12-20, on commit ef5bca2, with the
core from its extracted layout and the detector buffer of the design review's F9. Row
anode_armed held at every crossing. Row detector_low missed at two crossings, fs 85 C
1.62 V and ss 85 C 1.62 V with low passives, because the buffer's extra stages and the
smaller detector inverter let det reach 10% of vdd later. Before the buffer the same run
gave 0.35 ns at worst (fs 85 C 1.62 V). The other benches of the configuration were not
run again.

.. list-table::
   :header-rows: 1

   * - Corner
     - Armed, ns
     - Detector low at 10%, ns
     - Re-quench, ns
   * - ff_085C_1v62
     - 0.90
     - 0.51
     - 1.41
   * - ss_000C_1v98
     - 0.88
     - 1.13
     - 1.07
   * - ss_000C_1v62_rclow
     - 0.91
     - 0.34
     - 1.92
   * - ss_085C_1v62_rclow
     - 0.96
     - 0.24
     - 1.74
   * - ff_000C_1v98_rchigh
     - 0.89
     - 1.31
     - 0.89
   * - ff_085C_1v98_rchigh
     - 0.97
     - 1.05
     - 0.89
   * - fs_000C_1v62
     - 0.90
     - 0.47
     - 1.47
   * - fs_000C_1v98
     - 0.84
     - 0.97
     - 0.88
   * - fs_085C_1v62
     - 0.96
     - 0.25
     - 1.41
   * - fs_085C_1v98
     - 0.92
     - 0.72
     - 0.88
   * - sf_000C_1v62
     - 0.90
     - 0.72
     - 1.91
   * - sf_000C_1v98
     - 0.84
     - 1.33
     - 1.06
   * - sf_085C_1v62
     - 0.95
     - 0.62
     - 1.70
   * - sf_085C_1v98
     - 0.91
     - 1.12
     - 1.03
   * - sf_000C_1v98_rchigh
     - 0.93
     - 1.53
     - 1.06
   * - fs_000C_1v98_rclow
     - 0.78
     - 0.85
     - 0.88

The narrowest margins are 0.24 ns at ss 85 C 1.62 V with low passives and 0.25 ns at fs
85 C 1.62 V, against the 0.3 ns of row detector_low, where fs 85 C 1.62 V read 0.31 ns at
50% and -0.03 ns at 10% before the detector path was strengthened. They were open in
``signoff/pending`` until the buffer was widened (below).

The buffer widened
------------------

The flip-flop that forgets its last read (``doc/failures/pixel-dff-capture-spread.rst``)
loads det through two wider input gates, and the buffer's arming edge was widened for it:
xdrivern from 1.0 to 1.6 um and xbufferp from 1.0 to 2.6 um. The anode bench was run at all
sixteen crossings with ``signoff sim bench/crossed/crossed.toml anode`` on 2026-12-21, on
commit 2910662, with the core from its extracted layout. Rows anode_armed and detector_low
hold at every crossing. The other benches of the configuration were not run again.

.. list-table::
   :header-rows: 1

   * - Corner
     - Armed, ns
     - Detector low at 10%, ns
     - Re-quench, ns
   * - ff_085C_1v62
     - 0.90
     - 0.56
     - 1.43
   * - ss_000C_1v98
     - 0.89
     - 1.17
     - 1.09
   * - ss_000C_1v62_rclow
     - 0.91
     - 0.41
     - 1.95
   * - ss_085C_1v62_rclow
     - 0.94
     - 0.32
     - 1.77
   * - ff_000C_1v98_rchigh
     - 0.91
     - 1.33
     - 0.91
   * - ff_085C_1v98_rchigh
     - 0.96
     - 1.10
     - 0.91
   * - sf_000C_1v62
     - 0.92
     - 0.76
     - 1.94
   * - sf_085C_1v62
     - 0.95
     - 0.68
     - 1.73
   * - sf_000C_1v98
     - 0.86
     - 1.36
     - 1.08
   * - sf_085C_1v98
     - 0.91
     - 1.16
     - 1.04
   * - fs_000C_1v62
     - 0.91
     - 0.51
     - 1.50
   * - fs_085C_1v62
     - 0.96
     - 0.31
     - 1.43
   * - fs_000C_1v98
     - 0.86
     - 1.01
     - 0.89
   * - fs_085C_1v98
     - 0.92
     - 0.77
     - 0.89
   * - sf_000C_1v98_rchigh
     - 0.94
     - 1.56
     - 1.08
   * - fs_000C_1v98_rclow
     - 0.78
     - 0.89
     - 0.89

The narrowest margins are now 0.31 ns at fs 85 C 1.62 V, where the slow PMOS of
the buffer raises det_b last, and 0.32 ns at ss 85 C 1.62 V with low passives.
