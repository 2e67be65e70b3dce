Lift at the crossed corners
===========================

With a bias resistor of 2 x 18.7 um the lift margin was 69 mV at fs, 0 C, 1.98 V with
low resistance and capacitance, and 111 mV with nominal passives. The skewed inverter's
threshold is highest at slow NMOS, cold and high supply, while the low poly resistance
lowers the lift. With all eight pixels in a sustained avalanche, the 10 ohm vex source
drops about 100 mV, which takes another 50 mV off the lift, and the margin at that
crossing fell to about 25 mV.

The resistor is now 2 x 25 um, about 600 ohm. The lift rises by about 75 mV where it is
lowest, and the lift solve of the photon bench now holds eight sustained avalanches on
one vex source with the fixture's 10 ohm. The cost is arming time, 0.98 ns at
ss_085C_1v62 on the schematic against 0.86 ns before, within row anode_armed.
