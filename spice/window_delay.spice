* Window delay line

.subckt window_delay win_open win_close nbias pbias vdd vss

* The rising edge of win_close comes from two falling ramps, each a MIM node discharged
* by an nbias current source. The pbias sources only slow the reset edges, which are not
* timed. Each current source sits at the rail with the switch above it, so its gate sees
* a small drain swing and kicks nbias little.

* discharge the first ramp
* The pull-up source only sets the reset slope. The low-Vt switch keeps the sink drain
* high at ss and 1.62 V, which halved the supply drift there.
xfeed1_switch ramp1 win_open feed1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfeed1 feed1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xsink1_switch ramp1 win_open sink1 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* about 66 uA at code 16, 1 um long for matching
* 4.62 um puts the slow dies near code 25 when trimmed on the window that photons see,
* which is 20 to 30 ps wider than the clock edges, so two codes of headroom stay at the top.
* The sinks copy a 16 um long diode, so their current ratio rests on threshold roll-off
* and drain-induced barrier lowering as much as on geometry. Trim at 27 C and 1.8 V takes
* out the ratio's process shift. What is left is its drift with supply and temperature,
* which the window bench measures from the trim point at every corner.
xsink1 sink1 nbias vss vss sky130_fd_pr__nfet_01v8 w=4.62 l=1 nf=8 ad=0.670 as=0.837 pd=7.17 ps=8.97
* sized with the second ramp for about 640 ps at code 16
xramp1_cap ramp1 vss sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8

* restore the first edge
* Low-Vt restoring stages keep their switching point within 1% of supply from 0 C to
* 85 C. With standard devices Vtn + |Vtp| nears 1.62 V at ss, 0 C and the ramp is read
* near a threshold voltage instead.
xedge1_n edge1 ramp1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xedge1_p edge1 ramp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58

* discharge the second ramp
xfeed2_switch ramp2 edge1 feed2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfeed2 feed2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xsink2_switch ramp2 edge1 sink2 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink2 sink2 nbias vss vss sky130_fd_pr__nfet_01v8 w=4.62 l=1 nf=8 ad=0.670 as=0.837 pd=7.17 ps=8.97
* The driver gate below, about 50 fF, is most of this node's capacitance and the
* 2 fF MIM only a small part. The second ramp is timed by that gate, whose process
* shift trim takes out with the rest of the line.
xramp2_cap ramp2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* read the ramp and drive win_close
* One wide low-Vt stage both reads the ramp and drives the tree root. A small reader with
* a buffer pair doubled the supply drift at ss, 1.62 V.
xclose_n win_close ramp2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* w 16 for the 33 fF of tree root, driver input and wires
xclose_p win_close ramp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

.ends window_delay
