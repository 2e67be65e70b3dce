* SPAD pixel

.include pixel_frontend.spice
.include tg_dff.spice

.subckt pixel anode quench_b bias clk_open clk_close q_open q_close vdd vss

xfe anode quench_b bias det vdd vss pixel_frontend

xff_open det clk_open q_open_int vdd vss tg_dff
xff_close det clk_close q_close_int vdd vss tg_dff

* output buffers for a 20 fF pin
xopen1n q_open_b q_open_int vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xopen1p q_open_b q_open_int vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xopen2n q_open q_open_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xopen2p q_open q_open_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xclose1n q_close_b q_close_int vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclose1p q_close_b q_close_int vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclose2n q_close q_close_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xclose2p q_close q_close_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends pixel
