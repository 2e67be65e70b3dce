Trim contrast limit
===================

The trim procedure refused a clean scan whose plateau stood 0.049 hits per shot above a
0.002 baseline at 2000 shots a point. That is about ten counting sigmas of one plateau
point, so the window was plain to see, but the procedure also asked for an absolute
contrast of 0.05 hits per shot. A die with a low-efficiency SPAD or a tester with an
attenuated laser would have been rejected.

The absolute limit is gone. A window must now stand five counting sigmas of one point
above the baseline, from the binomial variance of the baseline and the plateau at the
scan's shot count. A flat scan with counting noise still splits into a baseline and a
plateau less than two sigmas apart, so it is refused as before. The tests run the 0.049
scan with binomial counts (measured, 598.9 ps against 600 ps with a stated error of
4.9 ps), exact scans at 7 and 3.8 sigmas (measured and refused) and two flat noisy scans
(refused).
