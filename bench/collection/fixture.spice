* Collection bench fixture

* SPAD cathodes on the high-voltage supply, 10 ohm and 100 pF
vexcess cathode_source 0 {vex}
rexcess cathode_source cathode 10
cexcess cathode 0 100p

* two-inverter edge driver behind each bench source
.subckt collection_driver in out vdd vss wn=2 wp=4
xfirst_n middle in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfirst_p middle in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsecond_n out middle vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
+ ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xsecond_p out middle vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15
+ ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends collection_driver
