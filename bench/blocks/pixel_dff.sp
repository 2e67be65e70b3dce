Flip-flop setup, clock-to-q and clock pin charge

* Capture edges at the clock pin are near 0.5 ns (load) and 1.5 ns (test).
* tdata moves the data edge of the test capture, and the control block
* bisects it.
.param tdata = 400p

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* bench inverter
.subckt bench_inverter in out vdd vss wn=1 wp=2
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends bench_inverter

* clock leaf, two inverters behind 100 ohm
vclock clock_src 0 pwl(0 0 0.41n 0 0.43n {vdd} 0.91n {vdd} 0.93n 0 1.41n 0 1.43n {vdd} 1.91n {vdd} 1.93n 0)
rclock clock_src clock_r 100
xclock1 clock_r clock_mid vdd vss bench_inverter wn=0.5 wp=1
xclock2 clock_mid clock_drive vdd vss bench_inverter wn=1 wp=2
cclock clock_drive vss 5f
vclockmeter clock_drive clk 0

* data rising and falling before the test capture, each from an inverter
vdata_rise rise_src 0 pwl(0 0 {1.41n-tdata} 0 {1.43n-tdata} {vdd})
vdata_fall fall_src 0 pwl(0 {vdd} {1.41n-tdata} {vdd} {1.43n-tdata} 0)
rdata_rise rise_src rise_r 100
rdata_fall fall_src fall_r 100
xdr1 rise_r rise_mid vdd vss bench_inverter wn=0.5 wp=1
xdr2 rise_mid d_rise vdd vss bench_inverter wn=1 wp=2
xdf1 fall_r fall_mid vdd vss bench_inverter wn=0.5 wp=1
xdf2 fall_mid d_fall vdd vss bench_inverter wn=1 wp=2
cd_rise d_rise vss 2f
cd_fall d_fall vss 2f

* flip-flops under test, each with the second flip-flop of its pixel on the same data
xff_rise d_rise clk q_rise vdd vss tg_dff
xff_fall d_fall clock_drive q_fall vdd vss tg_dff
xtwin_rise d_rise vss twin_rise vdd vss tg_dff
xtwin_fall d_fall vss twin_fall vdd vss tg_dff

* pixel output buffers and pins
xbr1 q_rise qb_rise vdd vss bench_inverter wn=0.42 wp=0.84
xbr2 qb_rise pin_rise vdd vss bench_inverter wn=1 wp=2
xbf1 q_fall qb_fall vdd vss bench_inverter wn=0.42 wp=0.84
xbf2 qb_fall pin_fall vdd vss bench_inverter wn=1 wp=2
cpin_rise pin_rise vss 20f
cpin_fall pin_fall vss 20f

.control
save v(vdd) v(clk) v(d_rise) v(d_fall) v(q_rise) v(q_fall) i(vclockmeter)

* run with early data for the reference clock-to-q and the pin charge
tran 1p 2.6n
let half = 0.5*v(vdd)[0]
meas tran tclock when v(clk)=half rise=2
meas tran tq_rise when v(q_rise)=half rise=1 td=1.2n
meas tran tq_fall when v(q_fall)=half fall=1 td=1.2n
meas tran charge_rise integ i(vclockmeter) from=1.3n to=1.8n
meas tran charge_fall integ i(vclockmeter) from=1.8n to=2.3n
let ctoq_rise = (tq_rise-tclock)*1e12
let ctoq_fall = (tq_fall-tclock)*1e12
let clk_to_q_ps = max(ctoq_rise, ctoq_fall)
let clk_pin_ff = max(abs(charge_rise), abs(charge_fall))/v(vdd)[0]*1e15
echo "clk_to_q_rise_ps = $&ctoq_rise"
echo "clk_to_q_fall_ps = $&ctoq_fall"
echo "clk_to_q_ps = $&clk_to_q_ps"
echo "clk_pin_ff = $&clk_pin_ff"
* input edges, 10% to 90%
meas tran tr10 when v(d_rise)=0.1*v(vdd)[0] rise=1 td=0.8n
meas tran tr90 when v(d_rise)=0.9*v(vdd)[0] rise=1 td=0.8n
meas tran tf90 when v(d_fall)=0.9*v(vdd)[0] fall=1 td=0.8n
meas tran tf10 when v(d_fall)=0.1*v(vdd)[0] fall=1 td=0.8n
let d_rise_edge_ps = (tr90-tr10)*1e12
let d_fall_edge_ps = (tf10-tf90)*1e12
echo "d_rise_edge_ps = $&d_rise_edge_ps"
echo "d_fall_edge_ps = $&d_fall_edge_ps"
set limit_rise = $&ctoq_rise
set limit_fall = $&ctoq_fall

* Bisect the rise data edge for a 10% push-out of clock-to-q. Vectors
* belong to the plot of each run, so the bounds are kept in shell variables.
set pass_at = 400e-12
set fail_at = -100e-12
set pass_setup = 0
repeat 12
  let trial = 0.5*($pass_at + $fail_at)
  set trial_value = $&trial
  alterparam tdata = $trial_value
  reset
  tran 1p 2.6n
  let half = 0.5*v(vdd)[0]
  meas tran tclock when v(clk)=half rise=2
  meas tran td when v(d_rise)=half rise=1 td=0.8n
  meas tran qend find v(q_rise) at=2.5n
  let tq = 1
  if qend gt half
    meas tran tq when v(q_rise)=half rise=1 td=1.2n
  end
  let setup = (tclock-td)*1e12
  if (tq-tclock)*1e12 le 1.1*$limit_rise
    set pass_at = $trial_value
    set pass_setup = $&setup
  else
    set fail_at = $trial_value
  end
end
set setup_rise = $pass_setup
echo "setup_rise_ps = $pass_setup"

* Bisect the fall data edge for a 10% push-out of clock-to-q. Vectors
* belong to the plot of each run, so the bounds are kept in shell variables.
set pass_at = 400e-12
set fail_at = -100e-12
set pass_setup = 0
repeat 12
  let trial = 0.5*($pass_at + $fail_at)
  set trial_value = $&trial
  alterparam tdata = $trial_value
  reset
  tran 1p 2.6n
  let half = 0.5*v(vdd)[0]
  meas tran tclock when v(clk)=half rise=2
  meas tran td when v(d_fall)=half fall=1 td=0.8n
  meas tran qend find v(q_fall) at=2.5n
  let tq = 1
  if qend lt half
    meas tran tq when v(q_fall)=half fall=1 td=1.2n
  end
  let setup = (tclock-td)*1e12
  if (tq-tclock)*1e12 le 1.1*$limit_fall
    set pass_at = $trial_value
    set pass_setup = $&setup
  else
    set fail_at = $trial_value
  end
end
set setup_fall = $pass_setup
echo "setup_fall_ps = $pass_setup"

let setup_ps = max($setup_rise, $setup_fall)
echo "setup_ps = $&setup_ps"

* Bisect the rise data edge after the clock for hold, the output keeping
* its old level within 10% of vdd
set pass_at = -400e-12
set fail_at = 100e-12
set pass_hold = 0
repeat 12
  let trial = 0.5*($pass_at + $fail_at)
  set trial_value = $&trial
  alterparam tdata = $trial_value
  reset
  tran 1p 2.6n
  let half = 0.5*v(vdd)[0]
  meas tran tclock when v(clk)=half rise=2
  meas tran td when v(d_rise)=half rise=1 td=0.8n
  meas tran qlow min v(q_rise) from=1.45n to=2.5n
  meas tran qhigh max v(q_rise) from=1.45n to=2.5n
  let hold = (td-tclock)*1e12
  if (qhigh-qlow) lt 0.1*v(vdd)[0]
    set pass_at = $trial_value
    set pass_hold = $&hold
  else
    set fail_at = $trial_value
  end
end
echo "hold_rise_ps = $pass_hold"

* Bisect the fall data edge after the clock for hold, the output keeping
* its old level within 10% of vdd
set pass_at = -400e-12
set fail_at = 100e-12
set pass_hold = 0
repeat 12
  let trial = 0.5*($pass_at + $fail_at)
  set trial_value = $&trial
  alterparam tdata = $trial_value
  reset
  tran 1p 2.6n
  let half = 0.5*v(vdd)[0]
  meas tran tclock when v(clk)=half rise=2
  meas tran td when v(d_fall)=half fall=1 td=0.8n
  meas tran qlow min v(q_fall) from=1.45n to=2.5n
  meas tran qhigh max v(q_fall) from=1.45n to=2.5n
  let hold = (td-tclock)*1e12
  if (qhigh-qlow) lt 0.1*v(vdd)[0]
    set pass_at = $trial_value
    set pass_hold = $&hold
  else
    set fail_at = $trial_value
  end
end
echo "hold_fall_ps = $pass_hold"

* Bisect for capture alone down to the metastable point, then time the
* output settling within 10% of vdd at 10 ps and 100 fs of early data. The
* difference over ln(100) is the resolution time constant.
set pass_at = 400e-12
set fail_at = -100e-12
repeat 22
  let trial = 0.5*($pass_at + $fail_at)
  set trial_value = $&trial
  alterparam tdata = $trial_value
  reset
  tran 1p 2.6n
  meas tran qend find v(q_rise) at=2.5n
  if qend gt 0.5*v(vdd)[0]
    set pass_at = $trial_value
  else
    set fail_at = $trial_value
  end
end
foreach margin 1e-11 1e-13
  let trial = $pass_at + $margin
  set trial_value = $&trial
  alterparam tdata = $trial_value
  reset
  tran 1p 3.5n
  meas tran tclock when v(clk)=0.5*v(vdd)[0] rise=2
  meas tran qend find v(q_rise) at=3.4n
  if qend gt 0.5*v(vdd)[0]
    meas tran tsettle when v(q_rise)=0.9*v(vdd)[0] cross=last
  else
    meas tran tsettle when v(q_rise)=0.1*v(vdd)[0] cross=last
  end
  let settle_ps = (tsettle-tclock)*1e12
  set settle_$margin = $&settle_ps
end
let tau = ($settle_1e-13 - $settle_1e-11)/ln(100)
echo "metastable_settle_ps = $settle_1e-13"
echo "metastable_tau_ps = $&tau"
.endc
.end
