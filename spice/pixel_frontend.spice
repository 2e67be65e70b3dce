* Pixel front end

.subckt pixel_frontend anode quench_b bias det vdd vss

* quench switch
* 3 um takes a dark anode back within 10% of vex about 2 ns after the trigger
* falls at ss 0 C, where 1 um took 5.2 ns. It adds about 3 fF to each pixel's
* quench_b load and 2 fF to the anode.
xquench anode quench_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58

* bias path
* The resistor sets both the arming time constant and the lift, so it
* dominates the path. About 645 ohm at 27 C, the value of the 2 x 26 um generic
* poly that it replaces, which held the lift 100 mV over the detector threshold
* at fs, 0 C and 1.98 V with low poly resistance and all eight pixels pulling
* the vex supply through its 10 ohm. High-resistance poly 2.85 um wide spreads
* by 0.8% sigma, mostly in its head, where the generic poly spread by 1.7% and
* moved the photon's capture by 2.2 ps per sigma at ss 0 C.
xbiasres anode tail vss sky130_fd_pr__res_high_po_2p85 l=4.41
* LVT with wide fingers for the lowest on-resistance per gate charge, about
* 14 fF at the bias pin
xbias tail bias vss vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=2
+ ad=1.305 as=2.61 pd=9.58 ps=19.16

* skewed inverter
* Wide LVT pull-down for a threshold near 0.54 V at ff 1.98 V, below the
* 0.67 V lift there
xsensen sense anode vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16
* The pull-up is a small PMOS switch with 16 kohm of poly below it. With the
* anode at the threshold the PMOS limits the current, which holds the threshold
* down at ss, and with the anode armed the resistor limits it, which keeps the
* rise of sense fast at ss 1.62 V 0 C. A 1 um PMOS took 75 mV off the threshold
* but let the LVT pull-down's leakage hold det high until 4 ns at ss 85 C.
xsensep pullup anode vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsenseres pullup sense vss sky130_fd_pr__res_high_po_0p35 l=16

* detector inverter
* The LVT NMOS takes det_early below the buffer's threshold while sense is
* still well short of vdd, which it reaches only slowly through the pull-up.
* The PMOS drives only the buffer's first gate, so it is kept at 1.5 um to
* load sense lightly, with the NMOS scaled to hold the threshold.
xdetn det_early sense vss vss sky130_fd_pr__nfet_01v8_lvt w=0.72 l=0.15
+ ad=0.2088 as=0.2088 pd=2.02 ps=2.02
xdetp det_early sense vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
+ ad=0.435 as=0.435 pd=3.58 ps=3.58

* detector buffer
* The flip-flops compare det against their own thresholds, so their mismatch
* turns into capture offset in inverse proportion to det's slope. The buffer
* gives them a fast edge and takes the det route off the detector inverter.
* Wide NMOS for the falling det_b, which carries the photon edge. The PMOS
* only raises det_b at arming, and it is 2.6 um for the detector-low margin at
* fs 85 C 1.62 V, where the slow PMOS held det high 0.27 ns before the opening
* at 1.2 um and 0.31 ns at 2.6 um. Its gate adds 0.3 ps per sigma to xdetp.
xbuffern det_b det_early vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xbufferp det_b det_early vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15
+ ad=0.754 as=0.754 pd=5.78 ps=5.78
* Strong PMOS for the rising det into about 13 fF of route and both
* flip-flops. The 1.6 um NMOS takes det to 10% of vdd at arming 0.50 ns ahead
* of the opening at ss 85 C, through the flip-flops' wide input gates into both
* master nodes, where 1 um left 0.35 ns.
xdrivern det det_b vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15
+ ad=0.464 as=0.464 pd=3.78 ps=3.78
xdriverp det det_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15
+ ad=1.015 as=1.015 pd=7.58 ps=7.58

.ends pixel_frontend
