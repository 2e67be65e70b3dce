* Transmission-gate flip-flop

.subckt tg_dff d clk q vdd vss

* clock buffer
* The pin drives one inverter only (about 3.3 fF). Both latches switch on the
* buffered pair, and the master closes two inverter delays after the pin,
* which takes that time off the setup. The first inverter is 1.5 times its
* first size, because its threshold turns the pin's slow edge into capture
* offset (1.9 ps per sigma at ss 0 C, now 1.2 ps).
xclk1n clkb clk vss vss sky130_fd_pr__nfet_01v8_lvt w=0.96 l=0.15
+ ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xclk1p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.89 l=0.15
+ ad=0.5481 as=0.5481 pd=4.36 ps=4.36
xclk2n clki clkb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
+ ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xclk2p clki clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* master input gate, open while clk is low
* The PMOS carries the photon's rising edge and its turn-off decides the
* capture, so both devices are wide for a low threshold spread.
xmin_n d clkb master vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmin_p d clki master vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* master latch
* The forward inverter sets the master's decision level, so it is four times
* the slave's widths for a low threshold spread and a fast resolution against
* the fixed loads on the loop (input gate, slave feed, wire).
xm1n master_b master vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm1p master_b master vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm2n master_fb master_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2p master_fb master_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmfb_n master_fb clki master vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmfb_p master_fb clkb master vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* slave feed
* The slave takes the master through an inverter of its own. Fed from master_b, the
* slave's old state kicked the master loop as the slave gate opened and moved the
* capture point by 12 to 14 ps with the last read at ss 0 C.
xisolaten isolated master vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xisolatep isolated master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* slave input gate, open while clk is high
xsin_n isolated clki slave vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsin_p isolated clkb slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave latch
xs1n slave_b slave vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1p slave_b slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2n slave_fb slave_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2p slave_fb slave_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsfb_n slave_fb clkb slave vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsfb_p slave_fb clki slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output, apart from the slave loop
xqn q slave vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqp q slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends tg_dff
