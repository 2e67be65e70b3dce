Flip-flop setup at the slow corner
==================================

The first tg_dff had one clock inverter, regular-threshold devices and the
transmission gates on the clock pin. The first version of the pixel_dff bench
bisected both data edges together, with a 10% clock-to-q push-out as the
criterion, and found a setup of 151 ps and a clock-to-q of 243 ps at
ss_000C_1v62, against 80 ps and 250 ps. LVT pull-downs brought setup to
128 ps.

The data must pass the input gate and both master inverters before the
feedback gate closes, about 110 ps at ss 0 C, and the inverted clock lagged
the pin by 46 to 60 ps, so the input and feedback gates overlapped. Weaker
feedback inverters (L = 0.3 um) made setup worse, 98 ps against 87 ps at
tt_027C_1v80, because the latch then regenerated more slowly.

The clock now enters one inverter and both latches switch on the buffered
pair, so the master closes two inverter delays after the pin. The bench now
bisects each data edge on its own and also bisects hold. At ss_000C_1v62
setup is 24 ps, hold 2 ps and clock-to-q 224 ps, and the clock pin is
2.2 fF.
