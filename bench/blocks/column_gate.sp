column core and bias driver, one gate
.include bench/spad.spice

* set up the supplies
vdd vdd 0 {vdd}
vss vss 0 0
vvex vex_supply 0 {vex}
rvex vex_supply cathode 10

* drive the trigger through 200 ohm after 1 ns of settling
vtrigger trigger_source 0 pwl(0 0 1n 0 1.1n {vdd} 9n {vdd} 9.1n 0)
rtrigger trigger_source trigger_out 200
vtrigger_meter trigger_out trigger 0

* drive the window edges through inverters
vopen open_source 0 pwl(0 {vdd} 3.35n {vdd} 3.45n 0 9.5n 0 9.6n {vdd})
vclose close_source 0 pwl(0 {vdd} 3.95n {vdd} 4.05n 0 9.5n 0 9.6n {vdd})
ropen open_source open_in 200
rclose close_source close_in 200
xopen_n open_drive open_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xopen_p open_drive open_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclose_n win_close close_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclose_p win_close close_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
vopen_meter open_drive win_open 0
vclose_meter win_close win_close_core 0

* place the driver and the core
xbias trigger win_close quench_b bias vdd vss bias_driver
xcore win_open win_close_core quench_b bias anode0 anode1 anode2 anode3 anode4 anode5 anode6 anode7
+ q_open0 q_open1 q_open2 q_open3 q_open4 q_open5 q_open6 q_open7
+ q_close0 q_close1 q_close2 q_close3 q_close4 q_close5 q_close6 q_close7 vdd vss column_core

* hang the SPADs on the anodes, no photons
xspad0 anode0 cathode vss spad
xspad1 anode1 cathode vss spad
xspad2 anode2 cathode vss spad
xspad3 anode3 cathode vss spad
xspad4 anode4 cathode vss spad
xspad5 anode5 cathode vss spad
xspad6 anode6 cathode vss spad
xspad7 anode7 cathode vss spad

* load the outputs
cq_open0 q_open0 vss 20f
cq_open1 q_open1 vss 20f
cq_open2 q_open2 vss 20f
cq_open3 q_open3 vss 20f
cq_open4 q_open4 vss 20f
cq_open5 q_open5 vss 20f
cq_open6 q_open6 vss 20f
cq_open7 q_open7 vss 20f
cq_close0 q_close0 vss 20f
cq_close1 q_close1 vss 20f
cq_close2 q_close2 vss 20f
cq_close3 q_close3 vss 20f
cq_close4 q_close4 vss 20f
cq_close5 q_close5 vss 20f
cq_close6 q_close6 vss 20f
cq_close7 q_close7 vss 20f

.control
save vdd trigger win_open win_close i(vtrigger_meter) i(vopen_meter) i(vclose_meter)
+ bias quench_b
+ xcore.clk_open0 xcore.clk_open1 xcore.clk_open2 xcore.clk_open3 xcore.clk_open4 xcore.clk_open5 xcore.clk_open6 xcore.clk_open7
+ xcore.clk_close0 xcore.clk_close1 xcore.clk_close2 xcore.clk_close3 xcore.clk_close4 xcore.clk_close5 xcore.clk_close6 xcore.clk_close7
echo column_gate: transient of one gate
tran 2p 10.5n
echo column_gate: measuring

* set the thresholds
let supply = v(vdd)[0]
let half = 0.5*supply
let tenth = 0.1*supply
let ninety = 0.9*supply
set half = $&half
set tenth = $&tenth
set ninety = $&ninety

* find the reference edges
meas tran t_trigger when v(trigger)=$half rise=1
meas tran t_trigger_fall when v(trigger)=$half fall=1
meas tran t_open when v(win_open)=$half rise=1
meas tran t_close when v(win_close)=$half rise=1

* find the edges at every pixel
foreach k 0 1 2 3 4 5 6 7
  meas tran quench_$k when v(quench_b)=$half rise=1
  meas tran quench_off_$k when v(quench_b)=$ninety rise=1
  meas tran bias10_$k when v(bias)=$tenth rise=1
  meas tran bias50_$k when v(bias)=$half rise=1
  meas tran bias_off_$k when v(bias)=$half fall=1
  meas tran open_$k when v(xcore.clk_open$k)=$half rise=1
  meas tran close_$k when v(xcore.clk_close$k)=$half rise=1
end
meas tran requench when v(quench_b)=$half fall=1
meas tran open_fall trig v(xcore.clk_open7) val=$ninety fall=1 targ v(xcore.clk_open7) val=$tenth fall=1
meas tran close_fall trig v(xcore.clk_close7) val=$ninety fall=1 targ v(xcore.clk_close7) val=$tenth fall=1
meas tran open_rise trig v(xcore.clk_open7) val=$tenth rise=1 targ v(xcore.clk_open7) val=$ninety rise=1

* integrate the pin charge on rising edges
meas tran q_trigger integ i(vtrigger_meter) from=0.9n to=1.6n
meas tran q_open integ i(vopen_meter) from=3.3n to=4.0n
meas tran q_close integ i(vclose_meter) from=3.9n to=4.6n

* collect the pixel edges
let quench = vector(8)
let quench_off = vector(8)
let bias10 = vector(8)
let bias50 = vector(8)
let bias_off = vector(8)
let open = vector(8)
let close = vector(8)
foreach k 0 1 2 3 4 5 6 7
  let quench[$k] = quench_$k
  let quench_off[$k] = quench_off_$k
  let bias10[$k] = bias10_$k
  let bias50[$k] = bias50_$k
  let bias_off[$k] = bias_off_$k
  let open[$k] = open_$k
  let close[$k] = close_$k
end
let width = close - open
let width_mean = mean(width)
let width_sigma = sqrt(mean((width - width_mean)^2)*8/7)

* compute the figures
let quench_release_ns = (quench_7 - t_trigger)*1e9
let quench_off_ns = (quench_off_7 - t_trigger)*1e9
let bias10_ns = (bias10_7 - t_trigger)*1e9
let bias50_ns = (bias50_7 - t_trigger)*1e9
let bias_line_ps = (bias50_7 - bias50_0)*1e12
let order_margin_ps = (vecmin(bias10) - vecmax(quench))*1e12
let order_margin_strict_ps = (vecmin(bias10) - vecmax(quench_off))*1e12
let open_skew_ps = (vecmax(open) - vecmin(open))*1e12
let close_skew_ps = (vecmax(close) - vecmin(close))*1e12
let open_insertion_ps = (mean(open) - t_open)*1e12
let close_insertion_ps = (mean(close) - t_close)*1e12
let clock_open_ns = (mean(open) - t_trigger)*1e9
let bias_off_margin_ps = vecmin(bias_off - close)*1e12
let bias_off_delay_ps = (bias_off_7 - t_close)*1e12
let bias_off_ns = (bias_off_7 - t_trigger)*1e9
let requench_ns = (requench - t_trigger_fall)*1e9
let width_ps = width_mean*1e12
let width_spread_ps = width_sigma*1e12
let width_range_ps = (vecmax(width) - vecmin(width))*1e12
let clock_rise_ps = open_rise*1e12
let clock_fall_ps = 0.5*(open_fall + close_fall + abs(open_fall - close_fall))*1e12
let trigger_load_ff = q_trigger/supply*1e15
let open_root_ff = q_open/supply*1e15
let close_root_ff = q_close/supply*1e15
* print the figures
echo "quench_release_ns = $&quench_release_ns"
echo "quench_off_ns = $&quench_off_ns"
echo "bias10_ns = $&bias10_ns"
echo "bias50_ns = $&bias50_ns"
echo "bias_line_ps = $&bias_line_ps"
echo "order_margin_ps = $&order_margin_ps"
echo "order_margin_strict_ps = $&order_margin_strict_ps"
echo "open_skew_ps = $&open_skew_ps"
echo "close_skew_ps = $&close_skew_ps"
echo "open_insertion_ps = $&open_insertion_ps"
echo "close_insertion_ps = $&close_insertion_ps"
echo "clock_open_ns = $&clock_open_ns"
echo "bias_off_margin_ps = $&bias_off_margin_ps"
echo "bias_off_delay_ps = $&bias_off_delay_ps"
echo "bias_off_ns = $&bias_off_ns"
echo "requench_ns = $&requench_ns"
echo "width_ps = $&width_ps"
echo "width_spread_ps = $&width_spread_ps"
echo "width_range_ps = $&width_range_ps"
echo "clock_rise_ps = $&clock_rise_ps"
echo "clock_fall_ps = $&clock_fall_ps"
echo "trigger_load_ff = $&trigger_load_ff"
echo "open_root_ff = $&open_root_ff"
echo "close_root_ff = $&close_root_ff"
.endc
.end
