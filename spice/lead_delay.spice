* Lead delay

.subckt lead_delay trigger iref win_open vdd vss

* The window lead is one ramp, a MIM node precharged while the trigger is low and discharged by
* a mirror leg of the reference. The leg current is steered, never switched off. It
* flows through the ramp until the ramp is read and through the dump path after that, so
* the leg drain moves by under 0.2 V and the shared iref node is not kicked. A switched
* leg left iref disturbed for tens of ns and opened the next gate 170 ps early.

* precharge the ramp
* one small gate on the trigger pin
xprecharge ramp trigger vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* The MIM returns to vdd, the rail that the reader's PMOS switches against, so a
* step on vss during the ramp does not move the crossing. It sets 2.3 ns at tt
* together with the reader gate.
xramp_cap vdd ramp sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8

* mirror the reference, three times the 40 unit fingers of trim_bias
* The ramp's crossing time wanders with the leg's shot noise integrated over 1.5 ns. At
* one times the reference the opening edge had 10 ps rms of jitter from .noise. The leg is
* tripled and the MIM enlarged to keep the ramp time, for 5 ps and 19 uW more.
xleg tail iref vss vss sky130_fd_pr__nfet_01v8 w=240 l=2 nf=120 ad=34.8 as=35.38 pd=274.8 ps=279.38

* steer the leg current
xsteer_ramp ramp running tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_dump vdd done tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* read the ramp
* The reader NMOS is 1 um long so that its pull-down, which grows with the supply,
* stays weak beside the PMOS. At 0.3 um the window lead rose 1.5 ns per volt at slow NMOS.
* The pull-down below closes the loop once the ramp is read, which sharpens the edge.
* It must stay much weaker than the precharge so the low-trigger state is the only DC
* solution.
xdone_n done ramp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdone_p done ramp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlatch ramp done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* buffer onto win_open
xrunning_n running done vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrunning_p running done vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xopen_n win_open running vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xopen_p win_open running vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends lead_delay
