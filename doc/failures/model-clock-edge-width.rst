Model width on the clock edges
==============================

The window model gave each pixel's width as the difference of its clock edges at the flip-flops,
A / (16 + code) + B + C_j, and row model_agreement compared it with the same difference in the
whole column, at the code of a clock-edge trim search. The width rows, the production trim and
the datasheet judge the collection window, the range of photon arrival times that read 01. That
window is wider, because each flip-flop still takes a detector edge that reaches it some
picoseconds after its clock pin, more so at the closing edge, whose clock is slower. The model
therefore stood within 0.8 to 4.2 ps of the clock edges while it missed the window that photons
see: the window bench put the excess at 17 to 28 ps over the five corners on the clean-clone
sign-off of commit 164352d, and the model's own trim chose code 23 at the slow corners where the
window bench chose 26.

Cause: the model had no term for the capture offsets, and its row compared it with the figure
it modelled rather than the one that the specification names.

The row was made to show the fault first. The model bench now trims the column on the
collection window, as the window bench does, finds every pixel's collection window at the
corner with photons, and compares the model's width with it at that code. With the old model,
``signoff sim signoff/humgate.toml model --corner ss_000C_1v62`` read 32.2 ps against 25 ps
(model 593.0 ps, collection window 625.0 to 625.2 ps, code 26).

Fix: the model carries each edge's capture offset, the collection edge less the clock pin less
the photon-to-flip-flop delay, placed in the drawn core at each point of its supply and
temperature grid by photons spread across the edge, as a tester's summed scan places it. The
closing offset is taken at codes 8 and 24 and follows the code's law; the opening one at code 24,
since lead_delay is not trimmed. The width gains the closing offset less the opening one, the
window lead gains the opening offset, and the model's trim, set from the pixels' mean width at
the fit codes, is now set on the collection window. The same run at ss 0 C 1.62 V then read
5.0 ps, and the model's own trim chose code 26, as the column did.
