Trim edge interpolation
=======================

The trim procedure placed each 50% point by interpolating between the two scan points
around it. Every other point of the edge was ignored, so the counting noise of those two
points entered the edge in full, and the result was not linear in the levels. On the
dithered staircase of the trim_scan bench this put each edge up to 7/48 of a step from
the pixels' mean edge (5.8 ps at the bench's 40 ps step). Over 300 scans with 2000 shots
a point, a 0.4 plateau and 40 ps edges at a 40 ps step, the interpolated width of a 600 ps
window strayed by up to 6.8 ps, and the procedure gave no error with its width.

Each edge is now fitted over its whole transition. Where two points or more stand three
counting sigmas clear of both the baseline and the plateau, a clipped linear ramp is
fitted to the points on it, each weighted by its binomial variance. With fewer points the
scan cannot fix a ramp's width, and the edge is taken as the centroid of its transition,
which is exact for a ramp a whole number of steps wide and holds a dithered staircase of
eight levels within 1/16 of a step. The baseline and plateau are then taken again from
the points outside the transitions, because the edge points in the first groups pulled
them inward. The procedure prints the standard error of each edge and of the width from
the counts. A scan with a plateau of every shot on a baseline of none is treated as a
noiseless simulation, and only the rounding of its counts is stated.

Over 300 binomial scans of each case in the tests, the stated errors match the spread of
the results within the sampling error, and no bias is found. Over 400 scans at random grid
phases with 40 ps edges, the width's spread is 0.68 ps at a 10 ps step (1.17 ps when interpolated) and 1.10 ps at a 20 ps
step (1.09 ps). At a 40 ps step, where an edge is one step wide, the centroid counts the
noise of the points beside the edge and the spread is 2.9 ps against 1.5 ps when
interpolated, although the interpolation was biased by up to 0.08 of a step on each
edge. Scan in steps of at most half the edge width when the counts are noisy.
