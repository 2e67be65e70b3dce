* Loads of the timing blocks

* The root and branch stages of one column_core tree, sized as drawn, with the extracted
* wire capacitance of the root, trunk and limb nets. Each limb net also carries 13 fF for
* the gates of its two limb buffers, estimated from their areas, so the root's input sees
* the same Miller swing as in the column.
.subckt model_root_load root vdd vss root_wire=3.3f trunk_wire=30f limb_wire=18.4f

croot root vss {root_wire}
xroot_n trunk root vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xroot_p trunk root vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
ctrunk trunk vss {trunk_wire}

xbranch_a_n limb_a trunk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xbranch_a_p limb_a trunk vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbranch_b_n limb_b trunk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xbranch_b_p limb_b trunk vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
climb_a limb_a vss {limb_wire + 13e-15}
climb_b limb_b vss {limb_wire + 13e-15}

.ends model_root_load

* Bias driver input as a load

* The first inverter of bias_driver's closing path, sized as drawn, with the gate of its
* 0.5 um long second stage estimated from its area.
.subckt model_close_input in vdd vss
xclose1n out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclose1p out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cout out vss 6f
.ends model_close_input
