humgate anode arming and re-quench
* One gate with no photon, the trigger high for its least allowed 8 ns. Every pixel's
* time to 10% of vex, the margin from the detector output at 10% of vdd to the opening
* clock at the same pixel, and the time from the trigger fall to the anode back within
* 10% of vex.

.include spice/humgate.spice
.include bench/column_fixture.spice

vtrigger trigger_source 0 pulse(0 {vdd} 1n 100p 100p 8n 1u)
vdark photon_dark 0 0
rphoton0 photon0 photon_dark 1
rphoton1 photon1 photon_dark 1
rphoton2 photon2 photon_dark 1
rphoton3 photon3 photon_dark 1
rphoton4 photon4 photon_dark 1
rphoton5 photon5 photon_dark 1
rphoton6 photon6 photon_dark 1
rphoton7 photon7 photon_dark 1

.save v(vdd) v(cathode) v(trigger) v(anode0) v(anode1) v(anode2) v(anode3) v(anode4) v(anode5) v(anode6) v(anode7)
+ v(xdut.xcore.xpix0_det) v(xdut.xcore.xpix1_det) v(xdut.xcore.xpix2_det) v(xdut.xcore.xpix3_det)
+ v(xdut.xcore.xpix4_det) v(xdut.xcore.xpix5_det) v(xdut.xcore.xpix6_det) v(xdut.xcore.xpix7_det)
+ v(xdut.xcore.clk_open0) v(xdut.xcore.clk_open1) v(xdut.xcore.clk_open2) v(xdut.xcore.clk_open3)
+ v(xdut.xcore.clk_open4) v(xdut.xcore.clk_open5) v(xdut.xcore.clk_open6) v(xdut.xcore.clk_open7)
.tran 10p 12.5n 0 20p

.control
run
let supply = v(vdd)[0]
let half = supply/2
let det_low_level = 0.1*supply
let vex_level = v(cathode)[0]
let armed_level = 0.1*vex_level
let quenched_level = 0.9*vex_level
meas tran trigger_at when v(trigger)=$&half rise=1
meas tran trigger_fall_at when v(trigger)=$&half fall=1

* arming and detector output low before the opening
let requench_worst = 0
foreach pixel 0 1 2 3 4 5 6 7
  meas tran armed_at{$pixel} when v(anode{$pixel})=$&armed_level fall=1
  meas tran det_low_at{$pixel} when v(xdut.xcore.xpix{$pixel}_det)=$&det_low_level fall=1
  meas tran open_at{$pixel} when v(xdut.xcore.clk_open{$pixel})=$&half rise=1
  meas tran quenched_at{$pixel} when v(anode{$pixel})=$&quenched_level rise=1
  let armed = (armed_at{$pixel} - trigger_at)*1e9
  let margin = (open_at{$pixel} - det_low_at{$pixel})*1e9
  let requench = (quenched_at{$pixel} - trigger_fall_at)*1e9
  let requench_worst = max(requench_worst, requench)
  echo "armed_ns = $&armed"
  echo "det_low_margin_ns = $&margin"
  echo "requench_ns = $&requench"
end

* Slowest re-quench after the trigger falls. It bounds the trigger-low time from below only: the
* window delay's closing ramp must also reset before the next trigger (see the datasheet).
echo "trigger_low_min_ns = $&requench_worst"
.endc

.end
