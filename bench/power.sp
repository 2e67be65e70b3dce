humgate power at 1 MHz
* Two 1 us gates with no photon. Supply power averaged over the second gate, with the
* 5 uA reference at vdd added. The step is held to 1 ns between edges to bound the run.

.include spice/humgate.spice
.include bench/column_fixture.spice

vtrigger trigger_source 0 pulse(0 {vdd} 10n 100p 100p 20n 1u)
vdark photon_dark 0 0
rphoton0 photon0 photon_dark 1
rphoton1 photon1 photon_dark 1
rphoton2 photon2 photon_dark 1
rphoton3 photon3 photon_dark 1
rphoton4 photon4 photon_dark 1
rphoton5 photon5 photon_dark 1
rphoton6 photon6 photon_dark 1
rphoton7 photon7 photon_dark 1

.save v(vdd) i(vsupply)
.tran 100p 2.01u 0 1n

.control
run
let supply = v(vdd)[0]
meas tran supply_charge integ i(vsupply) from=1.01u to=2.01u
let power = (-supply_charge/1u + 5u)*supply*1e6
echo "power_uw = $&power"
.endc

.end
