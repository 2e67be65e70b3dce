Quench release against the bias edge
====================================

The first sizing of the bias driver released the quench too close to the bias edge. Its bias chain (NAND stack of 1.2 um, then inverters of 0.84/3, 4/4 and 6/24 um) put the far pixel's bias at 50% only 0.154 ns after the trigger, and its quench buffer (1/1 um into 3/8 um) brought quench_b at the far pixel through half supply at 0.113 ns. At tt_027C_1v80 the bias at pixel 0 reached 10% of vdd just 14 ps after that, and quench_b only reached 90% of vdd 39 ps after the bias had passed 10%.

The bias path has four stages against the two of the quench buffer, but its stages were sized faster than the 0.30 ns bias target needs, and the first quench stage was too weak for the wide second stage.

The first stages of the bias chain were weakened (NAND stack 0.84 um, first pull-up 1.5 um, second pull-down 2.5 um) and the quench buffer was strengthened (2/1.68 um into 4/12 um). With these sizes the order margin is at least 59 ps at the 50% point and 29 ps at the 90% point of quench_b at every corner, and the bias still reaches 50% at the far pixel within 0.28 ns.

The column_gate testbench showed both results, first at tt_027C_1v80 and then at all five corners.
