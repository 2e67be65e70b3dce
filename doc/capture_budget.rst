Capture budget of the pixel
===========================

The collection window's skew across the eight pixels is the spread of each pixel's photon
lead: the detector path from the photon to det, and each flip-flop's capture point behind
it, on top of the clock tree's leaves. This budget gives every device's share of that
spread at ss_000C_1v62, where it is largest. Run it with::

    make sensitivity

which runs ``signoff sim bench/blocks/blocks.toml pixel_sensitivity --corner ss_000C_1v62
--samples 0``. The bench (``bench/blocks/pixel_sensitivity.py``) uses the circuit of the
pixel capture bench, with every slave starting from a dark gate's read. It moves one device
at a time by its own mismatch sigma (a MOSFET's threshold by the kit's coefficient over the
square root of its gate area, a poly resistor's body and head by theirs) and bisects both
capture points to under 0.1 ps. The clock path is the bench's copy of the tree's branch,
limb and leaf, which the pixels of the column share in pairs and fours, so its share
overstates the leaves' own.

Each entry is the move of the photon time at the capture point for one sigma, in ps, for the
opening and the closing flip-flop. Before is the pixel with the isolated slave at its first
sizes, after is the pixel as drawn now. The sum of squares of the before run, 5.9 and
5.5 ps, agreed with the 30-sample run of the pixel capture bench, 5.5 and 5.1 ps.

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - Before: size (um), opening / closing
     - After: size (um), opening / closing
   * - xsensen
     - anode threshold, LVT pull-down
     - 20/0.15: 2.38 / 2.38
     - 20/0.15: 2.38 / 2.48
   * - xdetp
     - detector inverter, photon edge
     - 1.5/0.15: 1.84 / 1.83
     - 1.5/0.15: 2.30 / 2.20
   * - xdriverp
     - detector buffer, rising det
     - 3.5/0.15: 1.84 / 1.36
     - 3.5/0.15: 2.11 / 1.65
   * - xbiasres
     - bias resistor
     - generic poly 2 x 26: 2.21 / 2.12
     - high-resistance poly 2.85 x 4.41: 1.15 / 1.13 (head 0.90, body 0.71)
   * - xbuffern
     - detector buffer, falling det_b
     - 1.5/0.15: 0.70 / 0.88
     - 1.5/0.15: 0.79 / 0.89
   * - xsensep
     - sense pull-up
     - 0.42/0.15: 0.51 / 0.23
     - 0.42/0.15: 0.51 / 0.23
   * - xm1n
     - master forward inverter, LVT
     - 0.84/0.15: 2.20 / 1.82
     - 1.68/0.15: 1.26 / 0.98
   * - xmin_p
     - master input gate, PMOS
     - 0.84/0.15: 1.93 / 1.64
     - 1.68/0.15: 1.18 / 0.99
   * - xclk1n
     - first clock inverter, LVT
     - 0.64/0.15: 1.93 / 1.83
     - 0.96/0.15: 1.18 / 1.27
   * - xmin_n
     - master input gate, LVT NMOS
     - 0.84/0.15: 0.98 / 0.88
     - 1.26/0.15: 0.51 / 0.33
   * - xclk2p
     - second clock inverter
     - 1.26/0.15: 0.89 / 0.88
     - 1.26/0.15: 0.60 / 0.70
   * - xbranch_p, xlimb_n, xleaf_p
     - clock path of the bench
     - 1.07, 0.80, 0.79 / 1.07, 0.80, 0.88
     - 1.07, 0.80, 0.79 / 1.08, 0.80, 0.89
   * - front end, sum of squares
     -
     - 4.25 / 4.02
     - 4.20 / 3.98
   * - flip-flop, sum of squares
     -
     - 3.80 / 3.34
     - 2.28 / 2.07
   * - clock path, sum of squares
     -
     - 1.55 / 1.60
     - 1.55 / 1.61
   * - all, sum of squares
     -
     - 5.91 / 5.47
     - 5.03 / 4.77

Every other device moves either capture point by under 0.35 ps. The flip-flop meets its
2.8 ps. The front end does not: the bias resistor's term halved, but the detector inverter
and the buffer's PMOS grew with the loads that the wider flip-flop inputs and the buffer's
wider arming PMOS put on det and det_early, and the anode threshold's LVT pull-down stays at
2.4 ps. That device can grow only with more anode capacitance, which slows the arming, and
the detector inverter only with more sense capacitance, which slows the detector-low margin.
The photon lead's budget of 4 ps (front end and flip-flop) therefore stands at 4.8 ps
(opening) and 4.5 ps (closing), and the 30 samples of the pixel capture bench at
ss_000C_1v62, whose clock path adds about 1.6 ps, give 5.1 and 4.8 ps. At ss_085C_1v62
they give 3.8 ps for both flip-flops. A change of the bias scheme that raises the lift over the
detector threshold would steepen the anode at the crossing and shrink the front end's
terms in proportion; it changes the arming and the lift margin, and needs its own review
before it is built.
