* humgate detector column

* The leaf blocks come from their own files, which a bench includes beside this one.

.subckt humgate vdd vss vss_timing trigger iref trim0 trim1 trim2 trim3 trim4
+ anode0 anode1 anode2 anode3 anode4 anode5 anode6 anode7
+ q_open0 q_open1 q_open2 q_open3 q_open4 q_open5 q_open6 q_open7
+ q_close0 q_close1 q_close2 q_close3 q_close4 q_close5 q_close6 q_close7

* gating and timing blocks
xbias trigger_bias win_close_bias quench_b_core bias_core vdd vss bias_driver
xlead trigger_lead iref win_open vdd vss_timing lead_delay
xwin win_open win_close nbias pbias vdd vss_timing window_delay
xtrim iref trim0 trim1 trim2 trim3 trim4 nbias pbias vdd vss_timing trim_bias

xcore win_open_core win_close_core quench_b_core bias_core
+ anode0 anode1 anode2 anode3 anode4 anode5 anode6 anode7
+ q_open0 q_open1 q_open2 q_open3 q_open4 q_open5 q_open6 q_open7
+ q_close0 q_close1 q_close2 q_close3 q_close4 q_close5 q_close6 q_close7
+ vdd vss_core column_core

* return the core on its own strap
* The strap carries the arming discharge of the eight anodes, up to 19 mA at its peak, and
* up to 9 mA of avalanche current. The timing blocks return on the vss_timing pin and
* share neither the strap nor the pin, so the bounce of vss reaches them only through vdd.
rground_core vss_core vss 0.1

* decouple the timing ground
* Three 30 um MIMs, 5.4 pF in all, hold the timing supply to about 12 mV while the
* closing driver puts 65 fC onto its tree root. With the 1 nH lead of vss_timing they
* resonate near 2 GHz, so 14 ohm of poly (about sqrt(L/C)) in series damps the ring that
* the arming discharge starts through vdd.
xdecap_damp vdd decap_top sky130_fd_pr__res_generic_po w=4 l=1.2
xdecap0 decap_top vss_timing sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap1 decap_top vss_timing sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap2 decap_top vss_timing sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* estimated wire loads, met2 at 0.2 fF/um and 0.1 ohm/um
* trigger pin to the driver and to lead_delay, 40 um each
rtrig_bias trigger trigger_bias 4
ctrig_bias trigger_bias vss 8f
rtrig_lead trigger trigger_lead 4
ctrig_lead trigger_lead vss 8f

* window edges to the tree roots, 60 um each and equal, so both edges see the same wire
rwin_open win_open win_open_core 6
cwin_open win_open_core vss 12f
rwin_close win_close win_close_core 6
cwin_close win_close_core vss 12f

* closing edge to the bias driver, 40 um
rclose_bias win_close win_close_bias 4
cclose_bias win_close_bias vss 8f

.ends humgate
