Pixel flip-flop capture points with a SPAD model

.include $ROOT/bench/spad.spice

* Every time counts from t0. The photon time is moved by the control block.
.param t0 = 1n
.param tphoton = 3n

* wire loads of the drawn core, from its extraction
.param cw_det = 13.0f cw_pin = 4.0f cw_stem = 12.0f cw_limb = 18.4f
.param cw_clkb = 8.1f cw_clki = 6.6f cw_master = 5.0f cw_master_b = 4.3f cw_master_fb = 1.7f
.param cw_isolated = 1.5f cw_slave = 4.6f cw_slave_b = 2.0f cw_slave_fb = 1.5f cw_q = 1.8f cw_qb = 1.8f
.param cw_sense = 6.1f cw_tail = 4.2f cw_anode = 11.3f cw_out = 4.7f
.param cw_early = 4.3f cw_det_b = 3.6f

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0
vcathode cathode_supply 0 {vex}
rcathode cathode_supply cathode 10
ccathode cathode 0 10p

* bench inverter
.subckt bench_inverter in out vdd vss wn=1 wp=2
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends bench_inverter

* bench line driver, source behind 100 ohm, four tapered inverters, wire load
.subckt bench_driver in out vdd vss wn=2 wp=4 cline=50f
rsource in in_r 100
xinv1 in_r mid1 vdd vss bench_inverter wn=0.42 wp=0.84
xinv2 mid1 mid2 vdd vss bench_inverter wn={max(wn/9, 0.42)} wp={max(wp/9, 0.84)}
xinv3 mid2 mid3 vdd vss bench_inverter wn={max(wn/3, 0.42)} wp={max(wp/3, 0.84)}
xinv4 mid3 out vdd vss bench_inverter wn={wn} wp={wp}
cline out vss {cline}
.ends bench_driver

* Clock path with the tree's last three stages, copied from the column core. The limb
* also drives the neighbour's leaf, which loads a second flip-flop.
.subckt bench_clock in out vdd vss
rsource in in_r 100
xfirst in_r trunk vdd vss bench_inverter wn=0.5 wp=1
xbranch_n limb trunk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xbranch_p limb trunk vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
climb limb vss {cw_limb}
xlimb_n stem limb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlimb_p stem limb vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
cstem stem vss {cw_stem}
xleaf_n out stem vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleaf_p out stem vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cpin out vss {cw_pin}
xtwin_n twin stem vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtwin_p twin stem vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
ctwin twin vss {cw_pin}
xtwin_ff vss twin twin_q vdd vss tg_dff
.ends bench_clock

* quench release, bias on, clock edges
vquench quench_src 0 pwl(0 0 {t0-90p} 0 {t0-70p} {vdd})
vbias bias_src 0 pwl(0 0 {t0+100p} 0 {t0+120p} {vdd})
vclkopen open_src 0 pwl(0 0 {t0+2.4n} 0 {t0+2.42n} {vdd})
vclkclose close_src 0 pwl(0 0 {t0+3.0n} 0 {t0+3.02n} {vdd})
xdquench quench_src quench_b vdd vss bench_driver wn=1 wp=2 cline=40f
xdbias bias_src bias vdd vss bench_driver wn=10 wp=20 cline=80f
xdopen open_src clk_open vdd vss bench_clock
xdclose close_src clk_close vdd vss bench_clock

* pixel under test and its SPAD
vphoton photon 0 pwl(0 0 {tphoton} 0 {tphoton+5p} 1 {tphoton+20p} 1 {tphoton+25p} 0)
xspad anode cathode photon spad
xpix anode quench_b bias clk_open clk_close q_open q_close vdd vss pixel
cq_open q_open vss 20f
cq_close q_close vss 20f

* lumped wiring inside the pixel
canode anode vss {cw_anode}
cdet xpix.det vss {cw_det}
csense xpix.xfe.sense vss {cw_sense}
cearly xpix.xfe.det_early vss {cw_early}
cdet_b xpix.xfe.det_b vss {cw_det_b}
ctail xpix.xfe.tail vss {cw_tail}
cout_open q_open vss {cw_out}
cout_close q_close vss {cw_out}
cq_int_open xpix.q_open_int vss {cw_q}
cq_int_close xpix.q_close_int vss {cw_q}
cq_b_open xpix.q_open_b vss {cw_qb}
cq_b_close xpix.q_close_b vss {cw_qb}
.subckt ff_wires clkb clki master master_b master_fb isolated slave slave_b slave_fb vss
cclkb clkb vss {cw_clkb}
cclki clki vss {cw_clki}
cmaster master vss {cw_master}
cmaster_b master_b vss {cw_master_b}
cmaster_fb master_fb vss {cw_master_fb}
cisolated isolated vss {cw_isolated}
cslave slave vss {cw_slave}
cslave_b slave_b vss {cw_slave_b}
cslave_fb slave_fb vss {cw_slave_fb}
.ends ff_wires
xwires_open xpix.xff_open.clkb xpix.xff_open.clki xpix.xff_open.master xpix.xff_open.master_b
+ xpix.xff_open.master_fb xpix.xff_open.isolated xpix.xff_open.slave xpix.xff_open.slave_b xpix.xff_open.slave_fb vss ff_wires
xwires_close xpix.xff_close.clkb xpix.xff_close.clki xpix.xff_close.master xpix.xff_close.master_b
+ xpix.xff_close.master_fb xpix.xff_close.isolated xpix.xff_close.slave xpix.xff_close.slave_b xpix.xff_close.slave_fb vss ff_wires
xwires_open_twin xdopen.xtwin_ff.clkb xdopen.xtwin_ff.clki xdopen.xtwin_ff.master xdopen.xtwin_ff.master_b
+ xdopen.xtwin_ff.master_fb xdopen.xtwin_ff.isolated xdopen.xtwin_ff.slave xdopen.xtwin_ff.slave_b xdopen.xtwin_ff.slave_fb vss ff_wires
xwires_close_twin xdclose.xtwin_ff.clkb xdclose.xtwin_ff.clki xdclose.xtwin_ff.master xdclose.xtwin_ff.master_b
+ xdclose.xtwin_ff.master_fb xdclose.xtwin_ff.isolated xdclose.xtwin_ff.slave xdclose.xtwin_ff.slave_b xdclose.xtwin_ff.slave_fb vss ff_wires

* Start every slave from a set read, since the operating point can leave a latch anywhere.
* At the supply it holds a dark gate's read, at 0 V a read of 1.
.param slave_start = {vdd}
.ic v(xpix.xff_open.slave)={slave_start} v(xpix.xff_close.slave)={slave_start}
.ic v(xdopen.xtwin_ff.slave)={slave_start} v(xdclose.xtwin_ff.slave)={slave_start}

.control
save v(vdd) v(photon) v(xpix.det) v(clk_open) v(clk_close) v(q_open) v(q_close)
save v(xpix.xff_open.clki) v(xpix.xff_open.clkb) v(xpix.xff_open.master)

* find the clock edges at the pins and the clock phase edge
tran 10p 5n
meas tran topen when v(clk_open)=0.5*v(vdd)[0] rise=1
meas tran tclose when v(clk_close)=0.5*v(vdd)[0] rise=1
meas tran tclki10 when v(xpix.xff_open.clki)=0.1*v(vdd)[0] rise=1 td=3.2n
meas tran tclki90 when v(xpix.xff_open.clki)=0.9*v(vdd)[0] rise=1 td=3.2n
let clki_edge_ps = (tclki90-tclki10)*1e12
echo "clki_edge_ps = $&clki_edge_ps"
set topen = $&topen
set tclose = $&tclose

* time the detector with a photon 100 ps ahead of the opening clock
let trial = $topen - 100e-12
alterparam tphoton = $&trial
reset
tran 10p 5n
meas tran tphoton_edge when v(photon)=0.5 rise=1
meas tran tdet when v(xpix.det)=0.5*v(vdd)[0] rise=1
let photon_to_det_ps = (tdet-tphoton_edge)*1e12
echo "photon_to_det_ps = $&photon_to_det_ps"
let delay = tdet-tphoton_edge
set delay = $&delay

* Bisect the photon time for each flip-flop to 0.1 ps, first after a dark gate and then after
* a read of 1. The early bound must read 1 and the late bound 0, or the figure is left out
* and the row fails.
let supply_value = v(vdd)[0]
set supply_value = $&supply_value
foreach last_read 0 1
  if $last_read eq 0
    alterparam slave_start = $supply_value
  else
    alterparam slave_start = 0
  end
  foreach index 0 1
    if $index eq 0
      set edge = open
      set tclock = $topen
    else
      set edge = close
      set tclock = $tclose
    end
    let stop = 1e-9*ceil(($tclock + 2e-9)*1e9)
    let read_at = stop - 10e-12
    set stop = $&stop
    set read_at = $&read_at
    let early = $tclock - $delay - 150e-12
    let late = $tclock - $delay + 100e-12
    set pass_at = $&early
    set fail_at = $&late
    set valid = 1

    * check both bounds
    alterparam tphoton = $pass_at
    reset
    tran 10p $stop
    meas tran qend find v(q_$edge) at=$read_at
    meas tran tdet when v(xpix.det)=0.5*v(vdd)[0] rise=1
    meas tran tpin when v(clk_$edge)=0.5*v(vdd)[0] rise=1
    meas tran tphoton_edge when v(photon)=0.5 rise=1
    let offset = (tpin-tdet)*1e12
    set capture = $&offset
    let lead = (tpin-tphoton_edge)*1e12
    set photon_lead = $&lead
    if qend lt 0.5*v(vdd)[0]
      set valid = 0
      echo "pixel_capture: $edge flip-flop misses a photon 150 ps ahead of its capture point"
    end
    alterparam tphoton = $fail_at
    reset
    tran 10p $stop
    meas tran qend find v(q_$edge) at=$read_at
    if qend gt 0.5*v(vdd)[0]
      set valid = 0
      echo "pixel_capture: $edge flip-flop takes a photon 100 ps after its capture point"
    end

    * bisect, keeping the offset of the latest photon that was taken
    repeat 12
      let trial = 0.5*($pass_at + $fail_at)
      set trial_value = $&trial
      alterparam tphoton = $trial_value
      reset
      tran 10p $stop
      meas tran qend find v(q_$edge) at=$read_at
      if qend gt 0.5*v(vdd)[0]
        meas tran tdet when v(xpix.det)=0.5*v(vdd)[0] rise=1
        meas tran tpin when v(clk_$edge)=0.5*v(vdd)[0] rise=1
        meas tran tphoton_edge when v(photon)=0.5 rise=1
        let offset = (tpin-tdet)*1e12
        set capture = $&offset
        let lead = (tpin-tphoton_edge)*1e12
        set photon_lead = $&lead
        set pass_at = $trial_value
      else
        set fail_at = $trial_value
      end
    end
    let bracket = ($fail_at - $pass_at)*1e12
    echo "pixel_capture: after a read of $last_read, $edge bracket $&bracket ps, offset $capture ps, photon lead $photon_lead ps"

    * report the dark start, and the move of the photon lead after a read of 1
    if $valid eq 1
      if $last_read eq 0
        if $index eq 0
          echo "capture_open_ps = $capture"
          echo "photon_open_ps = $photon_lead"
          set dark_open = $photon_lead
        else
          echo "capture_close_ps = $capture"
          echo "photon_close_ps = $photon_lead"
          set dark_close = $photon_lead
        end
      else
        if $index eq 0
          let memory = $photon_lead - $dark_open
          echo "memory_open_ps = $&memory"
        else
          let memory = $photon_lead - $dark_close
          echo "memory_close_ps = $&memory"
        end
      end
    end
  end
end
.endc
.end
