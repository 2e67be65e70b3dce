Core bench window edges before the detector is low
==================================================

The core testbench first kept the edge timing of the clock-skew deck that it replaced, with
the bias source edge at 0.6 ns and the opening source edge at 2.0 ns. The opening clock then
reached the pixels 1.6 ns after the bias, where the column places it 2.1 ns to 2.6 ns after
the bias. At ss_000C_1v62 and ss_085C_1v62 every detector output was still high at the
opening clock (det fell to 10% of vdd only at 2.98 ns, 0.54 ns after the opening clock), so
the photon placed 100 ps before the opening gave no detector edge and the bench stopped
with an error. At tt_027C_1v80 the opening edge of the collection window sat 27 ps later
than the clock less the detector delay, because the sense node was still rising when the
photon arrived.

The drivers, source resistances and edge rates are unchanged. The quench and bias source
edges now come 0.2 ns earlier, and the window source edges 1.0 ns later, so the opening
source edge is 2.6 ns after the bias source edge. The detector is now low 0.56 ns before
the opening clock at ss_000C_1v62 and 1.16 ns at tt_027C_1v80, and at both corners the
opening edge of the collection window lies within 1 ps of the clock less the detector delay.
At the other three corners it lies 7 ps to 13 ps later, with the detector low at least
0.55 ns before the opening clock. The runs were made with
`signoff sim signoff/column_core.toml core` at each corner.
