Timing blocks, trim search at 27 C and 1.8 V

.param code=16
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16)}

* power the blocks
vdd vdd 0 {vdd}
vss vss 0 0

* feed the reference with 10 Mohm to vdd
iref vdd iref_out 5u
rref vdd iref_out 10meg
vref_meter iref_out iref 0

* set the trim code through 1 kohm
vtrim0 trim0_in 0 {vdd*bit0}
vtrim1 trim1_in 0 {vdd*bit1}
vtrim2 trim2_in 0 {vdd*bit2}
vtrim3 trim3_in 0 {vdd*bit3}
vtrim4 trim4_in 0 {vdd*bit4}
rtrim0 trim0_in trim0 1k
rtrim1 trim1_in trim1 1k
rtrim2 trim2_in trim2 1k
rtrim3 trim3_in trim3 1k
rtrim4 trim4_in trim4 1k

* drive the trigger through 200 ohm with a 100 ps edge at 0.5 ns
vtrigger trigger_in 0 pwl(0 0 0.5n 0 0.6n {vdd})
rtrigger trigger_in trigger 200
ctrigger trigger vss 8f

* place the blocks
xtrim iref trim0 trim1 trim2 trim3 trim4 nbias pbias vdd vss trim_bias
xlead trigger iref win_open vdd vss lead_delay
xwin win_open win_close nbias pbias vdd vss window_delay

* load the outputs with the tree roots, the driver input and their wires
copen win_open vss 22f
cclose win_close vss 33f

* read the circuit temperature back in the control block
btemp temp_probe 0 v=temper

.control
let corner_vdd = 0
let corner_temp = 0
let widths = vector(32)
let best_code = 0
let best_error = 1e6
let code = 0
let checks = vector(4)
let step = 0
let lead_trimmed = 0
let iref_v = 0

* read the corner's supply and temperature
op
let const.corner_vdd = v(vdd)
let const.corner_temp = v(temp_probe)
let const.iref_v = v(iref)
setplot const
destroy all

* sweep every code at 27 C and 1.8 V
* Note that reset restores the deck's temperature, so option temp must follow it.
alterparam vdd = 1.8
while code < 32
  echo "sweeping code $&code at 27 C and 1.8 V"
  alterparam code = $&code
  reset
  option temp = 27
  save v(trigger) v(win_open) v(win_close)
  tran 2p 7n
  meas tran width trig v(win_open) val=0.9 rise=1 targ v(win_close) val=0.9 rise=1
  let const.widths[const.code] = 1e12*width
  if abs(1e12*width - 600) < const.best_error
    let const.best_error = abs(1e12*width - 600)
    let const.best_code = const.code
  end
  setplot const
  destroy all
  let code = code + 1
end

* run the chosen code at the corner, at its supply alone, at its temperature alone, and again at 27 C, 1.8 V
alterparam code = $&best_code
echo "running code $&best_code at the corner"
while step < 4
  if step = 0
    alterparam vdd = $&corner_vdd
    reset
    option temp = $&corner_temp
  end
  if step = 1
    alterparam vdd = $&corner_vdd
    reset
    option temp = 27
  end
  if step = 2
    alterparam vdd = 1.8
    reset
    option temp = $&corner_temp
  end
  if step = 3
    alterparam vdd = 1.8
    reset
    option temp = 27
  end
  save v(vdd) v(trigger) v(win_open) v(win_close)
  tran 2p 7n
  let half = 0.5*v(vdd)[0]
  meas tran width trig v(win_open) val=$&half rise=1 targ v(win_close) val=$&half rise=1
  meas tran lead trig v(trigger) val=$&half rise=1 targ v(win_open) val=$&half rise=1
  let const.checks[const.step] = 1e12*width
  if const.step = 0
    let const.lead_trimmed = 1e9*lead
  end
  setplot const
  destroy all
  let step = step + 1
end

* print the curve and the figures
let k = 0
let monotonic = 1
let step_max = 0
while k < 32
  let w = widths[k]
  echo "trim_curve code $&k width_ps $&w"
  if k > 0
    if widths[k] >= widths[k - 1]
      let monotonic = 0
    end
    if k > 10
      if widths[k - 1] - widths[k] > step_max
        let step_max = widths[k - 1] - widths[k]
      end
    end
  end
  let k = k + 1
end
let width_at_trim = widths[best_code]
let width_code16 = widths[16]
* fit W = A/(16 + code) + B over codes 8 to 24 for the starved share at code 16
let sum_x = 0
let sum_y = 0
let sum_xx = 0
let sum_xy = 0
let k = 8
while k < 25
  let x = 1/(16 + k)
  let sum_x = sum_x + x
  let sum_y = sum_y + widths[k]
  let sum_xx = sum_xx + x*x
  let sum_xy = sum_xy + x*widths[k]
  let k = k + 1
end
let slope_a = (17*sum_xy - sum_x*sum_y)/(17*sum_xx - sum_x*sum_x)
let share_local = slope_a/32/widths[16]
let step_below = widths[max(best_code - 1, 0)] - widths[best_code]
let step_above = widths[best_code] - widths[min(best_code + 1, 31)]
let step_chosen = max(step_below, step_above)
let supply_drift = checks[1] - width_at_trim
let temp_drift = checks[2] - width_at_trim
let repeat_error = checks[3] - width_at_trim
let width_trimmed = checks[0]
echo "width_code16_ps = $&width_code16"
echo "starved_share_local = $&share_local"
echo "monotonic = $&monotonic"
echo "step_max_code10_ps = $&step_max"
echo "code_chosen = $&best_code"
echo "step_chosen_ps = $&step_chosen"
echo "width_at_trim_ps = $&width_at_trim"
echo "width_trimmed_ps = $&width_trimmed"
echo "supply_drift_ps = $&supply_drift"
echo "temp_drift_ps = $&temp_drift"
echo "repeat_error_ps = $&repeat_error"
echo "lead_ns = $&lead_trimmed"
echo "corner_vdd = $&corner_vdd"
echo "corner_temp = $&corner_temp"
echo "iref_v = $&iref_v"
.endc
.end
