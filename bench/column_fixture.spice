* humgate column fixture

* supply and the outside reference, 5 uA with 10 Mohm
* Each supply lead is near ideal unless a bench gives it a package's impedance and pad
* capacitance. The zero-volt sources read the current at each pin.
.param lead_r=1m lead_l=1p pad_c=1f
vsupply supply_source 0 {vdd}
rsupply_lead supply_source supply_lead {lead_r}
lsupply_lead supply_lead supply_pad {lead_l}
csupply_pad supply_pad 0 {pad_c}
vsupply_pin supply_pad vdd 0
rground_lead ground_pad ground_lead {lead_r}
lground_lead ground_lead 0 {lead_l}
cground_pad ground_pad 0 {pad_c}
vground_pin vss ground_pad 0
rtiming_lead timing_pad timing_lead {lead_r}
ltiming_lead timing_lead 0 {lead_l}
ctiming_pad timing_pad 0 {pad_c}
vtiming_pin vss_timing timing_pad 0
vreference reference_supply 0 {vdd}
ireference reference_supply iref 5u
rreference reference_supply iref 10meg

* static trim code through 1 kohm
.param code=16
.param trim_bit0={floor(code/1) - 2*floor(code/2)}
.param trim_bit1={floor(code/2) - 2*floor(code/4)}
.param trim_bit2={floor(code/4) - 2*floor(code/8)}
.param trim_bit3={floor(code/8) - 2*floor(code/16)}
.param trim_bit4={floor(code/16) - 2*floor(code/32)}
vtrim0 trim0_source 0 {vdd*trim_bit0}
rtrim0 trim0_source trim0 1k
vtrim1 trim1_source 0 {vdd*trim_bit1}
rtrim1 trim1_source trim1 1k
vtrim2 trim2_source 0 {vdd*trim_bit2}
rtrim2 trim2_source trim2 1k
vtrim3 trim3_source 0 {vdd*trim_bit3}
rtrim3 trim3_source trim3 1k
vtrim4 trim4_source 0 {vdd*trim_bit4}
rtrim4 trim4_source trim4 1k

* SPADs on the high-voltage supply, cathodes at vex
.include spad.spice
vexcess cathode_source 0 {vex}
rexcess cathode_source cathode 10
cexcess cathode 0 100p
xspad0 anode0 cathode photon0 spad
xspad1 anode1 cathode photon1 spad
xspad2 anode2 cathode photon2 spad
xspad3 anode3 cathode photon3 spad
xspad4 anode4 cathode photon4 spad
xspad5 anode5 cathode photon5 spad
xspad6 anode6 cathode photon6 spad
xspad7 anode7 cathode photon7 spad

* output pins, 20 fF each
cq_open0 q_open0 0 20f
cq_close0 q_close0 0 20f
cq_open1 q_open1 0 20f
cq_close1 q_close1 0 20f
cq_open2 q_open2 0 20f
cq_close2 q_close2 0 20f
cq_open3 q_open3 0 20f
cq_close3 q_close3 0 20f
cq_open4 q_open4 0 20f
cq_close4 q_close4 0 20f
cq_open5 q_open5 0 20f
cq_close5 q_close5 0 20f
cq_open6 q_open6 0 20f
cq_close6 q_close6 0 20f
cq_open7 q_open7 0 20f
cq_close7 q_close7 0 20f

* trigger through 200 ohm
rtrigger trigger_source trigger 200

xdut vdd vss vss_timing trigger iref trim0 trim1 trim2 trim3 trim4
+ anode0 anode1 anode2 anode3 anode4 anode5 anode6 anode7
+ q_open0 q_open1 q_open2 q_open3 q_open4 q_open5 q_open6 q_open7
+ q_close0 q_close1 q_close2 q_close3 q_close4 q_close5 q_close6 q_close7
+ humgate
