* Extracted core stand-in with wire capacitors

.subckt column_core win_open win_close vdd vss
X0 trunk win_open vss vss sky130_fd_pr__nfet_01v8 ad=0.696 pd=5.38 as=0.696 ps=5.38 w=2.4 l=0.15
Cw0 vss win_open 1.5e-15
Cw1 vdd win_open 0.5e-15
Cw2 win_open trunk 1e-15
Cw3 vss trunk 20e-15
Cw4 vss win_close 2e-15
.ends

.subckt other win_open vss
C0 win_open vss 100e-15
.ends
