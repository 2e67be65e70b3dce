Pixel gate cycle with SPAD models

.include $ROOT/bench/spad.spice

* Trigger at 2 ns after a settling period. Every time below counts from it.
.param t0 = 2n
* At 1.62 V the bias source is held back so that the bias reaches half supply
* near 0.45 ns, the latest that the column allows.
.param tslow = {vdd < 1.7 ? 73p : 0}

* supplies
vsupply vdd 0 {vdd}
vsupply_pixels vdd_pixels 0 {vdd}
vground vss 0 0
vcathode cathode_supply 0 {vex}
rcathode cathode_supply cathode 10
ccathode cathode 0 10p

* bench inverter
.subckt bench_inverter in out vdd vss wn=1 wp=2
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends bench_inverter

* bench line driver, source behind 100 ohm, four tapered inverters, wire load
.subckt bench_driver in out vdd vss wn=2 wp=4 cline=50f
rsource in in_r 100
xinv1 in_r mid1 vdd vss bench_inverter wn=0.42 wp=0.84
xinv2 mid1 mid2 vdd vss bench_inverter wn={max(wn/9, 0.42)} wp={max(wp/9, 0.84)}
xinv3 mid2 mid3 vdd vss bench_inverter wn={max(wn/3, 0.42)} wp={max(wp/3, 0.84)}
xinv4 mid3 out vdd vss bench_inverter wn={wn} wp={wp}
cline out vss {cline}
.ends bench_driver

* quench release, bias pulse, clock edges
vquench quench_src 0 pwl(0 0 {t0-90p} 0 {t0-70p} {vdd})
vbias bias_src 0 pwl(0 0 {t0+97p+tslow} 0 {t0+117p+tslow} {vdd} {t0+3.4n} {vdd} {t0+3.42n} 0)
vclkopen open_src 0 pwl(0 0 {t0+2.40n} 0 {t0+2.42n} {vdd})
vclkclose close_src 0 pwl(0 0 {t0+3.00n} 0 {t0+3.02n} {vdd})
xdquench quench_src quench_b vdd vss bench_driver wn=1 wp=2 cline=40f
xdbias bias_src bias vdd vss bench_driver wn=10 wp=20 cline=80f
xdopen open_src clk_open vdd vss bench_driver wn=1 wp=2 cline=20f
xdclose close_src clk_close vdd vss bench_driver wn=1 wp=2 cline=20f

* photons: none, before the opening, inside the window, after the closing
vphoton1 photon1 0 pwl(0 0 {t0+1.95n} 0 {t0+1.955n} 1 {t0+1.97n} 1 {t0+1.975n} 0)
vphoton2 photon2 0 pwl(0 0 {t0+2.65n} 0 {t0+2.655n} 1 {t0+2.67n} 1 {t0+2.675n} 0)
vphoton3 photon3 0 pwl(0 0 {t0+3.3n} 0 {t0+3.305n} 1 {t0+3.32n} 1 {t0+3.325n} 0)
vphoton0 photon0 0 0

* pixels with their SPADs
xspad0 anode0 cathode photon0 spad
xspad1 anode1 cathode photon1 spad
xspad2 anode2 cathode photon2 spad
xspad3 anode3 cathode photon3 spad
* pixel 0 takes its gate lines through meters for the pin charges
vmeter_quench quench_b quench_b0 0
vmeter_bias bias bias0 0
vmeter_open clk_open clk_open0 0
vmeter_close clk_close clk_close0 0
xpix0 anode0 quench_b0 bias0 clk_open0 clk_close0 q_open0 q_close0 vdd_pixels vss pixel
xpix1 anode1 quench_b bias clk_open clk_close q_open1 q_close1 vdd_pixels vss pixel
xpix2 anode2 quench_b bias clk_open clk_close q_open2 q_close2 vdd_pixels vss pixel
xpix3 anode3 quench_b bias clk_open clk_close q_open3 q_close3 vdd_pixels vss pixel
cq_open0 q_open0 0 20f
cq_close0 q_close0 0 20f
cq_open1 q_open1 0 20f
cq_close1 q_close1 0 20f
cq_open2 q_open2 0 20f
cq_close2 q_close2 0 20f
cq_open3 q_open3 0 20f
cq_close3 q_close3 0 20f

* sustained avalanche as a DC solve, the closed switch being its 500 ohm
xlift anode_lift vdd vdd det_lift vdd vss pixel_frontend
rlift cathode_lift anode_lift 500
vlift cathode_lift 0 {vex}
cdet_lift det_lift 0 5f

* threshold of the skewed inverter, anode from a source
xthreshold anode_sweep vdd vss det_sweep vdd vss pixel_frontend
vsweep anode_sweep 0 0.5
cdet_sweep det_sweep 0 5f

* anode capacitance of the front end, both switches off, anode ramped by a source
vanode_ramp anode_ramp 0 pwl(0 0 0.3n 0 1.3n {vdd})
vmeter_anode anode_ramp anode_cap 0
xcapacitance anode_cap vdd vss det_cap vdd vss pixel_frontend
cdet_cap det_cap 0 5f

.control
save v(vdd) v(cathode_supply) v(quench_b) v(bias) v(clk_open) v(clk_close) v(anode0) v(anode2) v(xpix0.det) v(xpix2.det) v(photon2)
save v(q_open0) v(q_close0) v(q_open1) v(q_close1) v(q_open2) v(q_close2) v(q_open3) v(q_close3)
save v(anode_lift) v(anode_sweep) v(xthreshold.sense)
save i(vsupply_pixels) i(vmeter_anode) i(vmeter_quench) i(vmeter_bias) i(vmeter_open) i(vmeter_close)

* sweep the threshold and solve the sustained avalanche
dc vsweep 0.1 1.0 1m
meas dc vswitch when v(xthreshold.sense)=v(anode_sweep)
meas dc vlift find v(anode_lift) at=0.5
let margin = 1000*(vlift-vswitch)
echo "threshold_v = $&vswitch"
echo "lift_v = $&vlift"
echo "lift_margin_mv = $&margin"

* run the gate
tran 1p 6.5n
let t0 = 2e-9
let half = 0.5*v(vdd)[0]
let armlevel = 0.1*v(cathode_supply)[0]
meas tran tquench when v(quench_b)=half rise=1
meas tran tbias when v(bias)=half rise=1
meas tran tbias10 when v(bias)=0.1*v(vdd)[0] rise=1
meas tran tbias90 when v(bias)=0.9*v(vdd)[0] rise=1
meas tran tarmed when v(anode0)=armlevel fall=1
meas tran tdetlow when v(xpix0.det)=half fall=1
meas tran topen when v(clk_open)=half rise=1
meas tran tclose when v(clk_close)=half rise=1
meas tran tphoton when v(photon2)=0.5 rise=1
meas tran tdet when v(xpix2.det)=half rise=1
let quench_ns = (tquench-t0)*1e9
let bias_ns = (tbias-t0)*1e9
let armed_ns = (tarmed-t0)*1e9
let det_low_ns = (tdetlow-t0)*1e9
let open_ns = (topen-t0)*1e9
let close_ns = (tclose-t0)*1e9
let photon_to_det_ps = (tdet-tphoton)*1e12
echo "quench_ns = $&quench_ns"
echo "bias_ns = $&bias_ns"
let bias_edge_ps = (tbias90-tbias10)*1e12
echo "bias_edge_ps = $&bias_edge_ps"
echo "armed_ns = $&armed_ns"
echo "det_low_ns = $&det_low_ns"
echo "open_ns = $&open_ns"
echo "close_ns = $&close_ns"
echo "photon_to_det_ps = $&photon_to_det_ps"

* supply current of the four pixels while quenched, before the trigger
meas tran idle_current avg i(vsupply_pixels) from=1.2n to=1.9n
let idle_na_per_pixel = -idle_current/4*1e9
echo "idle_na_per_pixel = $&idle_na_per_pixel"

* anode capacitance of the front end alone
meas tran charge_anode integ i(vmeter_anode) from=0.2n to=1.6n
let anode_own_ff = charge_anode/v(vdd)[0]*1e15
echo "anode_own_ff = $&anode_own_ff"

* gate charge of each line at pixel 0 over its rising edge, as capacitance
meas tran charge_quench integ i(vmeter_quench) from=1.9n to=2.5n
meas tran charge_bias integ i(vmeter_bias) from=2.0n to=2.9n
meas tran charge_open integ i(vmeter_open) from=4.4n to=4.9n
meas tran charge_close integ i(vmeter_close) from=5.0n to=5.5n
let quench_gate_ff = charge_quench/v(vdd)[0]*1e15
let bias_gate_ff = charge_bias/v(vdd)[0]*1e15
let clk_open_pin_ff = charge_open/v(vdd)[0]*1e15
let clk_close_pin_ff = charge_close/v(vdd)[0]*1e15
echo "quench_gate_ff = $&quench_gate_ff"
echo "bias_gate_ff = $&bias_gate_ff"
echo "clk_open_pin_ff = $&clk_open_pin_ff"
echo "clk_close_pin_ff = $&clk_close_pin_ff"

* read every pixel after the closing edge, expecting 00 11 01 00
compose expected values 0 11 1 0
let correct = 0
foreach k 0 1 2 3
  meas tran qo find v(q_open$k) at=6.3n
  meas tran qc find v(q_close$k) at=6.3n
  let read = 10*(qo gt half) + (qc gt half)
  echo "read$k = $&read"
  let correct = correct + (read eq expected[$k])
end
echo "reads_correct = $&correct"
.endc
.end
