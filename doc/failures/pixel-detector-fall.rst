Slow detector fall
==================

The anode bench took the detector-low margin at 50% of the det swing. At
ss_085C_1v62 det crossed 50% 0.59 ns before the opening clock but reached 10% of
vdd only 0.21 ns before it, while the opening flip-flop's master resolves about
0.34 ns before its clock. At the crossing fs_085C_1v62 det reached 10% 0.03 ns
after the opening.

After arming, sense rises through the 0.42 um pull-up PMOS and 16 kohm into about
23 fF, and at fs 85 C the PMOS is slow and still in its linear region, so the last
third of the rise takes more than 0.5 ns. The det inverter had a 0.6 um standard
NMOS against a 2.5 um PMOS, so its threshold sat near 1.1 V and det reached 10% only
when sense passed 1.38 V.

The det NMOS is now an LVT device of 1.2 um, which pulls det to 10% while sense is
near 1.0 V. The lower inverter threshold needs a little more anode overdrive before
det rises, which cost about 6 mV of lift margin at fs_000C_1v98 with low passives.
The bias resistor grew from 2 x 25 um to 2 x 26 um to win that back, at about 0.03 ns
of arming time at ss_085C_1v62. The anode bench now takes the margin at 10% of vdd.

.. list-table::
   :header-rows: 1

   * - Corner
     - Margin at 10%, before
     - Margin at 10%, after
   * - ss_000C_1v62
     - 0.44 ns
     - 0.82 ns
   * - ss_085C_1v62
     - 0.21 ns
     - 0.63 ns
   * - fs_085C_1v62
     - -0.03 ns
     - 0.39 ns

The detector buffer added for the collection window's skew (``pixel-dff-capture-spread.rst``)
put two more stages and a smaller detector inverter in this path. At the locked corners the
margin is 0.46 ns at worst (ss_085C_1v62) and 0.34 ns over the slow mismatch samples, but at
the crossings ss 85 C 1.62 V with low passives and fs 85 C 1.62 V it fell to 0.24 and
0.25 ns (``doc/crossed_corners.rst``). A wider detector NMOS is the first thing to try there.
