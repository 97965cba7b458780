# Ambrate

Ambrate is a multirate transmit clock PLL for the forwarded clock of a die-to-die link on IHP SG13G2 at 1.2 V. A 4976.64 MHz LC oscillator and one ripple divider chain give 1244.16, 622.08 or 155.52 MHz from a 155.52 MHz reference. The oscillator, the divider chain and the feedback path never change with the rate. Only the output path follows it, so power follows the rate without a relock. The rate set, the power-adaptive output path and the detector test bypass come from "A 3.3V Power Adaptive 1244 / 622 / 155 MHz PLL" (Belot, Dedieu, Dugoujon), sections 2 and 5.

```
ref_clk 155.52 MHz ─┬────────────────────► pfd ─► cp ─► lpf ─┬─ vctrl
                    │      ext_clk ──────►  ▲ (bypass)        │
                    └─► tspc ÷2 ÷2 ─► clk_log 38.88 MHz       ▼
                                        │        coil ═ vco 4976.64 MHz ◄─ band[3:0]   (vco: drawn)
                                        ▼                     │
                                      logic ◄─ vwin (cp)   cml_div2 ─► tspc ÷2 ─┬─► tspc ÷2 ─┬─► tspc ÷2 ─► tspc ÷2 ─┬─► fb
                                        ▲                                   1244.16      622.08                   155.52
                                        └── clk_fbc, fb2 ◄─ tspc ÷2 ÷2 ◄─ fb   │            │                        │
                                                                            tapbuf       tapbuf                   tapbuf
                                                                               └──────► ratemux ◄────────────────┘
                                                                                           │
                                                                                 outbuf ─► clk_out (1 pF pad)
```

Every analog block is an xschem leaf cell on sg13_lv devices, rppd and cap_cmim. The oscillator core, its bias filters and its bank are the one drawn block (marked in the diagram). `make layout` draws it in Magic and `make extract` writes its extraction with parallel fingers merged, both run by CI, and its own configuration `signoff/ambrate_vco.toml` signs off DRC, LVS and the drawn bands on that extraction (doc/layout.rst). `signoff/ambrate.toml` names the same layout and extraction for the oscillator, so every bench of it simulates the extraction. That netlist carries its own wiring, and the oscillator has no estimated wire load any more, while the other blocks keep theirs. The logic is SystemVerilog, and an edge-by-edge model in Python stands for the loop wherever a run is too long for transistors.

## Results

Every figure below comes from `.ci/run` on commit 2b5e9b9 in a clean clone with an empty HOME (2026-12-24), unless the row says otherwise. In that run every bench that holds the oscillator simulated its merged extraction (`build/extracted/vco_merged.spice` from `make extract`, named by the vco's `[[cell]]` entry in both configurations), and the other leaf cells were schematic netlists with estimated wire loads. The source column says "extracted oscillator" for those rows. signoff's own table marks such a row "met on the schematic" because the other cells of its bench are schematics, and its notes list the vco apart from them. Figures from the model are the edge model and linear loop fitted by the model bench at the same corner, on block runs that include the extracted oscillator. CI draws the buffer bench's 30 mismatch samples at typical, and the slow and fast corners there are nominal runs. `make buffer-mismatch` draws 30 samples at slow and fast outside CI; those figures come from commit 078af6f (doc/failures/buffer-duty-mismatch.md), and the buffer cells have not changed since.

| row | limit | typical | slow | fast | source | status |
|---|---|---|---|---|---|---|
| band_cover_low | at most 4.90 GHz | 4.804 | 4.870 | 4.738 | extracted oscillator, vco bench, lowest f(band, vmid) - 58 MHz | met |
| band_cover_high | at least 5.05 GHz | 5.210 | 5.324 | 5.098 | extracted oscillator, vco bench, highest f(band, vmid) + 58 MHz | met |
| band_overlap | at least 1 MHz | 93.2 | 89.0 | 96.6 | extracted oscillator, vco bench, on the same reading | met |
| drawn_band_cover_high | at least 5.05 GHz | 5.194 | 5.314 | 5.075 | extracted, drawn bench of `signoff/ambrate_vco.toml` | met |
| loop_bandwidth | 1.5 to 4 MHz | 2.49 | 2.47 | 2.53 | model, model bench, fitted on the extracted oscillator with its varactors and wiring on vctrl | met |
| loop_peaking | at most 2 dB | 1.38 | 1.22 | 1.57 | model, as above | met |
| cold_start | at most 40 us | 31.9 | 31.9 | 31.9 | model, model bench (logic around the fitted model, vco_fast through BIAS and START) | met |
| jitter | at most 1.5 ps rms, estimate | 0.798 | | | estimate, noise bench at typical on the extracted oscillator (doc/noise.rst) | met |
| jitter_stretch | at most 1.2 ps rms, estimate | 0.798 | | | estimate, same run | met (stretch row, gates nothing) |
| ref_spur | at most -40 dBc | -68.3 | -64.5 | -68.4 | extracted oscillator, spur bench with the measured Kvco and the chain's fb edge | met |
| power_1244 | at most 36 mW | 13.05 | | | extracted oscillator, power bench | met |
| power_saving_155 | at least 1.5 mW | 2.77 | | | extracted oscillator, power bench | met |
| duty_low | at least 47 % | 47.91 (30 samples; nominal 49.46) | 46.82 from make buffer-mismatch, 30 samples (nominal 49.71) | 48.64 from make buffer-mismatch, 30 samples (nominal 49.90) | schematic, buffer bench | met in CI; the slow samples are listed (buffer_mismatch_slow) |
| duty_high | at most 53 % | 50.95 (30 samples; nominal 49.60) | 52.14 from make buffer-mismatch, 30 samples (nominal 49.86) | 50.79 from make buffer-mismatch, 30 samples (nominal 50.00) | schematic, buffer bench | met |
| lock_typical | loop.locked = 1 | 1: settling offset -11.9 ps, spread 0.68 ps, correction 1.10 | | | extracted oscillator in the ten transistor cycles, fitted oscillator in the settling run | met |
| lock_corners | loop.locked = 1 at every corner | 1 | 1: offset +1.1 ps, spread 0.54 ps, correction 1.50 | 1: offset -13.9 ps, spread 0.65 ps, correction 0.97 | as above | met |
| model_agreement | at most 20 % | 8.4 (offset difference 1.2 ps) | 8.4 (-1.5 ps) | 13.0 (1.2 ps) | model against the settling run | met |
| logic_bench | 0 failures | 0 of 26 cases | | | logic around the model, on the typical, slow and fast fits | met |
| logic_reset | 0 unknown outputs | 0 | | | logic, Icarus | met |
| route_clean, slack_slow, slack_fast | flow | none | | | flow | pending: flow not built |
| bringup_cases | 0 failures | none | | | model | pending: bring-up code not built |
| pump_offset (project) | at most 20 ps | 13.8 | 9.2 | 17.2 | schematic, spur bench: offset deck driven as the settling run, read after 12 cycles, worst of vmid and vmid +- 0.22 V | met |
| offset_agreement (project) | at most 3 ps | 0.07 | 0.92 | 0.10 | schematic, loop bench: offset deck against the settling run at its lock point | met |
| pump_hold (project) | at most 10 mV | | 1.01 | 1.55 | schematic, pump_hold bench, 2 us (24 us by `make pump-hold-search`: 1.02 and 1.55 mV) | met |
| window_low, window_high (project) | at most 10 mV | 4.33 and 5.35 (30 samples) | | | schematic, pump_window bench | met |
| window_low_corners, window_high_corners (project) | at most 10 mV | 2.29 and 2.29 | 2.72 and 1.94 | 6.31 and 6.35 | schematic, pump_window bench | met |
| kvco_lock (project) | at least 215 MHz/V | 250.3 | 251.7 | 248.7 | extracted oscillator, vco bench | met |
| band_window (project) | at least 0 MHz | 21.1 | 21.8 | 19.5 | extracted oscillator, vco bench: the window's ends outside the calibrated range | met |
| vco_startup_gain (project) | at least 3 | 3.93 | 3.22 | 4.73 | extracted oscillator, vco bench | met |
| divider_count_low/high (project) | exactly 4 at codes 0 and 15 | 4 | 4 | 4 | extracted oscillator, vco bench | met |
| drawn_band_cover_low (project) | at most 4.90 GHz | 4.793 | 4.864 | 4.719 | extracted, drawn bench | met |
| drawn_band_overlap (project) | at least 1 MHz | 93.3 | 89.2 | 97.5 | extracted, drawn bench | met |
| drawn_band_window (project) | at least 0 MHz | 18.8 | 22.1 | 15.6 | extracted, drawn bench | met |
| drawn_kvco_lock (project) | at least 215 MHz/V | 256.8 | 272.1 | 233.7 | extracted, drawn bench | met |
| drawn_startup_gain (project) | at least 3 | 3.93 | 3.22 | 4.73 | extracted, drawn bench | met |
| pad_edge (project) | at most 15 % of the period | 10.43 | 14.51 | 7.57 | schematic, buffer bench (nominal) | met |
| tspc_delay_rise (project) | at most 345 ps | 145.5 | 198.4 | 109.8 | schematic | met |
| tspc_delay_fall (project) | at most 345 ps | 137.7 | 188.0 | 104.2 | schematic | met |
| tspc_duty (project) | 45 to 55 % | 48.9 | 48.6 | 49.2 | schematic | met |

`make layout-rules` found no wide-line spacing pair on the drawn oscillator, and `signoff/ambrate_vco.toml` ended SIGNOFF PASS: DRC, LVS, pex, its six rows at every corner and fault_layout. `signoff/ambrate.toml` ended SIGNOFF OPEN, with the flow and bring-up rows open as listed. All three faults were caught: fault_circuit_model by loop_peaking on the model bench, fault_logic by logic_bench and fault_layout by LVS. The gain-spread case (the model bench's fast fit with Kvco x 0.72 and Icp x 0.95) gives 1.75 MHz and 1.96 dB with the varactors and wiring in C2, on a model bench run at fast of commit 0d42dbf's tree with the wiring added (`doc/model.rst`), so it stands 0.04 dB inside the peaking row.

The noise bench's 0.798 ps splits into 0.691 ps from the oscillator (0.686 ps of it the tail's noise), 0.249 ps from the output path, 0.221 ps from the pump, 0.151 ps from the filter resistor, 0.133 ps from the detector and the loop dividers and 0.089 ps from the varactor bias. It was 0.762 ps on commit ad7aed4, before the detector's input buffers and the varactors in the loop's C2. Every noise figure is an estimate, with the reference taken as noiseless and the supply as quiet. The phase noise by source is `doc/plots/phase_noise_typical.png`, from the same run. The tail cascode's gate is filtered like the tail mirror's gate and the varactor bias (200 kOhm and 10 pF each, shorted by vco_fast through BIAS and START), which took the oscillator's part from 0.956 ps to 0.657 ps on commit ad7aed4 (doc/noise.rst).

The varactor bias is centred on the extraction (varactor channels of 0.14 um, a lower vb), so the gain at the three lock points now lies between 234 and 322 MHz/V on the drawn bench at every corner (doc/failures/vco-drawn-kvco.md). The drawn bench was also run at the five crossings of the specification's ranges on the extraction, and every drawn row held (doc/crossings.rst).

The detector's input buffers took the loop's settling offsets from -17.3 ps at typical and -17.4 ps at fast (commit ad7aed4) to -11.9 and -13.9 ps, and the offset deck, driven as the settling run, reads within 1 ps of them at each corner's lock point. pump_offset's worst, 17.2 ps at fast and vmid + 0.22 V, is the offset the loop would settle to there (design review R21, `doc/offset.rst`). The settling run itself has not been repeated at those lock points (listed as settle_off_centre). In the ten transistor cycles every fb period held 32 oscillator cycles at every corner. The cold start is the same at every corner because the logic's fixed waits and count windows set it.

The oscillator's tail runs at 6.08 mA at typical, 5.16 mA at slow and 7.13 mA at fast (vco bench), and the oscillator starts from its own enable in 2.85, 2.65 and 4.85 ns (model bench); at fast that start read 5.05 ns in CI on commit 97086be, whose decks are the same, 5.45 ns in the `make logic-cases` run that took the case fits of commit aa2851d, and 5.25 ns in CI on commit 5d0b3ba, before the oscillator's bars moved. The reference spur comes from the ripple on vctrl at the three lock points, with the Kvco measured there.

The settling run's lock transient at typical from the same run is `doc/plots/lock_transient_typical.png`, written by `benches/loop.py`.

Open items, with their reasons, are listed in `signoff/pending`, which CI prints.

### CI run time

`.ci/run` on commit 2b5e9b9 took 53.9 minutes of wall time on 8 cores with nothing else running, and 15,429 s of CPU (user 15,355 s and system 74 s, from `time`), 4.29 hours. The benches' own CPU figures (`cpu_s`, one core) were:

| bench | runs | CPU seconds |
|---|---|---|
| loop | 3 corners | 5138 (1509 to 1818 a corner) |
| buffer | 3 nominal and 30 samples | 2427 (samples 49 to 131 each) |
| model | 3 corners | 1309 (399 to 455 a corner) |
| faults | model bench at 3 corners, logic bench once | 1222 (model bench 342 to 376 a corner, logic bench 135) |
| spur | 3 corners | 1112 (347 to 388 a corner) |
| vco | 3 corners | 924 (269 to 338 a corner) |
| noise | typical | 645 |
| vco_drawn (drawn configuration) | 3 corners | 419 (125 to 150 a corner) |
| power | typical | 325 |
| logic | once | 158 |
| pump_hold, pump_window, tspc | plain decks | not printed by the decks |

The printed figures sum to 13,680 s. The other 1,749 s of the whole are the plain decks, the netlists, the tests, the layout, its extraction and its wide-line spacing check, and signoff itself. CI on commit 97086be, whose decks are the same, took 16,654 s by `time` and printed 14,797 s. CI on commit 5d0b3ba, whose benches differ from these only in the oscillator's extraction (the Metal3 bars of each row 0.015 um narrower) and the logic bench's case fits taken from it, took 9,485 s by `time` and printed 8,463 s (loop 874 to 994 s a corner, buffer samples 34 to 78 s, logic 118 s). The two runs of this session printed 1.75 and 1.62 times those CPU seconds in all, and the benches that hold no oscillator were as slow: the logic bench 158 and 190 s against 118, and the plain decks' wall time (pump_hold 467 to 552 s a corner against about 5 minutes, pump_window 18 and 19 s against about 11). The same benches printed 11,759 s in CI on commit 7f39328; CPU seconds move that much with the machine and its load. The whole is over the aim of 2.5 hours for `.ci/run` on the developer's machine, which lets a two-core machine 1.6 times slower end inside CI's 120 minutes, and the flow and the rate bench are not in it yet (listed as ci_cpu_budget). Each bench's `minutes`, a time-out in wall time for each run, is about four times its longest run in CI on commit 97086be: its `cpu_s` (model 511, loop 1770, vco 358, power 337, spur 433, noise 692, logic 190, buffer 170 and vco_drawn 187 s), and the wall time of the plain decks (pump_hold 552 s a corner, which gets 37 minutes; pump_window 18 s and tspc 2 s, which get one minute, the least whole number). In this run the longest, the loop bench at fast, used 1,818 s against its 118 minutes. `make pump-hold-search` runs the pump_hold deck through a whole search as its own bench, pump_hold_search, with 240 minutes for about an hour a corner; drift and settling_full, which CI does not run, keep the time-outs of their earlier runs, and none of the three was run this session. The drawn configuration's DRC, LVS and pex checks took 15, 6 and 6 s of wall time and fault_layout 17 s.

## Getting started

The project needs the sign-off command `signoff`, which is installed on the design machines and in CI. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

On a fresh machine, from the project's root:

| what | command |
|---|---|
| the tests | `make test` |
| the closed loop at typical, writing the lock transient to `build/plots/lock_transient.png` | `make loop-typical` |

Both install the Python packages of `requirements.txt` first. Both were tried in a fresh clone with an empty HOME: `make test` as part of CI on commit ad7aed4, and `make loop-typical` on commit 078af6f, which met lock at typical, wrote the plot and exited with 0 after 1700 CPU s of the loop bench. `make test` netlists every leaf cell from its xschem schematic, runs the logic's quarter-count test in Icarus and runs the pytest suite. CI (`.ci/run`) checks its tools, runs `make test`, draws and extracts the oscillator (`make layout`, `make extract`), checks its wide-line spacing (`make layout-rules`, which the kit's deck leaves unreported), prints `signoff/pending` and then runs `signoff run` on each configuration in `signoff/`.

Long runs are make targets outside CI, and their results are recorded in `doc/`.

| target | what it runs | record |
|---|---|---|
| `make transistor-settling STOP_US=0.4` | the whole transistor deck through the settling run at typical | `doc/transistor_settling.rst` |
| `make drift` | the band searched at one end of the supply and temperature range and its lock voltage at the other, at each process corner | `doc/drift.rst` |
| `make crossings` | each block's testbench at the crossings of the specification's ranges | `doc/crossings.rst` |
| `make logic-cases` | the model bench at typical, slow and fast, two at a time, whose fits become the logic bench's case files in `tests/cases`, each with the digest of the cells it was fitted on | the files' `source` and `cells_digest` fields |
| `make pump-hold-search` | the pump's off state through a whole band search (24 us) at slow and fast; CI's pump_hold bench runs its first 2 us | `doc/pump.rst` |
| `make gain-spread` | the model bench at fast, with Kvco x 0.72 and Icp x 0.95 in the linear loop (design review R2) | `doc/model.rst` |
| `make power-rates` | the power bench at typical in all three modes (CI runs the two that its rows read) | the power row of the results table |
| `make buffer-mismatch` | 30 buffer samples at slow and at fast | the duty rows of the results table |
| `make layout`, `make extract` | the oscillator core and bank in Magic, written to `build/layout/vco.gds` with its plot, and its extraction with parallel fingers merged, `build/extracted/vco_merged.spice` (CI runs both before sign-off) | `doc/layout.rst` |

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one xschem leaf cell for each analog block, sizes explained beside the devices |
| `layout/` | the Magic script that draws the oscillator core, and its plot script |
| `spice/` | the analog top above the leaves, the coil model, and one wire-load file for each block that is not drawn |
| `rtl/` | the logic in SystemVerilog: sequencer, band search, lock and alarm, rate change, registers |
| `benches/` | sign-off bench scripts and the plain ngspice decks they run, the cocotb cases of the logic bench (`benches/logic/`), and block testbenches that run on their own |
| `ambrate/` | measurement code, the oscillator tuning runs, the fit, the linear loop and the edge-by-edge model |
| `signoff/` | the sign-off configuration, the locked limits, the pending list, and the crossing configuration that CI does not run (`signoff/crossings/`) |
| `doc/` | design review, logic, model, drift, crossing and transistor settling records, and one note for each design failure |
| `tests/` | pytest tests, the Icarus tests of the logic (`tests/logic/`), the logic bench's case files and the fault patches (`tests/cases/`) |

## Loop

| Parameter | Value |
|---|---|
| reference, feedback divide | 155.52 MHz, 32 |
| pump current | 52 uA + 10.4 uA x trim, 83.2 uA at trim 3; cp_en low opens a switch between the pump and vctrl |
| detector | a matched two-inverter buffer on ref, fb and ext_clk ahead of the bypass select |
| window comparator | in the pump cell, vwin high while vctrl lies between 0.28 V and vdd - 0.28 V, each within 10 mV (`doc/pump.rst`) |
| filter | 13.9 kOhm rppd, 40 pF and 1.7 pF cap_cmim |
| oscillator | 16 bands of at most 33 MHz a step, code 0 highest, varactors AC-coupled, 1.105 nH coil of Q 10, tail mirror gate, tail cascode gate and varactor bias each filtered by 200 kOhm of rppd and cap_cmim |

The model bench (`benches/loop.py model`) measures the blocks at its corner through its own plain decks (pump current against vctrl, the detector's reset pulse and static offset read in the eighth cycle, the filter with the oscillator's varactor branch and wiring on vctrl (`spice/varactors.spice`), the tuning curves of the searched band and a band six codes away, the divider delays, and the start-up times), writes the fit, and computes bandwidth and peaking from the linear loop at the lock point of the searched band. `doc/model.rst` describes the fit and the edge model.

The loop bench (`benches/loop.py loop`) measures the blocks again and closes the loop in the specification's two-run form. The settling run keeps the detector, pump, filter and bias as transistors, with the first counting stage on each clock and the oscillator's varactor branch on vctrl, around a behavioural oscillator and divider chain fitted at the corner (a cubic tuning curve from the band model, and an fb edge as fast as the chain's own), with an 80 ps maximum step and a local error tolerance (trtol) of 1, which keeps it within 0.7 ps of a 10 ps step (doc/failures/cp-offset-drift.md). The first reference edge comes at a quarter period and fb follows it 100 ps late, and the run lasts 2 us. The second run is ten reference cycles of the transistor loop (`benches/whole.sp` with `outputs=0`, which keeps the tap buffers, held off, as the chain's load and leaves out the mux and the output driver), started in lock. Every divider stage is preset by .ic, so that fb first falls about 1 ns into the run and first rises near 4.3 ns, and so are vctrl, the varactor gates, vb, the tail's cascode bias and its filtered gate, iref_vco and the filtered nodes vbq and irefq, at the values that the fit's oscillator runs show once the tank runs (doc/failures/loop-vctrl-current.md). The reference is placed 30 ps ahead of the first fb edge that the fit's chain run predicts. The edge model runs the same phase step, and the two are compared by the agreement rule of `doc/model.rst`.

The loop bench also runs the spur bench's offset deck (`ambrate/offset.py`) at its own lock point, and the project row offset_agreement holds the two offsets within 3 ps, so that pump_offset reads the offset that the loop settles to. `loop.locked` (`ambrate/lock.py`) is 1 when, over the last 50 reference cycles of the settling run, the phase error at the detector's inputs stays within 2 ps of its mean and that mean is under 20 ps, and when the transistor cycles show 32 oscillator cycles in every fb period and a pump correction whose charge on the filter lies between 0.5 and 2 times Icp times the summed phase error. Figures named `loop.settle_*` come from the settling run, `loop.cycles_*` from the transistor cycles and `loop.fit_*` from the block runs that the fit uses.

The whole transistor deck with the output path costs about 12 to 18 s of one core for each ns, so a whole transistor settling run of 2 us would take seven hours or more. `make transistor-settling STOP_US=0.4` runs a shorter one, and `doc/transistor_settling.rst` records what it showed.

## Oscillator layout

The oscillator core, its bias and filters, the vb drive and the 4-bit bank are drawn by one Magic script, `layout/vco.tcl`, from the kit's device generators. The tank's axis runs down the middle, with everything on tankp to its left and its mirror image on tankn to its right. The cross-coupled pair sits on the axis below the bank, as one row of 56 fingers of 6 um a side. Its drains are taken up through Metal4 to collectors above the device, where the stack rises to the TopMetal2 rails that carry the tank over the bank and the coupling capacitors to the coil's attachment at the top edge. The tail lies below the pair. The bank's cap_cmim units hang from the rails in binary groups of one repeated unit, the varactors stand beside the coupling capacitors, and the bias row, the filter capacitors and the vb drive fill the lower part. Every device has its own guard ring, and every port and the inner nets that the benches probe are labelled on metal in the top cell. The cell is 54,285 um2. The coil stays a pi model outside the cell (`spice/coil.spice`). `doc/layout.rst` has the floorplan, the extraction and its figures.

![oscillator layout](doc/plots/vco_layout.png)

## Logic

The logic (`rtl/`) runs on clk_log, the reference divided by 4, and counts clk_fbc, the feedback divided by 4, with fb2 for quarter counts. Every logic pin but the register bus, lock and alarm, which leave the chip, meets a pin of the same name on the analog top `ambrate_analog` (`spice/ambrate_analog.spice`; the bits of band[3:0] are band0 to band3, and of seg_en[3:0] seg0 to seg3), vwin and fb2 among them, and `tests/test_analog_ports.py` compares the two port lists. It sequences bias, oscillator and band search, judges lock and loss of lock on the count accumulated since ACQUIRE, watches for a lost reference in the clk_fbc domain, changes rate in three steps under lock, and holds the register block. `doc/logic.rst` has its states, timing and registers. The logic bench (`benches/logic_bench.py`) runs the Icarus reset test, then the cocotb cases of `benches/logic/logic_cases.py`, which close the logic's loops around the edge model of `ambrate/model.py` on the fits in `tests/cases`, taken from model bench runs at typical, slow and fast by `make logic-cases`. Each fit records a digest of the leaf cells' netlists, the analog top under `spice/` and the oscillator's layout sources, and the logic bench refuses a fit whose digest differs from the tree's, so a changed cell needs `make logic-cases` again. Lock also needs vwin, the pump cell's window comparator on vctrl (0.28 V to vdd - 0.28 V), and 2^16 cycles of lock give back the single re-search that a failed relock may use (`doc/logic.rst`).

## Faults

| fault | patch | caught by |
|---|---|---|
| fault_circuit_model | the filter resistor drawn 4 um wide at the length meant for 1 um (about 3.5 kOhm) | loop_peaking on the model bench |
| fault_logic | ACQUIRE without its slip rule | logic_bench (the pinned loop 20 MHz short) |
| fault_layout | the bank switches' Via4 to their right-hand plates left out of `layout/vco.tcl` | lvs of `signoff/ambrate_vco.toml` |

Each patch is in `tests/cases/faults/`, and its first lines say it is a deliberate test bug.
