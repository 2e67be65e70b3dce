SPAD bench model check

.include $ROOT/bench/spad.spice

* high-voltage supply behind 10 ohm, one per case
vcathode cathode_supply 0 {vex}
rcathode_held cathode_supply cathode_held 10
rcathode_float cathode_supply cathode_float 10
rcathode_quenched cathode_supply cathode_quenched 10

* photon of 20 ps at 1 ns
vphoton photon 0 pwl(0 0 1n 0 1.005n 1 1.02n 1 1.025n 0)

* anode held by 400 ohm, avalanche sustains
xheld anode_held cathode_held photon spad
rheld anode_held 0 400

* Anode left floating from near 0 V, self-quench near vex. The 1 Mohm only
* sets the operating point against the 100 Mohm of the open switch.
xfloat anode_float cathode_float photon spad
rfloat anode_float 0 1meg
cfloat anode_float 0 1f

* anode held above the cathode, no avalanche
xquenched anode_quenched cathode_quenched photon spad
vquench quench_supply 0 {vdd}
rquenched quench_supply anode_quenched 400

.control
save v(cathode_supply) v(anode_held) v(anode_float) v(anode_quenched) v(xfloat.state) v(xheld.state) i(vquench)
tran 1p 5n
let vex_value = v(cathode_supply)[0]

* sustained current and its expected value through 500 + 400 + 10 ohm
meas tran held_v find v(anode_held) at=4.5n
meas tran held_state find v(xheld.state) at=4.5n
let sustain_ua = held_v/400*1e6
let sustain_expected_ua = vex_value/910*1e6
echo "sustain_ua = $&sustain_ua"
echo "sustain_expected_ua = $&sustain_expected_ua"
echo "held_state = $&held_state"

* floating anode charges through 500 ohm into 300 fF
meas tran float_v find v(anode_float) at=4.5n
meas tran float_state find v(xfloat.state) at=4.5n
meas tran t10 when v(anode_float)=0.1*vex_value rise=1
meas tran t63 when v(anode_float)=0.632*vex_value rise=1
let float_tau_ps = (t63-t10)*1e12 + 500*300e-15*ln(1/0.9)*1e12
let float_short_mv = (vex_value-float_v)*1000
echo "float_v = $&float_v"
echo "float_short_mv = $&float_short_mv"
echo "float_state = $&float_state"
echo "float_tau_ps = $&float_tau_ps"

* no avalanche with the anode above the cathode
meas tran quench_current avg i(vquench) from=1n to=4.5n
let quenched_ua = abs(quench_current)*1e6
echo "quenched_ua = $&quenched_ua"
.endc
.end
