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

`doc/datasheet.md` is the user guide: ports, operating conditions, gate timing, the trim procedure and how to run it, every row with its worst figure, and the main curves.

The column core (the eight pixels, their bias and quench lines and the two clock trees) is drawn in Magic from the kit's device generators and is simulated from its extracted layout. The timing blocks are still schematics with estimated wire loads. They return on a ground pin of their own, vss_timing, so that the arming discharge and the avalanche current, which return on vss, move the window little.

## Results

The figures below come from `signoff run signoff/humgate.toml` and `signoff run signoff/column_core.toml` in `.ci/run` on a clean clone of commit a89162b on 2026-12-21, with column_core simulated from its extracted layout (capacitance only) and the bias driver, lead delay, window delay and trim bias from their schematics with estimated wire loads. Both configurations end in SIGNOFF PASS, with the stretch rows dark_edge_shift and walk printed as missed. The worst value is taken over the five corners and, for the mismatch rows, over 30 samples at each slow corner. Width, lead and skew are those of the collection window, found with photons at both edges of every pixel. `doc/datasheet.md` gives the same table with the typical figures and the curves.

| Row | Limit | Worst | At | Status |
|---|---|---|---|---|
| anode_armed | at most 1.2 ns | 1.084 ns | ss_085C_1v62 | met, extracted core |
| photon_read | at least 16 reads | 16 | every corner | met, extracted core |
| window_width | 480 to 720 ps | 602.1 to 656.9 ps | tt_027C_1v80, ss_085C_1v62 | met, extracted core |
| window_width_mismatch | 480 to 720 ps | 608.7 to 677.5 ps | ss_000C_1v62 sample 17, ss_085C_1v62 sample 25 | met, extracted core |
| lead | 1.5 to 3.3 ns | 1.807 to 2.447 ns | ff_085C_1v98, ss_000C_1v62 | met, extracted core |
| skew | at most 30 ps | 3.0 ps | ff_000C_1v98 | met, extracted core, identical pixels |
| skew_mismatch | at most 30 ps | 26.8 ps | ss_000C_1v62 sample 12 | met, extracted core |
| core_skew | at most 30 ps | 2.0 ps | ff_000C_1v98 | met, drawn core alone |
| power | at most 100 uW | 66.8 uW | tt_027C_1v80 | met, extracted core |
| main_typical | 32 reads | 32 | tt_027C_1v80 | met, extracted core |
| main_corners | 32 reads | 32 | every corner | met, extracted core |
| model_agreement | at most 25 ps | 6.2 ps | ss_085C_1v62 | met, model against the extracted core's collection window; `signoff sim signoff/humgate.toml model --samples 0` on commit 8d4e1e6 |
| trim_procedure | 480 to 720 ps | 591.1 to 661.0 ps | tt_027C_1v80, ss_085C_1v62 | met, extracted core |
| model_yield (stretch) | at least 99.7% | 100% | both slow corners | met, model |
| edge_jitter (stretch) | at most 10 ps | 5.6 ps | ff_000C_1v98 | met, estimate from .noise |
| detector_low (own) | at least 0.3 ns | 0.55 ns | ss_085C_1v62 | met, extracted core |
| detector_low_mismatch (own) | at least 0.3 ns | 0.40 ns | ss_085C_1v62 sample 17 | met, extracted core |
| trim_headroom (own) | at most code 29 | 26 | both slow corners | met, extracted core |
| trim_headroom_mismatch (own) | at most code 29 | 28 | ss_000C_1v62 sample 14 | met, extracted core |
| bounce_reads (own) | 24 reads | 24 | every corner | met, extracted core |
| opening_shift (own, stretch; opening clock at the pixels, not the collection window) | at most 30 ps | 21.9 ps | ff_000C_1v98 | met, extracted core |
| closing_shift (own, stretch; closing clock at the pixels, not the collection window) | at most 30 ps | 7.8 ps | ff_000C_1v98 | met, extracted core |
| dark_edge_shift (own, stretch; clock edges at the pixels) | at most 10 ps | 16.6 ps | ff_000C_1v98 | missed, open |
| walk (own, stretch) | at most 15 ps | 48.3 ps | ss_000C_1v62 | missed, open |

The commits after a89162b change documents, the wording of one reason in `signoff/pending`, and the model bench, which now takes the tree delays at both fit codes from its armed photon runs. Row model_agreement above comes from the model bench at the five corners on commit 8d4e1e6 (1.5 to 6.2 ps, as in the run on a89162b). The fault figures below are those of the run on a89162b.

The skew of the collection window under mismatch is 7.6 to 26.8 ps over the 30 samples at ss 0 C and 6.3 to 21.4 ps at ss 85 C, where the clock pins of the same runs spread by 9.4 ps at worst. It missed its row at 42.3 ps before the flip-flop stopped remembering its last read and the pixel was sized from a one-at-a-time mismatch budget (`doc/failures/pixel-dff-capture-spread.rst`, `doc/capture_budget.rst`). Four samples at ss 0 C lie over 22.5 ps, because the detector path's spread, 4.2 ps sigma, is still over its budget of 2.8 ps.

The drawn core passes Magic's and KLayout's DRC with no error and matches its schematic in LVS. It measures 79.3 x 225.0 um, 17,842 um2, and carries 1710 fF of extracted wiring capacitance. `doc/column_core_layout.png` shows it, rendered by `make doc/column_core_layout.png` from the GDS that `make layout` writes.

## Getting started

On a fresh machine with the tools below, these two commands do all the set-up:

```
make          # the whole column through four gates at the typical corner, with its 32 reads
make test     # the Python tests, then signoff run on every configuration in signoff/
```

Both draw the column core first (`make layout`, which writes `build/layout/column_core.gds`). `make test` installs the Python packages in `requirements.txt`, runs the tests and then `signoff run` on `signoff/humgate.toml` and `signoff/column_core.toml`. CI (`.ci/run`) runs `make test` too, after it has printed the open items of `signoff/pending`, and prints the wall time.

`make datasheet` runs the longer sweeps behind the datasheet's plots (the model at every corner, the photon collection sweep, one gate's waveforms and the layout picture) and writes them to `doc/`. It installs matplotlib for the plot scripts. `python3 -m humgate.trim_procedure` is the production trim command, described in the datasheet.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V. vss returns the core, the bias driver, the arming discharge of the eight anodes in every gate and the avalanche current of every detection |
| vss_timing | supply | Ground of lead_delay, window_delay and trim_bias and of their NMOS bodies, which carries only their own current. Bond it to a pin of its own |
| trigger | input | A rising edge starts a gate. High for 20 ns typical, 8 ns to 500 ns allowed, then low for at least 10 ns. The falling edge quenches every pixel again |
| iref | input | 5 uA reference current sunk by the column into a diode-connected NMOS |
| trim0..trim4 | input | Static window trim code, trim4 the most significant bit |
| anode0..anode7 | analog | SPAD anodes |
| q_open0..q_open7 | output | Flip-flop clocked by the window opening |
| q_close0..q_close7 | output | Flip-flop clocked by the window closing |

A pixel reads 00 with no photon or with a photon after the window, 01 with a photon inside the window, and 11 with a photon between arming and the opening. Read the outputs from 6 ns after the trigger's rising edge until the next trigger.

The read time rests on these figures. The closing clock reaches the pixels at most about 3.55 ns after the trigger (ss 0 C: collection window opening 2.45 ns, photon-to-flip-flop delay 0.48 ns, width 0.63 ns). A photon that lands close to the closing flip-flop's capture point leaves it metastable for a while, and the slowest of the photons that the photon bench steps to within about 0.02 ps of that point reached the pin 1.50 ns after the clock at ss 0 C. A read at 6 ns leaves about 0.95 ns beyond that, about seven of the 126 ps time constants fitted there. The fit comes from a transient of the whole column, which resolves such delays only coarsely, so treat it as an estimate. Hold the trigger low for at least 10 ns, the low time that the gate-cycle and photon benches run. The slowest anode takes 1.95 ns from the trigger's fall to return within 10% of vex (ss 0 C), but the window delay's closing ramp must also reset before the next trigger, and a low time of 2 ns misreads every pixel in the next gate at tt and at ss 0 C 1.62 V.

## Layout

`layout/column_core.tcl` draws the core and `layout/pixel.tcl` the pixel cell that it steps eight times at the 25 um pitch. Both place the kit's device generators and paint their own wires, and `make layout` runs them in Magic. The two clock trees run in a channel left of the pixels, the close tree a mirror of the open tree about the column's middle, with a shield of vss metal between their long runs. Every leaf wire carries 3.96 fF of extracted capacitance, within 0.003 fF of the others. The vss strap is 4 um of metal4 from every pixel to the port, since it carries the avalanche return of all eight pixels.

## Files

| Path | Contents |
|---|---|
| `spice/` | One block a file: `pixel_frontend`, `tg_dff`, `pixel`, `column_core`, `bias_driver`, `lead_delay`, `window_delay`, `trim_bias`, and the top cell `humgate` with estimated wire loads |
| `layout/` | The Magic scripts of the pixel cell and the column core |
| `bench/` | The sign-off benches, the shared column fixture and the SPAD bench model `spad.spice` |
| `bench/blocks/` | Block testbenches used while sizing each block (`make blocks`), and the pixel's one-at-a-time mismatch budget (`make sensitivity`) |
| `bench/crossed/` | The configuration of the crossed corners (`make crossed`) |
| `bench/collection/` | The drawn core alone with the bias edge swept, and the collection model beside it (`make collection`) |
| `bench/waveforms/` | One trimmed gate at tt for the datasheet's waveform plot (`make doc/gate_waveforms.png`) |
| `bench/model/` | Netlist pieces of the model bench: the tree-root loads and the drawn core driven at its roots |
| `humgate/` | The window model (`model.py`), the production trim procedure (`trim_procedure.py`), the edge-jitter estimate (`jitter.py`), the photon-collection model (`collection.py`), and the Python that the benches share: the ngspice session, the whole-column runs, the collection-window edge search (`edges.py`), waveform and supply measurements, the trim arithmetic and the flip-flop resolution fit |
| `signoff/` | The sign-off configurations, the locked limits and the list of open items |
| `tools/` | The datasheet's plots: layout picture, gate waveforms, model sweeps and the collection curve |
| `doc/` | The datasheet with its plots, the design review table, the crossed corners, the pixel's capture budget and the notes on design failures |
| `tests/` | Tests of the Python code, their inputs in `tests/cases/` (the tester scans in `tests/cases/scans/`), and the planted faults |

## Tools

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off command. Its last line decides, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending` |
| ngspice 45 with `libngspice` | Every simulation. The command benches drive the shared library so that a trim search keeps its mismatch sample |
| Magic | Draws the core from the kit's device generators. `signoff` runs Magic, KLayout and Netgen for DRC, LVS and extraction |
| SKY130 (`sky130A` under `PDK_ROOT`) | Devices and models, loaded by `signoff` from `libs.tech/combined` |
| Python 3 with pytest and NumPy | Bench scripts, the model and their tests. The layout picture needs the `klayout` module of `$PYTHON_EXE`, and the other plots need matplotlib (`pip install matplotlib`), which CI does not use |

## Verification

Every row of the specification is judged by `signoff run signoff/humgate.toml` at five corners: typical, ss at 1.62 V and ff at 1.98 V, each at 0 C and 85 C. The benches drive the trigger through 200 ohm with 100 ps edges, feed iref from a 5 uA source with 10 Mohm, load every output with 20 fF and tie the SPAD cathodes to the corner's excess bias through 10 ohm, with 100 pF from the cathodes to ground. The window, skew, shift and supply figures assume that capacitor. The window figures hold once the bias has settled after power-up; gates in the first microseconds after a fast supply ramp have a wider window. The photon, gate-cycle and window benches trim the column at 27 C and 1.8 V in the corner's own process first, then run at the corner's supply and temperature with that code.

| Bench | Kind | Rows | What it does |
|---|---|---|---|
| anode | deck | anode_armed, detector_low | One dark gate with the trigger high for the least allowed 8 ns. Each pixel's time to 10% of vex, the margin from the detector output at 10% of vdd to the opening clock, and the re-quench time from the trigger's fall to the anode back within 10% of vex |
| photon | command | photon_read, walk | Measures each pixel's photon-to-flip-flop delay, then lights every pixel 100 ps into the collection window and mid-window. Also the lift margin from operating points of eight sustained avalanches on one vex source and of the skewed inverter, the closing flip-flop's resolution from photons stepped onto its capture point, and the walk of the photon-to-flip-flop delay with vex moved 50 mV either side |
| gate_cycle | command | main_typical, main_corners | Four gates 20 ns apart after a settling gate, each pixel seeing no photon, an early, an inside and a late photon in turn. Also the worst delay from a clock edge to an output pin |
| window | command | window_width, window_width_mismatch, lead, skew, skew_mismatch, detector_low_mismatch, trim_headroom, trim_headroom_mismatch | Trim on the collection window at 27 C and 1.8 V, then both edges of every pixel's collection window at the corner's supply and temperature, found with photons, in one ngspice session. Widths, leads and skew are those of the collection window |
| power | deck | power | Two 1 us gates with a 1 ns step limit between edges, power over the second plus the reference |
| supply | command | opening_shift, closing_shift, dark_edge_shift | Five single gates, with 1 ohm, 1 nH and 1 pF on each of vdd, vss and vss_timing: a dark gate with near-ideal leads and one with the package, every pixel firing as it arms, every pixel firing just inside the collection window. Shifts of the clock edges at the pixels (not of the collection window), reads, pin currents, ground excursions, arming charge and charge per detection |
| model | command | model_agreement, model_yield, edge_jitter | Fits the window model to block simulations at the corner (timing blocks on a grid of supply and temperature at codes 8 and 24, the drawn core driven by the blocks' root edges with photons placed across both edges for their capture offsets, fixed-seed mismatch copies of both), trims the whole column on the collection window, finds every pixel's collection window at the corner with photons and compares the model's width with it, draws 10,000 dies for the yield, and estimates the edge jitter from .noise |
| trim_scan | command | trim_procedure | Scans a photon across the window at codes 12 and 28 in 60 ps steps at 27 C and 1.8 V, pixel k's photon k/8 of a step late, writes the scans in the tester's format, runs `python3 -m humgate.trim_procedure` on them, and finds the collection window at the corner with the code it returns |

`signoff run signoff/column_core.toml` judges the drawn core alone: DRC in Magic and KLayout, LVS, capacitance extraction, and the row core_skew from the core bench, which drives the quench, bias and both window edges through 200 ohm into two-inverter drivers with 100 ps edges, with SPAD models on the anodes and 20 fF on each output, and finds both edges of every pixel's collection window with photons.

The collection window is the range of photon times that read 01. Its edges sit about one photon-to-flip-flop delay ahead of the clock edges at each pixel, and each flip-flop adds its own capture offset. The window, trim_scan and core benches find both edges of every pixel with photons (`humgate/edges.py`): the eight pixels' photons are first spread across an edge, where the count of early reads places the pixels' common offset, and each pixel then bisects its own edge to 1 ps, all eight in parallel in one ngspice session. The shared pass places the offset in steps of its spacing, 4 ps for the trim's excess over the clock edges and 2 ps at the corner. A read that contradicts another of the same pixel by more than 1 ps stops the search, and every read waits until the master and the slave of each flip-flop read stand within 10% of a rail, running on to the read-out time where a photon close to a capture point has left one undecided. With identical pixels (no mismatch) the skew reads 0.2 to 3.0 ps over the five corners, which is the measure's resolution. The photon and gate-cycle benches place their photons from the clock edges and each pixel's detector delay in the same run.

Every column bench and the core bench start each flip-flop's slave from a dark gate's read with an `.ic`, since an operating point can leave a latch anywhere, and each dark gate that places the clock edges checks that it leaves the slaves there.

Each configuration plants its faults. `tests/faults/bias_pullup_tenth.patch` draws the bias line driver's pull-up at a tenth of its width, which row anode_armed catches (1.27 to 2.42 ns, over 1.2 ns at every corner). `tests/faults/trim_leg_copied.patch` copies the trim leg of bit 3 from the line above it, at half its width, so the width no longer follows the trim law that the model fits at codes 8 and 24. Row model_agreement catches it where the column's trim lands on a code whose bit 3 is off: 39.5 ps at tt_027C_1v80 (code 22), 67.0 ps at ff_000C_1v98 and 61.7 ps at ff_085C_1v98 (code 18), against 25 ps, while the slow corners, trimmed to code 30, stay at 17.7 and 21.2 ps. `tests/faults/tree_lane_via.patch` stops the via loop of the tree lanes one stub short, which LVS of the core catches.

`make crossed` runs the column and block benches at sixteen crossings of process, supply, temperature and passives that the specification's ranges allow, and `doc/crossed_corners.rst` records the result.

In the CI run behind the results table, `.ci/run` took 2817 s of wall time on 8 cores, of which the spec check of `signoff/humgate.toml` took 1786 s and its two faults 929 s, and the checks of `signoff/column_core.toml` about 110 s. This is over the 30 minute aim. The window bench's 65 runs take most of it: together 1337 whole-column transients (14 to 28 a run) at 6.6 s each, 8,798 s in all. The model bench took 460 to 503 s at each corner, 300 s of it placing the capture offsets. Each finds 16 collection-window edges to 1 ps, and 125 of its probes ran on to the read-out time because a flip-flop was still undecided 1.2 ns after its clock. The longest single runs are the trim scans (46 to 50 transients each) and the window samples, 4 to 6 minutes each.
