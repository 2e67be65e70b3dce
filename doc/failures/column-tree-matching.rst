Clock tree matching
===================

The first trees used balanced inverters (2/4 um at the root and the branches, 1.2/2.4 um at the limbs, 1/2 um at the leaves). They met the nominal figures, but in 8 mismatch samples at ss_000C_1v62 and ss_085C_1v62 the skew of one edge across the pixels reached 12.3 ps against the 15 ps budget, and the width spread between pixels reached 5.5 ps sigma. An earlier, smaller set of the same shape had a tree insertion delay of 335 ps at ss against 181 ps at ff, which adds about 155 ps of process spread to the clock opening at the pixels.

The leaf and limb inverters had the smallest devices, and the kit's threshold mismatch grows steeply below about 1 um of width at 0.15 um length, so these two levels carried most of the spread.

Only the rising edges at the clock pins are timed, so every level was skewed toward the device that carries that edge (root and limb pull-downs, branch and leaf pull-ups): root 2.4/2.4, branch 1.5/5, limb 2/2.4 and leaf 1/3 um. This doubled the area of the timed devices at the lower levels for about the same input capacitance. In 8 samples at each slow corner the skew stays under 7 ps and the width spread under 3 ps sigma, the insertion delay is 121 ps at ff and 228 ps at ss, and the root input is 6 to 7 fF.

The column_gate testbench with 8 mismatch samples at both slow corners showed both results.
