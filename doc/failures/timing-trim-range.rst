Production trim near the top of the range
=========================================

The trim_scan bench returned code 30 at both slow corners, one code from the end of the
range, against 26 from the window bench. The procedure trims the window that photons see,
which is 26 to 29 ps wider than the clock-edge difference at ss (design review F7), and
its scans in 40 ps steps leave each scanned width within about 12 ps.

Both window sinks were tried 7% wider (w 4.5 um instead of 4.2 um). The window bench's
codes fell to 24 at ss 0 C and 13 at ff 85 C, but the procedure's code at ss 0 C fell only
from 30 to 29 (590.8 ps at the corner), and the step between codes at ff grew from 15 ps to
18 ps. One code of headroom was not worth the coarser step at the fast corners, so the
sinks stay at 4.2 um. A slow die with mismatch that asks for more than code 31 stays at 31
and is left a few picoseconds wide, inside the row.

Trimmed on the collection window
--------------------------------

Once the window bench trimmed on the window that photons see, found with photons at both
edges of every pixel, the slow corners chose code 30 at ss 0 C 1.62 V and the top of the range
over mismatch, because that window is 20 to 30 ps wider than the clock edges at 27 C and 1.8 V.
A slow die then had no code left to take up its mismatch.

Both sinks are now 10% wider (w 4.62 um). From a fit of the trim law at codes 12 and 28, the
slow corners choose code 26 and tt code 18, where codes 30 and 21 were chosen before
(``signoff sim signoff/humgate.toml window`` at tt_027C_1v80 and ss_000C_1v62). The window
bench prints its code at every corner and sample, and the highest code over the slow samples
is held at 29 or below.
