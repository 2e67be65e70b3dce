column core clock skew

.include spad.spice

* supplies
vsupply vdd 0 {vdd}
vexcess cathode_source 0 {vex}
rexcess cathode_source cathode 10
cexcess cathode 0 100p

* two-inverter driver
.subckt edge_driver in out vdd vss wn=2 wp=4
xfirst_n middle in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfirst_p middle in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsecond_n out middle vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
+ ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xsecond_p out middle vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15
+ ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends edge_driver

* release the quench, then turn on the bias
vquench quench_source 0 pwl(0 0 0.3n 0 0.4n {vdd})
rquench quench_source quench_in 200
xquench_driver quench_in quench_b vdd 0 edge_driver wn=4 wp=12
vbias bias_source 0 pwl(0 0 0.6n 0 0.7n {vdd})
rbias bias_source bias_in 200
xbias_driver bias_in bias vdd 0 edge_driver wn=6 wp=24

* open and close the window 600 ps apart
vopen open_source 0 pwl(0 0 2n 0 2.1n {vdd})
ropen open_source open_in 200
xopen_driver open_in win_open vdd 0 edge_driver
vclose close_source 0 pwl(0 0 2.6n 0 2.7n {vdd})
rclose close_source close_in 200
xclose_driver close_in win_close vdd 0 edge_driver

xcore win_open win_close quench_b bias anode0 anode1 anode2 anode3 anode4 anode5 anode6 anode7
+ q_open0 q_open1 q_open2 q_open3 q_open4 q_open5 q_open6 q_open7
+ q_close0 q_close1 q_close2 q_close3 q_close4 q_close5 q_close6 q_close7 vdd 0 column_core

* hang a dark SPAD on every anode
xspad0 anode0 cathode 0 spad
xspad1 anode1 cathode 0 spad
xspad2 anode2 cathode 0 spad
xspad3 anode3 cathode 0 spad
xspad4 anode4 cathode 0 spad
xspad5 anode5 cathode 0 spad
xspad6 anode6 cathode 0 spad
xspad7 anode7 cathode 0 spad

* load the outputs
cq_open0 q_open0 0 20f
cq_open1 q_open1 0 20f
cq_open2 q_open2 0 20f
cq_open3 q_open3 0 20f
cq_open4 q_open4 0 20f
cq_open5 q_open5 0 20f
cq_open6 q_open6 0 20f
cq_open7 q_open7 0 20f
cq_close0 q_close0 0 20f
cq_close1 q_close1 0 20f
cq_close2 q_close2 0 20f
cq_close3 q_close3 0 20f
cq_close4 q_close4 0 20f
cq_close5 q_close5 0 20f
cq_close6 q_close6 0 20f
cq_close7 q_close7 0 20f

* save the clock pins
.save v(vdd)
+ v(xcore.clk_open0) v(xcore.clk_open1) v(xcore.clk_open2) v(xcore.clk_open3)
+ v(xcore.clk_open4) v(xcore.clk_open5) v(xcore.clk_open6) v(xcore.clk_open7)
+ v(xcore.clk_close0) v(xcore.clk_close1) v(xcore.clk_close2) v(xcore.clk_close3)
+ v(xcore.clk_close4) v(xcore.clk_close5) v(xcore.clk_close6) v(xcore.clk_close7)
.tran 5p 3.5n 0 5p

.control
echo core: transient of one gate
run

let half = v(vdd)[0]/2
let open = vector(8)
let close = vector(8)

* time the rising edges at the clock pins
* Write every measure out, since signoff spots a failed one only by its literal name.
* A failed measure also keeps the -1 set before it, which the count below catches.
let open0 = -1
let open1 = -1
let open2 = -1
let open3 = -1
let open4 = -1
let open5 = -1
let open6 = -1
let open7 = -1
let close0 = -1
let close1 = -1
let close2 = -1
let close3 = -1
let close4 = -1
let close5 = -1
let close6 = -1
let close7 = -1
meas tran open0 when v(xcore.clk_open0)=$&half rise=1
meas tran open1 when v(xcore.clk_open1)=$&half rise=1
meas tran open2 when v(xcore.clk_open2)=$&half rise=1
meas tran open3 when v(xcore.clk_open3)=$&half rise=1
meas tran open4 when v(xcore.clk_open4)=$&half rise=1
meas tran open5 when v(xcore.clk_open5)=$&half rise=1
meas tran open6 when v(xcore.clk_open6)=$&half rise=1
meas tran open7 when v(xcore.clk_open7)=$&half rise=1
meas tran close0 when v(xcore.clk_close0)=$&half rise=1
meas tran close1 when v(xcore.clk_close1)=$&half rise=1
meas tran close2 when v(xcore.clk_close2)=$&half rise=1
meas tran close3 when v(xcore.clk_close3)=$&half rise=1
meas tran close4 when v(xcore.clk_close4)=$&half rise=1
meas tran close5 when v(xcore.clk_close5)=$&half rise=1
meas tran close6 when v(xcore.clk_close6)=$&half rise=1
meas tran close7 when v(xcore.clk_close7)=$&half rise=1

* collect the edges
let open[0] = open0
let open[1] = open1
let open[2] = open2
let open[3] = open3
let open[4] = open4
let open[5] = open5
let open[6] = open6
let open[7] = open7
let close[0] = close0
let close[1] = close1
let close[2] = close2
let close[3] = close3
let close[4] = close4
let close[5] = close5
let close[6] = close6
let close[7] = close7

* print the figures only if every edge came after its source edge
let found = mean(open gt 2n)*8 + mean(close gt 2.6n)*8
if found = 16
  let skew_open_ps = (vecmax(open) - vecmin(open))*1e12
  let skew_close_ps = (vecmax(close) - vecmin(close))*1e12
  let skew_ps = 0.5*(skew_open_ps + skew_close_ps + abs(skew_open_ps - skew_close_ps))
  echo "skew_ps = $&skew_ps"
  echo "skew_open_ps = $&skew_open_ps"
  echo "skew_close_ps = $&skew_close_ps"
else
  echo "core: only $&found of the 16 clock edges were found"
end
.endc

.end
