Flip-flop capture spread under mismatch
=======================================

The skew_mismatch row failed at ss_000C_1v62 (up to 30.9 ps across the eight
pixels), and most of the spread was in each flip-flop's own capture point
rather than in the detector path. The pixel_capture bench in
bench/blocks/pixel_capture.sp measures it on one pixel. It runs the pixel
with a SPAD model, bias and quench driven as in the column, both clocks
through copies of the tree's branch, limb and leaf stages (the limb also
drives a neighbouring leaf and flip-flop), and lumped wiring capacitors taken
from the extraction of the drawn core. For each flip-flop the photon time is
bisected to under 0.1 ps, and the capture offset is the clock pin's 50%
crossing less the detector's 50% crossing for the last photon that was taken.

The runs below used `signoff sim bench/blocks/blocks.toml pixel_capture
--corner ss_000C_1v62 --samples N`. The first run of the bench ended its
first transient at 4.2 ns, before the closing clock at ss, so it gave no
closing figures. Its opening figures are valid. The first transient now ends
at 5 ns.

| flip-flop | samples | opening offset mean | opening sigma | closing sigma |
|---|---|---|---|---|
| drawn (clki 139 ps 10% to 90%) | 1 to 16 | 4.8 ps | 7.5 ps | not run |
| drawn | 1 to 10 | 7.0 ps | 6.8 ps | not run |
| faster clock phases | 1 to 10 | 31.7 ps | 10.7 ps | 7.2 ps |

The faster version had xclk1 at 1.0/1.5 um, xclk2 at 1.0/3.0 um, the master
input gate at 1.0/1.26 um and the master inverters at 1.0/2.0 and 1.0/1.68 um.
It was drawn in the pixel_ff cell at the 25 um pitch with DRC and LVS of
column_core passing. Its clki edge fell to about 74 ps at ss_000C_1v62, and
pixel_dff gave a setup of 42 ps, a clock-to-q of 197 ps, a clock pin of
3.0 fF and a metastable time constant of 73 ps. The capture offset of each
sample moved with the same sign as in the drawn flip-flop and its spread did
not shrink, so the slow clock phases are not the main source of the spread.
The faster version was not kept.

The offset is still open. In the faster version the opening and closing
flip-flops of one pixel differ by up to 37 ps in the same sample, so the cause lies in the devices of
each flip-flop that compare the detector's slow edge (about 6 mV/ps at the
master) against the closing gate. The next steps are a sensitivity run that
holds all but one device of the flip-flop at its nominal parameters, and a
longer input gate or a wider master inverter once that device is known.
