Timing blocks at one trim code

.param code=16
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16)}
.param reference=5u

* power each block through its own meter
vdd vdd 0 {vdd}
vss vss 0 0
vtrim_meter vdd vdd_trim 0
vlead_meter vdd vdd_lead 0
vwindow_meter vdd vdd_window 0

* feed the reference with 10 Mohm to vdd
iref vdd iref_out {reference}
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

* drive two gates through 200 ohm with 100 ps edges, at 1 ns and 41 ns for 20 ns each
vtrigger trigger_in 0 pwl(0 0 1n 0 1.1n {vdd} 21n {vdd} 21.1n 0 41n 0 41.1n {vdd} 61n {vdd} 61.1n 0)
rtrigger trigger_in trigger 200
ctrigger trigger vss 8f

* place the blocks
xtrim iref trim0 trim1 trim2 trim3 trim4 nbias pbias vdd_trim vss trim_bias
xlead trigger iref win_open vdd_lead vss lead_delay
xwin win_open win_close nbias pbias vdd_window vss window_delay

* load the outputs with the tree roots, the driver input and their wires
copen win_open vss 22f
cclose win_close vss 33f

.control
let code = 0
let width_ps = 0
let lead_ns = 0
let width_low = 0
let width_high = 0
let branches_high = 0
let leg_vds_min = 0
let width_fast = 0
let lead_fast = 0

* run two gates at the given code
save v(vdd) v(trim0_in) v(trim1_in) v(trim2_in) v(trim3_in) v(trim4_in) v(trigger) v(win_open) v(win_close)
save vdd#branch vref_meter#branch vtrim_meter#branch vlead_meter#branch vwindow_meter#branch
tran 1p 70n
let half = 0.5*v(vdd)[0]
let const.code = (v(trim0_in)[0] + 2*v(trim1_in)[0] + 4*v(trim2_in)[0] + 8*v(trim3_in)[0] + 16*v(trim4_in)[0])/v(vdd)[0]

* take the static currents before the trigger
meas tran supply_avg avg vdd#branch from=0.2n to=0.9n
meas tran reference_avg avg vref_meter#branch from=0.2n to=0.9n
meas tran trim_avg avg vtrim_meter#branch from=0.2n to=0.9n
meas tran lead_avg avg vlead_meter#branch from=0.2n to=0.9n
meas tran window_avg avg vwindow_meter#branch from=0.2n to=0.9n
let static_ua = -1e6*supply_avg
let trim_ua = 1e6*trim_avg
let lead_ua = 1e6*lead_avg
let window_ua = 1e6*window_avg
let branches_ua = trim_ua + lead_ua

* time the edges of both gates
meas tran lead trig v(trigger) val=$&half rise=1 targ v(win_open) val=$&half rise=1
meas tran width trig v(win_open) val=$&half rise=1 targ v(win_close) val=$&half rise=1
meas tran open_fall trig v(trigger) val=$&half fall=1 targ v(win_open) val=$&half fall=1
meas tran close_fall trig v(trigger) val=$&half fall=1 targ v(win_close) val=$&half fall=1
meas tran lead_next trig v(trigger) val=$&half rise=2 targ v(win_open) val=$&half rise=2
meas tran width_next trig v(win_open) val=$&half rise=2 targ v(win_close) val=$&half rise=2
let const.lead_ns = 1e9*lead
let const.width_ps = 1e12*width
let open_fall_ns = 1e9*open_fall
let close_fall_ns = 1e9*close_fall
let lead_step_ps = 1e12*(lead_next - lead)
let width_step_ps = 1e12*(width_next - width)
echo "lead_ns = $&const.lead_ns"
echo "width_ps = $&const.width_ps"
echo "static_ua = $&static_ua"
echo "trim_ua = $&trim_ua"
echo "lead_ua = $&lead_ua"
echo "window_ua = $&window_ua"
echo "branches_ua = $&branches_ua"
echo "open_fall_ns = $&open_fall_ns"
echo "close_fall_ns = $&close_fall_ns"
echo "lead_step_ps = $&lead_step_ps"
echo "width_step_ps = $&width_step_ps"

* run codes 0 and 31 for the fit W = A/(16 + code) + B
echo "running codes 0 and 31"
alterparam code = 0
reset
save v(vdd) v(win_open) v(win_close)
tran 1p 8n
let half = 0.5*v(vdd)[0]
meas tran width_low trig v(win_open) val=$&half rise=1 targ v(win_close) val=$&half rise=1
let const.width_low = 1e12*width_low
alterparam code = 31
reset
save v(vdd) v(win_open) v(win_close) v(xtrim.base_drain) v(xtrim.leg0) v(xtrim.leg1) v(xtrim.leg2) v(xtrim.leg3) v(xtrim.leg4)
save vtrim_meter#branch vlead_meter#branch
tran 1p 8n
let half = 0.5*v(vdd)[0]
meas tran width_high trig v(win_open) val=$&half rise=1 targ v(win_close) val=$&half rise=1
meas tran trim_top avg vtrim_meter#branch from=0.2n to=0.9n
meas tran lead_top avg vlead_meter#branch from=0.2n to=0.9n
let const.width_high = 1e12*width_high
let const.branches_high = 1e6*(trim_top + lead_top)

* check the leg drains at code 31, where the PMOS diode leaves them least
let drains = vector(6)
let drains[0] = v(xtrim.base_drain)[0]
let drains[1] = v(xtrim.leg0)[0]
let drains[2] = v(xtrim.leg1)[0]
let drains[3] = v(xtrim.leg2)[0]
let drains[4] = v(xtrim.leg3)[0]
let drains[5] = v(xtrim.leg4)[0]
let const.leg_vds_min = vecmin(drains)

* run the given code at twice the reference for the other share estimate
echo "running at twice the reference"
alterparam code = $&const.code
alterparam reference = 10u
reset
save v(vdd) v(trigger) v(win_open) v(win_close)
tran 1p 8n
let half = 0.5*v(vdd)[0]
meas tran lead_fast trig v(trigger) val=$&half rise=1 targ v(win_open) val=$&half rise=1
meas tran width_fast trig v(win_open) val=$&half rise=1 targ v(win_close) val=$&half rise=1
let const.lead_fast = 1e9*lead_fast
let const.width_fast = 1e12*width_fast

* estimate the starved shares
setplot const
let starved_a = (width_low - width_high)/(1/16 - 1/47)
let fixed_b = width_high - starved_a/47
let share_fit = starved_a/(16 + code)/width_ps
let share_double = 2*(width_ps - width_fast)/width_ps
let lead_share_double = 2*(lead_ns - lead_fast)/lead_ns
echo "width_code0_ps = $&width_low"
echo "width_code31_ps = $&width_high"
echo "fixed_ps = $&fixed_b"
echo "starved_share = $&share_fit"
echo "starved_share_double = $&share_double"
echo "lead_starved_share = $&lead_share_double"
echo "branches_code31_ua = $&branches_high"
echo "leg_vds_min_v = $&leg_vds_min"
.endc
.end
