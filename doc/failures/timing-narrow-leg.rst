Narrow trim legs against the reference diode
============================================

In the first trim_bias the unit leg was a single 0.5/2 um device and the reference diode
had 40 fingers of the same size in one device. At the reference's gate voltage the unit
leg carried 0.125 uA at tt_027C_1v80 but 0.104 uA at ss_000C_1v62 and 0.149 uA at
ff_000C_1v98, so the whole trim range moved by about 20% with process, in the same
direction as the line's own process spread.

The kit's models scale the corner shift of Vt by 0.965 + 0.245/w, with w the total
width of the device in um, so a narrow device moves more than a wide one with many
fingers. In weak inversion a few millivolts of difference give tens of percent of current.

The unit finger is now 2/2 um. The reference diode (40 fingers), the base (16), the binary
legs (1 to 16) and the lead_delay leg (40) are all built from it, and the width factors then
differ by a few percent at most. The device probe runs at the five corners showed the fault.
