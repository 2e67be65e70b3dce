Window position against supply bounce
=====================================

With 1 ohm and 1 nH in each supply lead and all eight pixels firing 1.15 ns after the
trigger, the opening clock of the whole column moves by 69 ps at tt_027C_1v80. The
avalanche current, 8.6 mA at its peak, returns through the ground lead, so the chip's
ground rises by about 9 mV for as long as the avalanches last, with inductive spikes of
up to 0.38 V at their start.

These changes were tried, each on the supply testbench at tt_027C_1v80:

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

The ramp's leg current drops by 2.5% to 5% while the ground is up, although the gate-source
voltage of the mirror holds to 0.2 mV, and the ramp is read about 12 mV later. The
mechanism was not isolated. The shift comes through the ground pin that the core and the
timing blocks share, so separate straps on the chip do not remove it. A ground pin of
the timing blocks' own would, and it changes the port list of the column.
