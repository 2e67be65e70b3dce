Window edges after the arming discharge
=======================================

At every gate the eight anodes discharge through their bias switches at once. The vss pin
carries 10 to 19 mA at the peak of that discharge with near-ideal leads, and with 1 ohm,
1 nH and 1 pF at each pin the chip's vss jumps by 120 to 250 mV and rings at a few GHz for
several nanoseconds. The window lead is read while that ring is still decaying, so even a dark gate's window
edges move against a gate with near-ideal leads. The supply testbench prints this as
``dark_edge_shift_ps``, which should stay under 10 ps. Most of it comes from lead_delay.
With the 24 um bias driver and no decoupling at ff_000C_1v98, win_open moved by 19 ps and
the opening clock at the pixel by 14 ps.

Each of these was run on the supply testbench at the five corners, with the timing blocks
on vss_timing and the bias driver's output PMOS at 10 um. The figures are the worst over
the corners.

.. list-table::
   :header-rows: 1

   * - Timing ground network
     - Dark edge shift, ps
     - Opening shift, ps
     - Closing shift, ps
     - vss_timing excursion, mV
   * - No decoupling
     - 24.2 (ff 0 C)
     - 6.1
     - 8.4
     - 41
   * - 5.4 pF MIM between vdd and vss_timing
     - 20.1 (ff 85 C)
     - 27.2
     - 5.9
     - 158
   * - 10.8 pF MIM between vdd and vss_timing
     - 32.2 (ff 85 C)
     - 14.6
     - 2.3
     - 152
   * - 5.4 pF MIM behind a 20 ohm poly filter from vdd, the timing blocks on the
       filtered rail
     - 17.3 (ff 85 C)
     - 12.5
     - 5.0
     - 138
   * - Trigger buffered by two inverters on the timing ground, no decoupling
     - 16.7 (ff 85 C)
     - 6.8
     - 8.1
     - 44
   * - Trigger buffered, 5.4 pF MIM
     - 18.0 (tt)
     - 22.1
     - 5.6
     - 155
   * - 5.4 pF MIM with 14 ohm of poly in series (kept)
     - 18.3 (ff 85 C)
     - 11.8
     - 5.8
     - 145
   * - As kept, with 5.4 pF and 11 ohm between vdd and the core's ground as well
     - 23.6 (ff 85 C)
     - 17.7
     - 4.0
     - 144

The figures move by 10 ps or more between neighbouring networks, which shows that the
edges land on a different phase of the ring each time rather than on a settled error. No
network of the timing ground brought the dark edge shift under 10 ps at both ff corners.
The damped MIM is kept because it gives the lowest worst case of the opening shift among
the decoupled networks and holds the timing supply while the drivers switch.

The ring is excited by the arming discharge itself. A slower bias edge lowers the
discharge's peak only at the cost of the arming time at ss 85 C (see timing-bias-slew.rst).
A lead that does not integrate the supply ring over its ramp would need a change inside
lead_delay.
