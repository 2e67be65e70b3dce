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

In the faster version the opening and closing
flip-flops of one pixel differ by up to 37 ps in the same sample, so the cause lies in the devices of
each flip-flop that compare the detector's slow edge (about 6 mV/ps at the
master) against the closing gate. 
Detector buffer
---------------

The slow edge is cured at its source. The detector inverter (xdetn, xdetp)
now drives its own output det_early, and two inverters between det_early and
det drive the det route and both flip-flops. The net that feeds the
flip-flops keeps the name det, so every bench still probes it there.

| device | size (um) | role |
|---|---|---|
| xdetn | 0.72 LVT | pulls det_early low at arming |
| xdetp | 1.5 | raises det_early, the photon edge |
| xbuffern | 1.5 | pulls det_b low, the photon edge |
| xbufferp | 1.0 | raises det_b at arming |
| xdrivern | 1.0 | pulls det low at arming |
| xdriverp | 3.5 | raises det into the route and both flip-flops |

Once det is buffered its 50% crossing no longer marks the photon, so the
pixel_capture bench also prints the photon lead of each flip-flop
(photon_open_ps, photon_close_ps), which is the clock pin's 50% crossing less
the photon's for the last photon that was taken. This is the quantity that
the skew rows see. For the unbuffered pixel it was taken as the capture
offset plus the sample's photon_to_det_ps, because that run predates the
new figures and the detector delay does not depend on the photon time.

| pixel, samples 1 to 10 at ss_000C_1v62 | photon_to_det mean | sigma | capture offset sigma, open / close | photon lead sigma, open / close |
|---|---|---|---|---|
| unbuffered | 324 ps | 3.9 ps | 6.8 / 7.3 ps | 9.5 / 6.7 ps |
| buffered | 411 ps | 4.0 ps | 3.0 / 4.1 ps | 5.7 / 6.1 ps |

The buffered run uses the extracted wire loads of the new nets (det
12.1 fF, det_early 3.9 fF, det_b 3.3 fF). The buffer halves the flip-flops'
share, but the photon lead still misses the 4 ps of rows photon_open_spread
and photon_close_spread. What remains is the detector path's own spread
(4.0 ps), which is common to both flip-flops of a pixel, and 3 to 4 ps in
each flip-flop, some of it from the mismatch of the
internal clock inverters (tclki10 varies by 6.3 ps against 4.7 ps at the
clock pin). The capture_open_spread and capture_close_spread rows still
miss their 2 ps.

The figures of this section and the next predate the isolated slave of the sections below.
In the whole column at ss_000C_1v62, with the drawn core extracted, the
buffer moved the photon bench's photon_to_ff_ps from 333 ps to 430 ps, and
the window bench gave the skews below. Samples 1 and 2 got worse, so the buffer alone
does not hold the skew_mismatch row. Within one sample the photon_to_ff_ps
of the eight pixels still spans 10 to 24 ps, and the widths of single pixels
stand out by up to 25 ps, which points at the detector path and at single
flip-flops rather than at the clock (clock_skew_ps 3 to 9 ps).

| sample | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|
| skew_ps, unbuffered | 26.8 | 21.2 | 24.6 | 28.3 | 30.9 |
| skew_ps, buffered | 29.1 | 24.1 | 15.0 | 27.8 | 20.0 |

A second sizing kept the original detector inverter (1.2 um LVT and 2.5 um)
with a 2 um xbuffern. It was 19 ps faster, but three of its twenty capture
points moved by 12 to 20 ps against the first sizing while all the others
agreed within 0.1 ps, which points at a read that is not monotonic in the
photon time near the capture point. Its sigmas were 8.0 and 9.2 ps. It was
not kept, and the cause of the outliers has not been found.

Whole column in the slow samples
--------------------------------

With the buffer, the window bench of ``signoff run signoff/humgate.toml`` in ``.ci/run``
on commit ef5bca2 gave a collection-window skew of 10.7 to 42.3 ps over the 60 mismatch
samples at the slow corners, against 9.0 ps at worst between the clock pins of the same
runs. Five samples exceed the 30 ps of row skew_mismatch, all at ss_000C_1v62: 42.3 ps
(sample 7), 39.0 ps (sample 13), 36.1 ps (sample 22), 32.9 ps (sample 30) and 30.9 ps
(sample 20). In sample 7
the opening edges of the eight pixels span 42.3 ps while their photon-to-flip-flop delays
span 19 ps, so the flip-flops' own capture points still carry about half of the spread.
At ss_085C_1v62 the worst sample is 28.4 ps. The row stays open with these two attempts
recorded.

The row stayed open after these two attempts.

Last-read memory
----------------

A one-at-a-time run of the pixel (below) first gave capture points that jumped by about
13 ps when a device that carries no signal, the quench switch, was moved by one sigma. The
jump came from the slave's start. Every transient of a bench begins at an operating point,
which leaves each slave latch at whichever state the solver reaches, and the slave's input
gate read master_b, a node of the master loop. As the slave gate opened, the slave's old
state kicked master_b while the master was still resolving. With the slave preset to a read
of 1 the capture point at ss_000C_1v62 was 13.7 ps (opening) and 12.1 ps (closing) earlier
than with it preset to a read of 0. In the edge searches of the window bench each transient
left the slaves wherever its operating point put them, so single pixels' edges moved by
that much against the others. This accounts for the outliers of the second sizing above
and for most of the 42.3 ps of sample 7. In silicon the last read does the same, gate by
gate.

The slave is now fed from master through an inverter of its own (xisolaten, xisolatep in
``spice/tg_dff.spice``, a fourteenth column of the drawn flip-flop), and q keeps its
sense. The memory fell to 1.0 and 0.9 ps at first sizes. The pixel capture bench now finds
each photon lead with the slaves starting from a dark gate's read and from a read of 1 in
the same run, and prints the difference (rows capture_memory_open and capture_memory_close
of ``bench/blocks/blocks.toml``, 1 ps at every corner and in the slow samples): 0.24 to 0.61 ps (opening) and 0.30 to 0.60 ps
(closing) over the five corners without mismatch.
Every bench of the column and the core bench start each slave from a dark gate's read with
an ``.ic``, so no capture depends on the run before it. Each dark gate that places the
clock edges (``Column.locate_window``) checks that it leaves every slave where the preset
starts it, and the bench fails otherwise.

Sizing for mismatch
-------------------

``make sensitivity`` moves one device at a time by its own sigma and bisects both capture
points at ss_000C_1v62 (``doc/capture_budget.rst`` gives every device before and after).
The flip-flop's share came from its master input gate, master inverter and first clock
inverter, and fell from 3.8 to 2.3 ps with those devices wider. The bias resistor moved from
generic poly (1.7% sigma) to high-resistance poly 2.85 um wide (0.8%, mostly its head),
which halved its term. Regular-threshold NMOS in the master inverter and the input gate
were tried and made the input gate's PMOS the largest term (3.2 ps), with the master slower
to decide. The wider devices take the flip-flop's clock pin from 2.4 to 3.3 fF, its setup
at ss_000C_1v62 from 32 to 53 ps and its clock-to-q from 213 to 228 ps (rows dff_setup and
dff_clk_to_q of the pixel_dff bench, 80 and 250 ps).

The wider input gates load det through both masters, and took the detector-low margin at
ss_085C_1v62 from 0.41 to 0.35 ns. The buffer's arming edge was widened for it (xdrivern
1.0 to 1.6 um), and its PMOS (xbufferp) from 1.0 to 2.6 um for the two crossings where the
margin had been short since the buffer (ss_085C_1v62_rclow and fs_085C_1v62, 0.24 and
0.25 ns before). Both cost the photon edge: the detector inverter and the buffer's PMOS
now move it by 2.3 and 2.1 ps per sigma where they moved it by 1.8 ps. The front end's
share is 4.2 ps, against 2.8 ps in the budget, and the anode threshold's LVT pull-down
(2.4 ps) cannot grow without slowing the arming.

In the 30-sample run of the pixel capture bench at ss_000C_1v62 with the final sizes, the
photon lead's sigma is 5.1 ps (opening) and 4.8 ps (closing), where it was 6.0 and 7.4 ps
before the slave was isolated, and the capture offset's 2.6 and 2.2 ps. Rows
photon_open_spread and photon_close_spread (4 ps) and capture_open_spread and
capture_close_spread (2 ps) of the block bench still miss, and the bench's clock path adds
about 1.6 ps to the first two. In the same samples the memory is 0.56 to 0.93 ps for the
opening flip-flop and up to 0.70 ps for the closing one, except sample 26 at 1.54 ps, which
misses row capture_memory_close_mismatch and stays listed in ``signoff/pending``. At
ss_085C_1v62 the 30 samples give a photon lead's sigma of 3.8 ps for both flip-flops, which
meets the 4 ps, capture offsets of 2.1 and 2.0 ps, and a memory of 1.59 ps in the closing
flip-flop of sample 22 and 0.76 ps or less elsewhere.

Whole column
------------

In the window bench at ss_000C_1v62, samples 1 to 8 with the final flip-flop and bias
resistor but the first buffer sizes, the collection window's skew was 12.1 to 21.5 ps, and
17.9 ps in sample 7.
