Bias edge against the arming current
====================================

The bias driver's output PMOS was 24 um wide, and the bias line rose from 10% to 50% of
the supply in 24 ps at ff_000C_1v98. The arming discharge of the eight anodes then peaked
at 22.3 mA in the vss pin with near-ideal leads.

The output PMOS was narrowed to slow the edge. Each width was run on the anode testbench
at ss_085C_1v62, where the anodes arm last, on the column_gate block testbench for the
bias edge, and on the supply testbench at ff_000C_1v98 for the peak current with
near-ideal leads:

.. list-table::
   :header-rows: 1

   * - Output PMOS, um
     - Anode armed at ss 85 C, ns
     - Bias at 50% at ss 85 C, ns
     - vss peak at ff 0 C, mA
   * - 24
     - 1.022
     - 0.258
     - 22.3
   * - 12
     - 1.058
     - 0.263
     - 19.9
   * - 10 (kept)
     - 1.078
     - 0.269
     - 19.1
   * - 8
     - 1.108
     - 0.281
     - 18.2

At 8 um the anodes arm after the 1.1 ns that the timing table allows at every corner. The
anode's last 10% depends on the top of the bias swing, where a narrow PMOS is slowest, so
the arming time at ss grows about three times as fast as the 50% point. The peak at ff
falls by only 14% at 10 um. A driver slower at ff than at ss would need a pull-up that
does not track the process, which no stage of this driver has.
