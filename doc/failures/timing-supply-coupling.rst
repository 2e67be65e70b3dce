Window position against supply bounce
=====================================

With 1 ohm and 1 nH in each supply lead and all eight pixels firing 1.15 ns after the
trigger, the opening clock of the whole column moved by 69 ps at tt_027C_1v80. The
avalanche current, 8.6 mA at its peak, returned through the ground lead that the core and
the timing blocks shared, so the timing blocks' ground rose by about 9 mV for as long as
the avalanches lasted, with inductive spikes of up to 0.38 V at their start.

These changes were tried first, each on the supply testbench at tt_027C_1v80, with the
timing blocks still on the shared pin:

.. list-table::
   :header-rows: 1

   * - Change
     - Opening shift, ps
   * - Ramp MIM returned to vdd instead of vss, core and timing blocks on separate
       ground straps to the pin (kept)
     - 69
   * - MIM of 2.8 x 2.8 um with a leg of twice the current
     - 61
   * - MIM of 4 x 4 um with a leg of three times the current
     - 55
   * - Lead leads with 1 ohm and no inductance
     - 45
   * - Lead leads with 1 nH and no resistance
     - 25
   * - Steering gate held 1.2 V above the timing ground by an ideal source, as a test
       only, with 1 ohm leads
     - 48

The ramp's leg current dropped by 2.5% to 5% while the ground was up, and the ramp was read
about 12 mV later. With the straps alone the shift stayed at 33 to 58 ps over the five
corners.

lead_delay, window_delay and trim_bias now return on a pin of their own, vss_timing, with
their NMOS bodies, and the avalanche current and the arming discharge stay on vss with the
core and the bias driver. The supply testbench (bench/supply.py) puts 1 ohm, 1 nH and 1 pF
of pad capacitance on each of vdd, vss and vss_timing, fires every pixel as its anode arms,
and then every pixel 50 ps inside the collection window. In the first runs of that bench
the opening shift was 3.0 to 11.8 ps and the closing shift 2.5 to 5.8 ps over the five
corners. In ``.ci/run`` on commit 164352d of 2026-12-21 they are 0.7 to 21.9 ps (ff 0 C)
and 2.5 to 7.8 ps, against the aim of 30 ps, and every read is correct.

The first version of the testbench placed the photons of the closing-shift gate 30 ps
inside the window. At ss_085C_1v62 they read 11 in every pixel, also with near-ideal leads,
because the opening flip-flop captures between 10 and 30 ps after the window edge that the
detector delay predicts there. The photons now go 50 ps inside.
