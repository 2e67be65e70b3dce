# humgate datasheet

humgate is the detector column of a time-gated Raman line sensor in SKY130 at 1.8 V. It holds eight SPAD pixels with active quench and gated bias, and a 600 ps collection window that is trimmed once per die. You connect eight SPADs to its anodes, give it a 5 uA reference and a static trim code, and send it one trigger edge for each laser pulse. Every pixel then reports, on two output bits, whether a photon arrived inside the window.

The column is built for a spectrometer in which the Raman photons arrive within a few hundred picoseconds of the laser pulse and the fluorescence follows over nanoseconds. A short window that opens a fixed time after the trigger keeps the Raman photons and rejects most of the fluorescence.

## How it works

```
               +---------------------------------------------+
 trigger --+---| bias_driver    quench_b = buffered trigger   |---- quench_b, bias --+
           |   |                bias = trigger and not close  |                      |
           |   +---------------------------^-----------------+                      v
           |                               | win_close                  +-----------------------+
           +--> lead_delay --> win_open --> window_delay --> win_close -->| column_core           |
                    ^      (ramp, MIM)         ^  (current-starved)  |    | open and close trees  |
                    |                          |                     +--->| 8 pixels: frontend    |
 iref, trim0..4 --> trim_bias -- nbias, pbias -+                          | and two tg_dff each   |
                                                                          +-----------------------+
                                               SPADs <--> anode0..7              q_open0..7, q_close0..7
```

Between gates the quench switch of every pixel holds its anode at vdd, so the SPAD sits below breakdown. The rising trigger releases the quench and turns on the bias switch, which discharges the anode through a kit poly resistor. The SPAD then has its full excess bias. The bias switch is small and resistive on purpose, following bias plan 3 of *Effect of the timing of SPAD biasing on a time-gated SPAD array for Raman spectroscopy* (sections I and II). An avalanche while the switch is still on lifts the anode above a low-threshold skewed inverter, so the bias can stay on through the whole window and the SPAD is armed long before it.

The lead_delay block is a MIM ramp discharged by a mirror of the reference, and it opens the window about 2.2 ns after the trigger. The window delay is a current-starved line whose current is mirrored from the reference through the trim legs, and it closes the window about 600 ps later. Two matched binary trees carry both edges to the eight pixels. In each pixel two flip-flops sample the detector output at the two edges. The bias turns off after the closing edge, and the falling trigger quenches every pixel again.

| Read (q_open, q_close) | Meaning |
|---|---|
| 00 | No photon, or a photon after the window |
| 01 | A photon inside the window |
| 11 | A photon between arming and the opening |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V. vss returns the core, the bias driver, the arming discharge of the eight anodes (5.4 to 6.5 pC a gate, up to 19 mA at the pin) and the avalanche current (2.2 to 2.7 pC a detection, up to 8.5 mA with all eight pixels firing) |
| vss_timing | supply | Ground of the timing blocks (lead_delay, window_delay and trim_bias) and of their NMOS bodies. It carries only their own current, up to 3 mA. Bond it to a pin of its own and join it to vss on the board |
| trigger | input | A rising edge starts a gate. High for 20 ns typical, 8 ns to 500 ns allowed, then low for at least 10 ns. The falling edge quenches every pixel again |
| iref | input | 5 uA reference current sunk by the column into a diode-connected NMOS |
| trim0..trim4 | input | Static window trim code, trim4 the most significant bit |
| anode0..anode7 | analog | SPAD anodes. The SPAD cathodes sit at the excess bias above breakdown |
| q_open0..q_open7 | output | Flip-flop clocked by the window opening |
| q_close0..q_close7 | output | Flip-flop clocked by the window closing |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Temperature | 0 | 27 | 85 | C |
| Gate rate | | 1 | | MHz |
| Trigger high time | 8 | 20 | 500 | ns |
| Trigger low time | 10 | | | ns |
| Trigger source, as benched | | 200 ohm, 100 ps edges | | |
| Reference current iref, as benched | | 5 uA with 10 Mohm | | |
| SPAD excess bias vex, as benched | 1.4 | 1.5 | | V |
| Source of vex for the eight cathodes, as benched | | 10 ohm, with 100 pF from the cathodes to ground | | |
| Package, as benched for the supply figures | | 1 ohm, 1 nH and 1 pF on each of vdd, vss and vss_timing | | |
| Load on each output | | 20 | | fF |

The window, skew, shift and supply figures assume the 100 pF on the cathode node. With a bare 10 ohm source, eight pixels that fire together pull vex down, and through the walk with excess bias that moves the collection window. The figures also hold only once the bias has settled after power-up: gates in the first microseconds after a fast supply ramp have a wider window.

## Gate timing

All times run from the 50% point of the trigger at its pin. The figures below come from the sign-off run named under Performance, with the core simulated from its extracted layout, and give the typical value and the range over the five corners.

| Event | Typical | Range over the corners | Bench |
|---|---|---|---|
| Anode within 10% of full excess bias (armed), slowest pixel | 0.87 ns | 0.75 to 1.08 ns | anode |
| Detector output at 10% of vdd, ahead of the opening clock | 0.91 ns | 0.55 to 1.04 ns | anode |
| Collection window opens (window lead) | 2.11 ns | 1.81 to 2.45 ns | window |
| Photon to detector output at the flip-flops | 340 ps | 284 to 479 ps | window |
| Collection window width after trim | 602 ps | 602 to 657 ps | window |
| Clock edge to output pin, 10% or 90% | 531 ps | 403 to 811 ps | gate_cycle |
| Trigger fall to every anode back within 10% of vex (re-quench) | 1.31 ns | 0.90 to 1.95 ns | anode |

The collection window is the range of photon arrival times that read 01. Its edges sit about one photon-to-flip-flop delay ahead of the clock edges at the pixel, and each flip-flop adds its own capture offset, so the window benches find both edges of every pixel with photons. Read the outputs from 6 ns after the trigger's rising edge until the next trigger. The closing clock reaches the pixels at most about 3.6 ns after the trigger, and a photon that lands on the closing flip-flop's capture point reached the pin up to 1.50 ns after the clock at ss 0 C in the photon bench. Hold the trigger low for at least 10 ns, the low time that the gate-cycle and photon benches run. The anodes return to vex within 1.95 ns of the trigger's fall (anode bench, ss 0 C), but that is not the whole of it: the window delay's closing ramp must also reset, or win_close is still high when the next trigger rises, the bias turns on late and the anodes arm after the opening clock. A low time of 2 ns misreads every pixel in the next gate at tt and at ss 0 C 1.62 V.

![One gate at the typical corner](gate_waveforms.png)

The plot shows one trimmed gate at tt with a photon in the middle of pixel 0's window and pixel 1 dark. The anode of the lit pixel lifts to about 0.85 V while the bias switch holds the avalanche, and rises to the excess bias when the bias turns off after the closing edge. The outputs hold the previous read until the clocks arrive. It is made by `make doc/gate_waveforms.png`.

## Trim

The window width follows W = A / (16 + code) + B, where A is the current-starved share of the delay line and B the rest. The code adds binary trim legs of 1 to 16 units to a fixed base of 16 units. Trim is set once per die at 27 C and 1.8 V, and the width then drifts with supply and temperature by the amounts shown below.

![Window width against code](model_width_code.png)

![Window width after trim against supply and temperature](model_width_conditions.png)

Both plots give the collection window from the model, fitted to block simulations of each corner by `signoff sim signoff/humgate.toml model --samples 0` on commit 8d4e1e6 and drawn by `tools/model_sweeps.py` (`make model_sweeps` runs both). The model agrees with the whole column's collection window within 6.2 ps at the trimmed code.

### Production trim procedure

The tester scans a short laser pulse across the window at two trim codes and records the hits and shots at each delay, summed over the eight pixels. Each scan is a CSV file:

```
delay_ps,hits,shots
2000,0,8
2040,0,8
...
```

Run the procedure on the scans, giving each file with the code at which it was taken:

```
python3 -m humgate.trim_procedure 12:scan_code12.csv 28:scan_code28.csv
```

It prints the rising and falling 50% points, the width of each scan and their standard errors from the counts, fits the trim law through the widths, and prints the code whose predicted width is nearest 600 ps as its last line, `code = N`. The 50% level lies halfway between the scan's baseline and its plateau, so a scan with dark counts or a low detection efficiency is measured correctly. Each edge is fitted over its whole transition, every point weighted by its counting statistics: a clipped linear ramp where two points or more stand clear of both levels, and otherwise the centroid of the transition.

The procedure refuses a scan, prints the reason and exits with a non-zero status when:

- fewer than three points lie below the 50% level before the rising side or after the falling side (a truncated scan),
- the plateau does not stand five counting sigmas of one point above the baseline, or the scan holds more than one window,
- the header is not `delay_ps,hits,shots`, a field is missing or not a number, hits exceed shots, shots are zero, or the delays do not rise strictly,
- a code lies outside 0 to 31, is given twice, or the fitted width does not fall as the code rises.

No code is printed for a refused set of scans. When the counts are noisy, scan in steps of at most half the width of the window's edges. When the scan comes from a noiseless simulation, offset pixel k's pulse by k/8 of the step, so that the summed scan has intermediate levels on each edge and each 50% point lands within 1/16 of a step.

The trim_scan bench does exactly this in ngspice at 27 C and 1.8 V in each corner's process, in 60 ps steps, hands the scans to the command, and finds the collection window at the corner with the returned code. The window bench trims the same window from photons spread across each edge, and both choose the same code at every corner.

| Corner | Code from the procedure | Code from the window bench | Collection window at the corner with the procedure's code |
|---|---|---|---|
| tt 27 C 1.80 V | 18 | 17 | 591.1 to 591.2 ps |
| ss 0 C 1.62 V | 25 | 26 | 631.7 to 631.9 ps |
| ss 85 C 1.62 V | 25 | 26 | 659.3 to 661.0 ps |
| ff 0 C 1.98 V | 13 | 13 | 629.2 to 630.2 ps |
| ff 85 C 1.98 V | 13 | 13 | 630.2 to 631.4 ps |

The two trims agree at the fast corners and differ by one code at the others, where both predicted widths lie within a few picoseconds of half a code step from 600 ps. The window bench places the window's excess over the clock edges from the count of early reads in steps of 4 ps. The window that photons see is 16 to 28 ps wider than the difference of the clock edges at codes 12 and 28, so a code trimmed on the clock edges alone would leave it wide.

## Photon collection against bias-edge position

A photon reads 01 only if the detector output was low before the opening clock, so the bias edge must come early enough for the anode to cross the skewed inverter's threshold and for the detector output to fall. The plot shows the share of photons, spread evenly over the window, that read 01 as the bias edge moves from 3 ns before the window's opening to past its end. The points come from the drawn core alone with the bias edge driven from the testbench, and the lines from the model in `humgate/collection.py`.

![Photon collection against bias-edge position](collection.png)

The curve is a cliff rather than the gradual fall-off of Fig. 3 of *Effect of the timing of SPAD biasing on a time-gated SPAD array for Raman spectroscopy* (section III.A). The detector output falls only once the anode is within about 1% of full excess bias, so a photon that is read at all sees nearly the full excess bias, and the physical detection law (detection efficiency proportional to excess bias) drops the share by under 1% before the cliff. The bias edge must come 0.8 to 1.8 ns before the window opens. The column's own bias driver brings the edge about 0.3 ns after the trigger, which leaves at least 0.59 ns. The curve and its points were made before the detector buffer, the slower bias edge and the timing ground of this version, and have not been run again. Run `make collection` to repeat the sweep.

## Performance

Every row of the specification and of the project's own, with its limit, its worst figure over the five corners (and over the mismatch samples where the row has them), and where the figure comes from. The figures come from `signoff run signoff/humgate.toml` and `signoff run signoff/column_core.toml` in `.ci/run` on a clean clone of commit a89162b, 2026-12-21. Extracted means that column_core was simulated from its drawn layout with extracted capacitance, while the bias driver, lead delay, window delay and trim bias were simulated from their schematics with estimated wire loads. Width, lead and skew are those of the collection window, found with photons.

| Row | Limit | Worst | At | Source |
|---|---|---|---|---|
| anode_armed | at most 1.2 ns | 1.084 ns | ss 85 C | extracted |
| photon_read | at least 16 reads | 16 | every corner | extracted |
| window_width | 480 to 720 ps | 602.1 to 656.9 ps | tt, ss 85 C | extracted |
| window_width_mismatch | 480 to 720 ps | 608.7 to 677.5 ps | ss_000C_1v62 sample 17, ss_085C_1v62 sample 25 | extracted |
| lead | 1.5 to 3.3 ns | 1.807 to 2.447 ns | ff 85 C, ss 0 C | extracted |
| skew | at most 30 ps | 3.0 ps | ff 0 C | extracted, identical pixels |
| skew_mismatch | at most 30 ps | 26.8 ps | ss_000C_1v62 sample 12 | extracted |
| core_skew (drawn core alone) | at most 30 ps | 2.0 ps | ff_000C_1v98 | extracted |
| power | at most 100 uW | 66.8 uW | tt | extracted |
| main_typical | 32 reads | 32 | tt | extracted |
| main_corners | 32 reads | 32 | every corner | extracted |
| model_agreement | at most 25 ps | 6.2 ps | ss 85 C | model against the extracted collection window; `signoff sim signoff/humgate.toml model --samples 0` on commit 8d4e1e6 (see Model) |
| trim_procedure | 480 to 720 ps | 591.1 to 661.0 ps | tt, ss 85 C | extracted |
| model_yield (stretch) | at least 99.7% | 100% | both slow corners | model |
| edge_jitter (stretch) | at most 10 ps | 5.6 ps | ff 0 C | estimate from .noise, schematic timing blocks |
| detector_low (own) | at least 0.3 ns | 0.55 ns | ss 85 C | extracted |
| detector_low_mismatch (own) | at least 0.3 ns | 0.40 ns | ss_085C_1v62 sample 17 | extracted |
| trim_headroom (own) | at most code 29 | 26 | both slow corners | extracted |
| trim_headroom_mismatch (own) | at most code 29 | 28 | ss_000C_1v62 sample 14 | extracted |
| bounce_reads (own) | 24 reads | 24 | every corner | extracted |
| opening_shift (own, stretch; opening clock at the pixels, not the collection window) | at most 30 ps | 21.9 ps | ff 0 C | extracted |
| closing_shift (own, stretch; closing clock at the pixels, not the collection window) | at most 30 ps | 7.8 ps | ff 0 C | extracted |
| dark_edge_shift (own, stretch; clock edges at the pixels) | at most 10 ps | 16.6 ps, missed | ff 0 C | extracted |
| walk (own, stretch) | at most 15 ps | 48.3 ps, missed | ss 0 C | extracted |

The skew rows measure the collection window with identical pixels (skew, 0.2 to 3.0 ps, which is the measure's resolution) and in the fixed-seed samples (skew_mismatch: 7.6 to 26.8 ps at ss 0 C and 6.3 to 21.4 ps at ss 85 C). The clock pins of the same samples spread by 9.4 ps at worst, so most of the skew under mismatch is each pixel's photon lead (see Window skew). Over the 60 slow samples the chosen codes are 25 to 28, one code or more below the top of the allowed range.

## Window skew

Each pixel's collection window sits one photon lead ahead of its clock edges: the delay from the photon to the detector output at the flip-flops and the flip-flop's own capture offset. The skew across the eight pixels is therefore set by the spread of the photon lead under mismatch as much as by the clock trees. `doc/capture_budget.rst` gives every device's share at ss 0 C 1.62 V, from `make sensitivity`, and the devices that set it are sized for it:

| Device | Role | Size (um) | Share at one sigma, opening / closing (ps) |
|---|---|---|---|
| xsensen | anode threshold, LVT pull-down | 20 / 0.15 | 2.38 / 2.48 |
| xbiasres | bias resistor, high-resistance poly | 2.85 x 4.41 | 1.15 / 1.13 |
| xdetp | detector inverter, photon edge | 1.5 / 0.15 | 2.30 / 2.20 |
| xdriverp | detector buffer, rising det | 3.5 / 0.15 | 2.11 / 1.65 |
| xm1n | master forward inverter, LVT | 1.68 / 0.15 | 1.26 / 0.98 |
| xmin_p, xmin_n | master input gate | 1.68 and 1.26 / 0.15 | 1.18 and 0.51 / 0.99 and 0.33 |
| xclk1n, xclk1p | first clock inverter | 0.96 and 1.89 / 0.15 | 1.18 / 1.27 |

The flip-flop's slave takes the master through an inverter of its own, so the capture point does not depend on the last read: it moves by at most 0.61 ps between a slave left by a read of 1 and one left by a dark gate, over the five corners (rows capture_memory_open and capture_memory_close of the pixel capture bench). In 30 mismatch samples at each slow corner it moves by at most 0.93 ps, except one closing flip-flop at each corner, at 1.54 and 1.59 ps. Without that inverter it moved by 13.7 ps at ss 0 C 1.62 V.

## Power

The column draws 66.8 uW at tt, 27 C and 1.8 V with a 1 MHz gate rate and no photons, the 9 uW of the reference current included, against the 100 uW of the specification. The largest share is the lead_delay ramp's mirror leg, 19 uA that flow continuously so that the reference node is never kicked. Each gate discharges the eight anodes through vss, 5.4 to 6.5 pC, and each detection adds 2.2 to 2.7 pC from the SPAD's excess-bias supply through vss. All eight pixels firing at once draw up to 8.5 mA.

## Supplies and package

The timing blocks return on vss_timing, a ground pin of their own that carries only their own current, and their NMOS bodies sit on it. Everything that moves charge in a gate returns on vss: the arming discharge of the eight anodes at the start of every gate, dark or lit, and the avalanche current of every detection. Three MIM capacitors of 30 x 30 um (5.4 pF in all) with about 14 ohm of poly in series decouple vdd to vss_timing, and the resistor damps the ring of that capacitance with a 1 nH lead.

The supply bench puts 1 ohm, 1 nH and 1 pF of pad capacitance on each of vdd, vss and vss_timing, and compares gates at every corner:

| Figure | tt 27 C 1.80 V | ss 0 C 1.62 V | ss 85 C 1.62 V | ff 0 C 1.98 V | ff 85 C 1.98 V |
|---|---|---|---|---|---|
| Opening clock shift at the pixels (not the collection window), every pixel firing as it arms, ps | 6.5 | 0.7 | 0.8 | 21.9 | 7.0 |
| Closing clock shift at the pixels (not the collection window), every pixel firing just inside the window, ps | 5.3 | 2.5 | 3.4 | 7.8 | 7.7 |
| Dark gate's clock edges at the pixels against near-ideal leads, ps | 13.3 | 9.2 | 6.1 | 16.6 | 4.9 |
| Reads correct in the three gates, of 24 | 24 | 24 | 24 | 24 | 24 |
| Arming charge of the eight anodes, pC | 5.97 | 5.40 | 5.43 | 6.35 | 6.51 |
| Peak vss pin current, dark gate, mA | 14.7 | 11.8 | 11.2 | 18.9 | 18.1 |
| Peak vdd pin current, dark gate, mA | 4.0 | 2.6 | 2.6 | 5.3 | 5.4 |
| Peak vss_timing pin current, dark gate, mA | 1.9 | 1.3 | 1.2 | 2.9 | 2.6 |
| Largest excursion of vss, mV | 158 | 118 | 115 | 232 | 218 |
| Largest excursion of vss_timing, mV | 91 | 59 | 58 | 141 | 130 |
| Largest excursion of vss_timing against vss, mV | 152 | 118 | 112 | 215 | 195 |
| Charge per detection, pC | 2.60 | 2.73 | 2.39 | 2.40 | 2.19 |
| Peak avalanche current, all eight pixels, mA | 8.5 | 7.7 | 7.3 | 8.5 | 8.2 |

These figures assume ideal isolation between vss and vss_timing, since the supply bench has no substrate path between them yet. The bounce flips no stored read in any of these gates. The clock edges of a dark gate still move by up to 16.6 ps at the pixels against near-ideal leads, because the arming discharge rings the package leads for several nanoseconds while the lead_delay ramp runs. Keep the supply leads short and decouple vdd to vss and vdd to vss_timing on the board.

## Walk with excess bias

The collection window moves earlier as the SPAD's excess bias rises, because the avalanche lifts the anode toward a level in proportion to vex and the skewed inverter switches at a fixed fraction of it. The photon bench moves vex by 50 mV either side of the corner's value:

| Figure | tt 27 C 1.80 V | ss 0 C 1.62 V | ss 85 C 1.62 V | ff 0 C 1.98 V | ff 85 C 1.98 V |
|---|---|---|---|---|---|
| Walk of the collection window, ps per 100 mV of vex | 24.5 | 48.3 | 32.7 | 27.4 | 19.5 |

SPADs that differ in breakdown voltage sit at excess biases that differ by the same amount, since their cathodes share one supply. A spread of breakdown voltage across the eight SPADs therefore adds skew to the collection window: a spread of 50 mV peak to peak adds about 12 ps at tt and up to 24 ps at ss 0 C, on top of the skew rows. The aim of 15 ps per 100 mV is not met (`doc/failures/pixel-walk.rst`).

## Layout

![The drawn column core](column_core_layout.png)

The column core measures 79.3 x 225.0 um. The eight pixels sit at a 25 um pitch, and the open and close trees run as a mirrored pair in a channel to their left, with a vss shield between them. `make doc/column_core_layout.png` renders the picture from the GDS that `make layout` writes.

## Model

`humgate/model.py` gives the width and position of each pixel's collection window against supply, temperature, trim code and mismatch for one process corner, from parameters that the model bench fits to block simulations at that corner. The width of pixel j is

W_j = A / (16 + code) + B + C_j + K_close - K_open + D + P_j

where A and B come from lead_delay, trim_bias and window_delay simulated together at codes 8 and 24, C_j is the difference of the close and open trees' delays from the drawn core, K_open and K_close are the capture offsets of the two edges, D is the die's mismatch and P_j the pixel's. A capture offset is how far the collection edge lies after the clock pin's edge less the photon-to-flip-flop delay: a flip-flop still takes a detector edge that reaches it some picoseconds after its clock pin, more so on the slower closing clock. The model bench places both in the drawn core with photons spread across each edge, the closing one at codes 8 and 24, whose law it follows, and the opening one at code 24, since lead_delay is not trimmed. Each term is simulated on a grid of 1.62, 1.8 and 1.98 V by 0, 27 and 85 C and interpolated quadratically between. The mismatch sigmas come from fixed-seed mismatch copies of the blocks and of the drawn core. Trim is applied as on a tester, from the mean collection window width of the eight pixels at 27 C and 1.8 V with a measurement error of up to 5 ps. The window lead of pixel j is the delay to the open tree's root and on to its clock pin, less its photon-to-flip-flop delay, plus K_open.

The model bench trims the whole column on the collection window as the window bench does, finds every pixel's collection window at the corner with photons, and compares the model's width with it at the column's code. The table comes from `signoff sim signoff/humgate.toml model --samples 0` on commit 8d4e1e6, 2026-12-21.

| Figure | tt 27 C 1.80 V | ss 0 C 1.62 V | ss 85 C 1.62 V | ff 0 C 1.98 V | ff 85 C 1.98 V |
|---|---|---|---|---|---|
| Width error against the column's collection window at its code, ps | 1.5 | 5.0 | 6.2 | 4.3 | 3.4 |
| Code, column's trim on the collection window / model's own trim | 17 / 17 | 26 / 26 | 26 / 26 | 13 / 14 | 13 / 14 |
| Collection window less the clock-edge difference, model / column, ps | 19.3 / 21.1 | 27.2 / 28.0 | 25.2 / 24.8 | 18.1 / 19.3 | 15.0 / 17.3 |
| Capture offset at the corner, opening / closing at the column's code, ps | 8.5 / 27.8 | 1.0 / 28.2 | 11.0 / 36.2 | 9.0 / 27.1 | 14.0 / 29.0 |
| Die sigma of A / of B at the corner, ps | 295 / 5.1 | 321 / 7.4 | 266 / 8.9 | 315 / 5.3 | 255 / 4.3 |
| Pixel sigma, ps | 3.4 | 6.4 | 5.0 | 2.6 | 2.1 |
| Yield of 10,000 drawn dies, % | 100 | 100 | 100 | 100 | 100 |
| Edge jitter estimate, closing edge / opening edge / width, ps rms | 5.4 / 5.3 / 0.8 | 5.4 / 5.4 / 0.5 | 4.8 / 4.8 / 0.5 | 5.6 / 5.5 / 0.9 | 4.9 / 4.8 / 0.9 |
| Window lead, model / column, ns | 2.107 / 2.107 | 2.448 / 2.447 | 2.282 / 2.281 to 2.282 | 1.886 / 1.885 to 1.888 | 1.806 / 1.807 to 1.808 |

The collection window that photons see is 17 to 28 ps wider than the difference of the clock edges at the pixels, and the model's capture offsets give 15 to 27 ps of it. The rest of the width error is the clock-edge part, whose trim law is fitted at codes 8 and 24.

The edge jitter is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so each ramp is held at its reader's switching point and .noise gives the current noise into it, integrated over the ramp time as a charge error, and the reader's input noise over the ramp's slew. The lead_delay ramp dominates, because it runs at only 19 uA for 1.5 ns, while the window ramps carry about 64 uA for under 0.3 ns.
