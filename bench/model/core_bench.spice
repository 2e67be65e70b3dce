* Drawn core driven at its roots

* One column_core with its SPADs and 20 fF pin loads. The root nets are driven from their
* sources through 50 ohm, so a replayed block edge reaches the root within about 1 ps.
* The bias and quench lines are driven through 100 ohm, near the output resistance of the
* bias driver's last stages.
.subckt model_core open_source close_source quench_source bias_source
+ photon0 photon1 photon2 photon3 photon4 photon5 photon6 photon7 cathode vdd vss

ropen open_source win_open 50
rclose close_source win_close 50
rquench quench_source quench_b 100
rbias bias_source bias 100

xcore win_open win_close quench_b bias anode0 anode1 anode2 anode3 anode4 anode5 anode6 anode7
+ q_open0 q_open1 q_open2 q_open3 q_open4 q_open5 q_open6 q_open7
+ q_close0 q_close1 q_close2 q_close3 q_close4 q_close5 q_close6 q_close7 vdd vss column_core

xspad0 anode0 cathode photon0 spad
xspad1 anode1 cathode photon1 spad
xspad2 anode2 cathode photon2 spad
xspad3 anode3 cathode photon3 spad
xspad4 anode4 cathode photon4 spad
xspad5 anode5 cathode photon5 spad
xspad6 anode6 cathode photon6 spad
xspad7 anode7 cathode photon7 spad

cq_open0 q_open0 vss 20f
cq_open1 q_open1 vss 20f
cq_open2 q_open2 vss 20f
cq_open3 q_open3 vss 20f
cq_open4 q_open4 vss 20f
cq_open5 q_open5 vss 20f
cq_open6 q_open6 vss 20f
cq_open7 q_open7 vss 20f
cq_close0 q_close0 vss 20f
cq_close1 q_close1 vss 20f
cq_close2 q_close2 vss 20f
cq_close3 q_close3 vss 20f
cq_close4 q_close4 vss 20f
cq_close5 q_close5 vss 20f
cq_close6 q_close6 vss 20f
cq_close7 q_close7 vss 20f

.ends model_core
