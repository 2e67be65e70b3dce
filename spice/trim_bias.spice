* Window trim bias

.subckt trim_bias iref trim0 trim1 trim2 trim3 trim4 nbias pbias vdd vss

* Every NMOS on iref is built from one unit finger (w 2, l 2), so the legs track the
* reference over process and temperature. The kit scales its corner shift of Vt with
* 1/w of the whole device. A single 0.5 um leg against the wide diode moved 20% between
* ss and ff in weak inversion, which is why the finger is 2 um wide.

* sink the 5 uA reference, 40 fingers
xreference iref iref vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18

* add the fixed base of 16 units
xbase base_drain iref vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xbase_switch pbias vdd base_drain vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* switch the binary legs, 1 to 16 units
* The legs are left 2 um long on purpose. Their current rises a little with supply through
* the drain, which balances the line's drift between ss at 1.62 V and ff at 1.98 V.
xleg0 leg0 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleg0_switch pbias trim0 leg0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xleg1 leg1 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xleg1_switch pbias trim1 leg1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xleg2 leg2 iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xleg2_switch pbias trim2 leg2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xleg3 leg3 iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xleg3_switch pbias trim3 leg3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xleg4 leg4 iref vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xleg4_switch pbias trim4 leg4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sum the legs into the PMOS diode
* Low-Vt PMOS leaves the legs 0.4 V of drain at ss, 1.62 V, 0 C and code 31, and the
* 16 um length keeps its mismatch and that of the quarter leg below 1%.
xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58

* mirror a quarter of it into the NMOS diode
xnbias_feed nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* decouple both bias nodes
xpbias_cap vdd pbias sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xnbias_cap nbias vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

.ends trim_bias
