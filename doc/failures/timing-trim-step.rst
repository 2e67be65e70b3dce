Trim step near code 10
======================

The plan asks that the codes chosen over process and mismatch stay at 10 or above, where
the step is under 14 ps. The line meets the code range (16 at ff, 19 at tt, 26 to 28 at
ss with mismatch), but the step between adjacent codes is 22 ps near code 10 and 13 ps at
code 19.

With a starved share a the step at code c is W(16) 32a/((16 + c)(17 + c)). At a = 0.73
and W(16) = 643 ps that is 21 ps at code 10 and falls under 14 ps only from code 17 upward, so the
figure cannot be met at code 10 by any line that follows the trim law with a share of
0.7 or more. Half a step at the ff code is 7.5 ps against the 7 ps in the budget. The
timing_trim testbench prints the largest step at codes 10 and above and the step at the
chosen code.
