# humgate

humgate is the detector column of a time-gated Raman line sensor in SKY130 at 1.8 V. It holds eight SPAD pixels with active quench and gated bias, and a 600 ps collection window that is trimmed once per die. A rising trigger releases the quench of every pixel and turns on its bias switch. Two timed edges then open and close the window, and each pixel records its detector output at both edges, so a photon inside the window reads 01.

The bias switch is small and resistive by design, following bias plan 3 of *Effect of the timing of SPAD biasing on a time-gated SPAD array for Raman spectroscopy* (sections I and II). An avalanche while the switch is still on lifts the anode above a low-threshold skewed inverter, so the bias can stay on through the whole window and every SPAD is fully armed long before the window opens.

```
               +---------------------------------------------+
 trigger --+---| bias_driver    quench_b = buffered trigger   |---- quench_b, bias --+
           |   |                bias = trigger and not close  |                      |
           |   +---------------------------^-----------------+                      v
           |                               | win_close                  +-----------------------+
           +--> lead_delay --> win_open --> window_delay --> win_close -->| column_core           |
                    ^      (inverters, MIM)    ^  (current-starved)  |    | open and close trees  |
                    |                          |                     +--->| 8 pixels: frontend    |
 iref, trim0..4 --> trim_bias -- nbias, pbias -+                          | and two tg_dff each   |
                                                                          +-----------------------+
                                               SPAD bench models <--> anode0..7      q_open0..7, q_close0..7
```

The column core (the eight pixels, their bias and quench lines and the two clock trees) is drawn in Magic from the kit's device generators and is simulated from its extracted layout. The timing blocks are still schematics with estimated wire loads.

## Getting started

On a fresh machine with the tools below, these two commands do all the set-up:

```
make          # the whole column through four gates at the typical corner, with its 32 reads
make test     # the Python tests, then signoff run on every configuration in signoff/
```

Both draw the column core first (`make layout`, which writes `build/layout/column_core.gds`). `make test` installs the Python packages in `requirements.txt`, runs the tests and then `signoff run` on `signoff/humgate.toml` and `signoff/column_core.toml`. CI (`.ci/run`) runs `make test` too, after it has printed the open items of `signoff/pending`, and prints the wall time.

## Results

The figures below come from `signoff run signoff/humgate.toml` and `signoff run signoff/column_core.toml` of 2026-12-20 on this machine, with column_core simulated from its extracted layout (capacitance only) and the bias driver, lead delay, window delay and trim bias from their schematics with estimated wire loads. The worst value is taken over the five corners and, for the mismatch rows, over 30 samples at each slow corner.

| Row | Limit | Worst | At | Status |
|---|---|---|---|---|
| anode_armed | at most 1.2 ns | 1.024 ns | ss_085C_1v62 | met, extracted core |
| photon_read | at least 16 reads | 16 | every corner | met, extracted core |
| window_width | 480 to 720 ps | 602.4 to 656.5 ps | tt_027C_1v80, ss_085C_1v62 | met, extracted core |
| window_width_mismatch | 480 to 720 ps | 610.4 to 676.6 ps | ss_085C_1v62 sample 14 | met, extracted core |
| lead | 1.5 to 3.3 ns | 2.188 to 2.480 ns | ff_000C_1v98, ss_000C_1v62 | met, extracted core |
| skew | at most 30 ps | 0.019 ps | ss_000C_1v62 | met, extracted core |
| skew_mismatch | at most 30 ps | 9.34 ps | ss_000C_1v62 sample 12 | met, extracted core |
| core_skew | at most 30 ps | 0.020 ps | ss_000C_1v62 | met, drawn core alone |
| power | at most 100 uW | 45.7 uW | tt_027C_1v80 | met, extracted core |
| main_typical | 32 reads | 32 | tt_027C_1v80 | met, extracted core |
| main_corners | 32 reads | 32 | every corner | met, extracted core |
| model_agreement | at most 25 ps | not measured | | open, the model is not built |
| trim_procedure | 480 to 720 ps | not measured | | open, the trim procedure is not built |
| model_yield (stretch) | at least 99.7% | not measured | | open, the model is not built |
| edge_jitter (stretch) | at most 10 ps | not measured | | open, the model is not built |
| opening_shift (stretch, own) | at most 30 ps | 35.3 to 69.9 ps | ff_085C_1v98, ss_000C_1v62 | missed, see below |

The drawn core passes Magic's and KLayout's DRC with no error and matches its schematic in LVS (540 devices, 30 ports). It measures 77.0 x 225.0 um, 17,325 um2, and carries 1565 fF of extracted wiring capacitance. `doc/column_core_layout.png` shows it, rendered by `make doc/column_core_layout.png` from the GDS of the same run.

The same run prints the figures that cover the design review (`doc/design_review.rst`):

| Figure | Bench | tt 27 C 1.80 V | ss 0 C 1.62 V | ss 85 C 1.62 V | ff 0 C 1.98 V | ff 85 C 1.98 V |
|---|---|---|---|---|---|---|
| Lift margin over the detector threshold, eight avalanches on one vex source (R1, F3), mV | photon | 298 | 264 | 339 | 224 | 321 |
| Detector low before the clock opening, worst pixel (R2), ns | anode | 1.04 | 0.68 | 0.63 | 1.31 | 1.22 |
| Photon to flip-flop input, worst pixel (R3), ps | photon | 245 | 336 | 288 | 232 | 208 |
| Trim code chosen at 27 C and 1.8 V (R7, F6) | window | 19 | 26 | 26 | 16 | 16 |
| Clock edge to output pin at 50%, worst (F1), ps | gate_cycle | 435 | 694 | 665 | 312 | 322 |
| Clock edge to output pin at 10% or 90%, worst (F1), ps | gate_cycle | 521 | 775 | 752 | 397 | 404 |
| Opening shift with all eight pixels firing during arming (F2), ps | supply | 64.8 | 69.9 | 61.6 | 66.9 | 35.3 |
| Charge per detection (F3), pC | supply | 2.59 | 2.70 | 2.45 | 2.43 | 2.30 |
| Peak avalanche current, all eight pixels (F3), mA | supply | 8.57 | 7.70 | 7.22 | 8.61 | 8.21 |
| Slowest clock edge to pin of the photons stepped onto the closing capture point (F4), ps | photon | 550 | 1434 | 1059 | 364 | 435 |
| Resolution time constant fitted over photons 0.3 to 10 ps before capture (F4), ps | photon | 35 | 122 | 122 | 11 | 42 |

The two F4 rows come from `signoff sim signoff/humgate.toml photon` of the same day, run at the five corners after the bench began to print the slowest delay. The other photon figures of that run equal those above.

Over the 60 mismatch samples at the slow corners the chosen codes are 25 to 28. The open items stand in `signoff/pending`, and `signoff run signoff/humgate.toml` ends in SIGNOFF OPEN until they are built.

The opening shift misses its aim of 30 ps. With 1 ohm and 1 nH in each supply lead, the avalanche current of eight pixels lifts the chip's ground by about 9 mV for as long as the avalanches last, and the window lead moves by about 5 ps per mV of that step. The core and the timing blocks already return on separate straps, but they share the ground pin. `doc/failures/timing-supply-coupling.rst` lists what was tried.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V. vss also returns the avalanche current, 2.3 to 2.7 pC a detection and up to 8.6 mA with all eight pixels firing |
| trigger | input | A rising edge starts a gate. High for 20 ns typical, 8 ns to 500 ns allowed. The falling edge quenches every pixel again |
| iref | input | 5 uA reference current sunk by the column into a diode-connected NMOS |
| trim0..trim4 | input | Static window trim code, trim4 the most significant bit |
| anode0..anode7 | analog | SPAD anodes |
| q_open0..q_open7 | output | Flip-flop clocked by the window opening |
| q_close0..q_close7 | output | Flip-flop clocked by the window closing |

A pixel reads 00 with no photon or with a photon after the window, 01 with a photon inside the window, and 11 with a photon between arming and the opening. Read the outputs from 6 ns after the trigger's rising edge until the next trigger.

The read time rests on these figures. The closing clock reaches the pixels at most 3.44 ns after the trigger (ss 0 C: lead 2.48 ns, photon-to-flip-flop delay 0.34 ns, width 0.62 ns). A photon that lands close to the closing flip-flop's capture point leaves it metastable for a while, and the slowest of the photons that the photon bench steps to within about 0.02 ps of that point reached the pin 1.43 ns after the clock at ss 0 C. A read at 6 ns leaves 1.1 ns beyond that, about nine of the fitted time constants. The fit comes from a transient of the whole column, which resolves such delays only coarsely, so treat it as an estimate.

## Layout

`layout/column_core.tcl` draws the core and `layout/pixel.tcl` the pixel cell that it steps eight times at the 25 um pitch. Both place the kit's device generators and paint their own wires, and `make layout` runs them in Magic. The two clock trees run in a channel left of the pixels, the close tree a mirror of the open tree about the column's middle, with a shield of vss metal between their long runs. Every leaf wire carries 3.97 fF of extracted capacitance, within 0.003 fF of the others. The vss strap is 4 um of metal4 from every pixel to the port, since it carries the avalanche return of all eight pixels.

## Files

| Path | Contents |
|---|---|
| `spice/` | One block a file: `pixel_frontend`, `tg_dff`, `pixel`, `column_core`, `bias_driver`, `lead_delay`, `window_delay`, `trim_bias`, and the top cell `humgate` with estimated wire loads |
| `layout/` | The Magic scripts of the pixel cell and the column core |
| `bench/` | The sign-off benches, the shared column fixture and the SPAD bench model `spad.spice` |
| `bench/blocks/` | Block testbenches used while sizing each block (`make blocks`) |
| `bench/crossed/` | The configuration of the crossed corners (`make crossed`) |
| `humgate/` | Python used by the benches: the ngspice session, waveform measurements, the trim arithmetic and the flip-flop resolution fit |
| `signoff/` | The sign-off configurations, the locked limits and the list of open items |
| `tools/` | The layout picture |
| `doc/` | The design review table, the crossed corners, the layout picture and the notes on design failures |
| `tests/` | Tests of the Python code and the planted faults |

## Tools

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off command. Its last line decides, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending` |
| ngspice 45 with `libngspice` | Every simulation. The command benches drive the shared library so that a trim search keeps its mismatch sample |
| Magic | Draws the core from the kit's device generators. `signoff` runs Magic, KLayout and Netgen for DRC, LVS and extraction |
| SKY130 (`sky130A` under `PDK_ROOT`) | Devices and models, loaded by `signoff` from `libs.tech/combined` |
| Python 3 with pytest | Bench scripts and their tests. The layout picture needs the `klayout` module of `$PYTHON_EXE` |

## Verification

Every row of the specification is judged by `signoff run signoff/humgate.toml` at five corners: typical, ss at 1.62 V and ff at 1.98 V, each at 0 C and 85 C. The benches drive the trigger through 200 ohm with 100 ps edges, feed iref from a 5 uA source with 10 Mohm, load every output with 20 fF and tie the SPAD cathodes to the corner's excess bias through 10 ohm. The photon, gate-cycle and window benches trim the column at 27 C and 1.8 V in the corner's own process first, then run at the corner's supply and temperature with that code.

| Bench | Kind | Rows | What it does |
|---|---|---|---|
| anode | deck | anode_armed | One dark gate. Each pixel's time to 10% of vex, and the margin from the detector output falling to the opening clock |
| photon | command | photon_read | Measures each pixel's photon-to-flip-flop delay, then lights every pixel 100 ps into the collection window and mid-window. Also the lift margin from operating points of eight sustained avalanches on one vex source and of the skewed inverter, and the closing flip-flop's resolution from photons stepped onto its capture point |
| gate_cycle | command | main_typical, main_corners | Four gates 40 ns apart after a settling gate, each pixel seeing no photon, an early, an inside and a late photon in turn. Also the worst delay from a clock edge to an output pin |
| window | command | window_width, window_width_mismatch, lead, skew, skew_mismatch | Trim search, then widths, leads and skew at the corner's supply and temperature, in one ngspice session |
| power | deck | power | Two 1 us gates with a 1 ns step limit between edges, power over the second plus the reference |
| supply | deck | opening_shift | A dark gate, then a gate in which all eight pixels fire during arming, with 1 ohm and 1 nH in each supply lead. Opening shift, charge per detection and peak avalanche current |

`signoff run signoff/column_core.toml` judges the drawn core alone: DRC in Magic and KLayout, LVS, capacitance extraction, and the row core_skew from the core bench, a deck that drives both window edges through 200 ohm into two-inverter drivers with 100 ps edges, with SPAD models on the anodes and 20 fF on each output.

The collection window is the range of photon times that read 01. Its edges sit one photon-to-flip-flop delay ahead of the clock edges at each pixel, so the benches measure the clock edges and that delay in the same run, and place photons against the collection window.

Each configuration plants its own fault. `tests/faults/bias_pullup_tenth.patch` draws the bias line driver's pull-up at a tenth of its width, which row anode_armed catches (1.54 ns at worst, at ss_000C_1v62). `tests/faults/tree_lane_via.patch` stops the via loop of the tree lanes one stub short, which LVS of the core catches.

`make crossed` runs the column and block benches at eighteen crossings of process, supply, temperature and passives that the specification's ranges allow, and `doc/crossed_corners.rst` records the result.

In the local run behind the results table, the spec check of `signoff/humgate.toml` took 1776 s of wall time on 8 cores while `make crossed` ran beside it, and the analog configuration of the core about a minute. The longest single runs are the photon benches, about 5 minutes at the slow corners, most of it the sweep onto the closing flip-flop's capture point.
