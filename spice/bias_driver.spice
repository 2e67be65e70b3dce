* Bias and quench driver

.subckt bias_driver trigger win_close quench_b bias vdd vss

* invert and delay the closing edge
* The middle stage has 0.5 um channels to hold the bias on for about 0.3 ns
* after the closing edge reaches the clock pins through its four-stage tree.
xclose1n close_b1 win_close vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclose1p close_b1 win_close vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclose2n close_2 close_b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclose2p close_2 close_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclose3n close_b close_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclose3p close_b close_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* gate trigger with the open window
* Trigger drives the top of the stack, since it is the late input at the
* rising edge. Narrow devices keep the trigger pin near 7 fF in all.
xnandna gate_b trigger stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnandnb stack close_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnandpa gate_b trigger vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnandpb gate_b close_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* drive the bias line
* Taper of about 3 onto 8 switch gates and 200 um of line, skewed toward
* the rising bias edge. The first stage is kept weak so that the bias starts
* after the quench line has released. The output PMOS is held to 10 um so that
* a slower edge spreads the arming discharge of all eight anodes, which lowers its
* peak at ff from 22 mA to 19 mA. A narrower PMOS arms the anodes too late at ss, 85 C.
xbias1n gate_1 gate_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbias1p gate_1 gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xbias2n gate_2 gate_1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xbias2p gate_2 gate_1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias3n bias gate_2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xbias3p bias gate_2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* buffer the trigger onto the quench line
* Two stages against the four of the bias path, skewed toward the rising
* quench_b edge. The pull-downs are sized for re-quench near 0.17 ns.
xquench1n quench_1 trigger vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xquench1p quench_1 trigger vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xquench2n quench_b quench_1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xquench2p quench_b quench_1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

.ends bias_driver
