humgate supply coupling
* A dark gate, then a gate in which all eight pixels fire during arming, with 1 ohm and
* 1 nH in each supply lead. The opening clock moves by the supply bounce that the
* avalanche current makes.

.include spice/humgate.spice
.include bench/column_fixture.spice

vtrigger trigger_source 0 pulse(0 {vdd} 1n 100p 100p 20n 40n)
vphoton photon_all 0 pwl(0 0 42.2n 0 42.205n 1 42.22n 1 42.225n 0)
rphoton0 photon0 photon_all 1
rphoton1 photon1 photon_all 1
rphoton2 photon2 photon_all 1
rphoton3 photon3 photon_all 1
rphoton4 photon4 photon_all 1
rphoton5 photon5 photon_all 1
rphoton6 photon6 photon_all 1
rphoton7 photon7 photon_all 1

.save v(vdd) v(trigger) i(vexcess)
+ v(xdut.xcore.clk_open0) v(xdut.xcore.clk_open1) v(xdut.xcore.clk_open2) v(xdut.xcore.clk_open3)
+ v(xdut.xcore.clk_open4) v(xdut.xcore.clk_open5) v(xdut.xcore.clk_open6) v(xdut.xcore.clk_open7)

.control
alterparam lead_r=1
alterparam lead_l=1n
reset
tran 10p 47n 0 20p
let half = 0.5*v(vdd)[0]
meas tran dark_trigger when v(trigger)=half rise=1
meas tran lit_trigger when v(trigger)=half rise=2
let shift_max = 0
foreach pixel 0 1 2 3 4 5 6 7
  meas tran dark_open when v(xdut.xcore.clk_open{$pixel})=half rise=1
  meas tran lit_open when v(xdut.xcore.clk_open{$pixel})=half rise=2
  let shift = abs((lit_open - lit_trigger) - (dark_open - dark_trigger))*1e12
  if shift > shift_max
    let shift_max = shift
  end
end
echo "opening_shift_ps = $&shift_max"

* charge from the vex supply over each gate, the dark arming charge taken off
meas tran dark_charge integ i(vexcess) from=1n to=7n
meas tran lit_charge integ i(vexcess) from=41n to=47n
let detection_pc = abs(lit_charge - dark_charge)/8*1e12
echo "charge_per_detection_pc = $&detection_pc"
meas tran avalanche_peak min i(vexcess) from=41n to=47n
let avalanche_peak_ma = -avalanche_peak*1e3
echo "avalanche_peak_ma = $&avalanche_peak_ma"
.endc

.end
