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

## Getting started

On a fresh machine with the tools below, these two commands do all the set-up:

```
make          # the whole column through four gates at the typical corner, with its 32 reads
make test     # the Python tests, then signoff run on every configuration in signoff/
```

`make test` installs the Python packages in `requirements.txt`, runs the tests and then `signoff run`. CI (`.ci/run`) runs `make test` too, after it has printed the open items of `signoff/pending`, and prints the wall time.

## Results

Every figure below comes from the schematic netlists with estimated wire loads (no layout is drawn yet), in the run `signoff run signoff/humgate.toml` that `.ci/run` made on a clean clone on 2026-12-19. The worst value is taken over the five corners and, for the mismatch row, over 30 samples at each slow corner.

| Row | Limit | Worst | At | Status |
|---|---|---|---|---|
| anode_armed | at most 1.2 ns | 0.864 ns | ss_085C_1v62 | met, schematic |
| photon_read | at least 16 reads | 16 | every corner | met, schematic |
| window_width | 480 to 720 ps | 601.0 to 655.6 ps | tt_027C_1v80, ss_085C_1v62 | met, schematic |
| window_width_mismatch | 480 to 720 ps | 606.0 to 669.8 ps | ss_000C_1v62, ss_085C_1v62 sample 14 | met, schematic |
| lead | 1.5 to 3.3 ns | 2.356 to 2.533 ns | ff_000C_1v98, ss_085C_1v62 | met, schematic |
| skew | at most 30 ps | 0.01 ps | ss_085C_1v62 | met, schematic (symmetric trees, no mismatch) |
| power | at most 100 uW | 42.8 uW | tt_027C_1v80 | met, schematic |
| main_typical | 32 reads | 32 | tt_027C_1v80 | met, schematic |
| main_corners | 32 reads | 32 | every corner | met, schematic |
| model_agreement | at most 25 ps | not measured | | open, the model is not built |
| trim_procedure | 480 to 720 ps | not measured | | open, the trim procedure is not built |
| model_yield (stretch) | at least 99.7% | not measured | | open, the model is not built |
| edge_jitter (stretch) | at most 10 ps | not measured | | open, the model is not built |

The same run prints the figures that cover the design review (`doc/design_review.rst`):

| Figure | Bench | tt 27 C 1.80 V | ss 0 C 1.62 V | ss 85 C 1.62 V | ff 0 C 1.98 V | ff 85 C 1.98 V |
|---|---|---|---|---|---|---|
| Lift margin over the skewed inverter threshold (R1), mV | photon | 254 | 223 | 301 | 181 | 280 |
| Detector low before the clock opening, worst pixel (R2), ns | anode | 1.56 | 1.27 | 1.27 | 1.76 | 1.76 |
| Photon to flip-flop input, worst pixel (R3), ps | photon | 227 | 338 | 264 | 215 | 179 |
| Trim code chosen at 27 C and 1.8 V (R7) | window | 20 | 27 | 27 | 17 | 17 |

Over the 60 mismatch samples at the slow corners the chosen codes are 26 to 29. The open items stand in `signoff/pending`, and `signoff run` ends in SIGNOFF OPEN until they are built.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| trigger | input | A rising edge starts a gate. High for 20 ns typical, 8 ns to 500 ns allowed. The falling edge quenches every pixel again |
| iref | input | 5 uA reference current sunk by the column into a diode-connected NMOS |
| trim0..trim4 | input | Static window trim code, trim4 the most significant bit |
| anode0..anode7 | analog | SPAD anodes |
| q_open0..q_open7 | output | Flip-flop clocked by the window opening |
| q_close0..q_close7 | output | Flip-flop clocked by the window closing |

A pixel reads 00 with no photon or with a photon after the window, 01 with a photon inside the window, and 11 with a photon between arming and the opening. The outputs are valid from 0.3 ns after the closing edge until the next gate opens.

## Files

| Path | Contents |
|---|---|
| `spice/` | One block a file: `pixel_frontend`, `tg_dff`, `pixel`, `column_core`, `bias_driver`, `lead_delay`, `window_delay`, `trim_bias`, and the top cell `humgate` with estimated wire loads |
| `bench/` | The sign-off benches, the shared column fixture and the SPAD bench model `spad.spice` |
| `bench/blocks/` | Block testbenches used while sizing each block |
| `humgate/` | Python used by the benches: the ngspice session, waveform measurements and the trim arithmetic |
| `signoff/` | The sign-off configuration, the locked limits and the list of open items |
| `doc/` | The design review table and the notes on design failures |
| `tests/` | Tests of the Python code |

## Tools

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off command. Its last line decides, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending` |
| ngspice 45 with `libngspice` | Every simulation. The command benches drive the shared library so that a trim search keeps its mismatch sample |
| SKY130 (`sky130A` under `PDK_ROOT`) | Devices and models, loaded by `signoff` from `libs.tech/combined` |
| Python 3 with pytest | Bench scripts and their tests |

## Verification

Every row of the specification is judged by `signoff run signoff/humgate.toml` at five corners: typical, ss at 1.62 V and ff at 1.98 V, each at 0 C and 85 C. The benches drive the trigger through 200 ohm with 100 ps edges, feed iref from a 5 uA source with 10 Mohm, load every output with 20 fF and tie the SPAD cathodes to the corner's excess bias through 10 ohm.

| Bench | Kind | Rows | What it does |
|---|---|---|---|
| anode | deck | anode_armed | One dark gate. Each pixel's time to 10% of vex, and the margin from the detector output falling to the opening clock |
| photon | command | photon_read | Measures each pixel's photon-to-flip-flop delay, then lights every pixel 100 ps into the collection window and mid-window. Also the lift margin from operating points of a sustained avalanche and of the skewed inverter |
| gate_cycle | command | main_typical, main_corners | Four gates 40 ns apart after a settling gate, each pixel seeing no photon, an early, an inside and a late photon in turn |
| window | command | window_width, window_width_mismatch, lead, skew | Trim search at 27 C and 1.8 V in the corner's own process, then widths, leads and skew at the corner's supply and temperature, in one ngspice session |
| power | deck | power | Two 1 us gates with a 1 ns step limit between edges, power over the second plus the reference |

The collection window is the range of photon times that read 01. Its edges sit one photon-to-flip-flop delay ahead of the clock edges at each pixel, so the benches measure the clock edges and that delay in the same run, and place photons against the collection window.

In the run behind the results table, the spec check of the sign-off took 250 s of wall time on 8 cores, and `make test` as a whole 252 s (187 s in an earlier run of the same netlists, with the same figures). The longest single runs are the gate-cycle benches, about 30 s at the typical corner.
