* SPAD bench model

.subckt spad anode cathode photon

* junction
* Breakdown is at zero volts here, so the testbench ties the cathode to vex.
cjunction cathode anode 300f

* breakdown switch, 500 ohm in series
* The switch is 1 S times the latch state. The state never quite reaches zero,
* so the open switch leaves about 100 Mohm.
rseries cathode mid 500
bswitch mid anode i = (v(state) + 1e-12)*v(mid,anode)

* latch state on a 1 fF node
* A photon sets it while the cathode is above the anode, and it holds while
* the switch carries more than 100 uA. Every transition is a tanh, so the
* solver never meets a corner.
cstate state 0 1f
rstate state 0 1g
bset 0 state i = 0.5m*0.25*(1+tanh((v(photon)-0.5)/0.05))*(1+tanh(v(cathode,anode)/0.02))*(1-v(state))
bhold 0 state i = 0.2m*0.5*(1+tanh((v(cathode,mid)/500-100u)/5u))*(1-v(state))
breset state 0 i = 0.1m*0.5*(1+tanh((100u-v(cathode,mid)/500)/5u))*v(state)

.ends spad
