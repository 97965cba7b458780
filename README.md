# Ambrate

Ambrate is a multirate transmit clock PLL for the forwarded clock of a die-to-die link on IHP SG13G2 at 1.2 V. A 4976.64 MHz LC oscillator and one ripple divider chain give 1244.16, 622.08 or 155.52 MHz from a 155.52 MHz reference. The oscillator, the divider chain and the feedback path never change with the rate. Only the output path follows it, so power follows the rate without a relock. The rate set, the power-adaptive output path and the detector test bypass come from "A 3.3V Power Adaptive 1244 / 622 / 155 MHz PLL" (Belot, Dedieu, Dugoujon), sections 2 and 5.

```
ref_clk 155.52 MHz ─┬──────────────► pfd ─► cp ─► lpf ─┬─ vctrl
                    │   ext_clk ────►  ▲ (bypass)       │
                    └─► tspc ÷2 ÷2 ─► clk_log 38.88 MHz  ▼
                                         coil ═ vco 4976.64 MHz ◄─ band[3:0]
                                                        │
                      cml_div2 ─► tspc ÷2 ─┬─► tspc ÷2 ─┬─► tspc ÷2 ─► tspc ÷2 ─┬─► fb ─► pfd
                                       1244.16      622.08                  155.52
                                           │            │                       │
                                        tapbuf       tapbuf                  tapbuf
                                           └─────────► ratemux ◄────────────────┘
                                                          │
                                                outbuf ─► clk_out (1 pF pad)
```

## Results

Every figure below comes from `.ci/run` on commit 2272751 in a clean clone (2026-12-20), at the corners named, on the schematic netlists of the leaf cells with estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout, and no figure comes from the model, which is not built yet.

| row | limit | figure | source | status |
|---|---|---|---|---|
| band_cover_low | at most 4.90 GHz | 4.534 (fast), 4.580 (slow), 4.574 (typical) | schematic | met |
| band_cover_high | at least 5.05 GHz | 5.403 (fast), 5.759 (slow), 5.591 (typical) | schematic | met |
| band_overlap | at least 1 MHz | 110 (fast), 105 (slow), 110 (typical) | schematic | met |
| loop_bandwidth | 1.5 to 4 MHz | none | model | pending: model not built |
| loop_peaking | at most 2 dB | none | model | pending: model not built |
| cold_start | at most 40 us | none | model | pending: model and logic not built |
| jitter | at most 1.5 ps rms, estimate | none | estimate | pending: noise bench not built |
| jitter_stretch | at most 1.2 ps rms, estimate | none | estimate | not measured (stretch row, gates nothing): noise bench not built |
| ref_spur | at most -40 dBc | none | schematic | pending: spur bench not built |
| power_1244 | at most 36 mW | 10.52 mW (typical) | schematic | met |
| power_saving_155 | at least 1.5 mW | 2.74 mW (typical; 155.52 MHz mode 7.78 mW) | schematic | met |
| duty_low | at least 47 % | none | schematic | pending: buffer bench not built |
| duty_high | at most 53 % | none | schematic | pending: buffer bench not built |
| lock_typical | loop.locked = 1 | 1: static offset -7.1 ps, spread 0.07 ps, 32 cycles in every fb period, right sign | schematic, two-run form | met |
| lock_corners | loop.locked = 1 at every corner | 1 at typical, no figure at slow and fast | schematic, two-run form | pending: no operating point at slow and fast |
| model_agreement | at most 20 % | none | model against schematic | pending: model not built |
| logic_bench | 0 failures | none | logic | pending: logic not built |
| logic_reset | 0 unknown outputs | none | logic | pending: logic not built |
| route_clean | 0 violations | none | flow | pending: flow not built |
| slack_slow | at least 0 ns | none | flow | pending: flow not built |
| slack_fast | at least 0 ns | none | flow | pending: flow not built |
| bringup_cases | 0 failures | none | model | pending: bring-up code not built |
| kvco_lock (project) | at least 215 MHz/V | 213.8 (fast), 259.7 (slow), 242.1 (typical) | schematic | pending: fast misses by 1.2 MHz/V |
| divider_count_low/high (project) | exactly 4 at codes 0 and 15 | 4 at every corner | schematic | met |
| tspc_delay_rise (project) | at most 345 ps | 109.8 (fast), 200.1 (slow), 146.9 (typical) | schematic | met |
| tspc_delay_fall (project) | at most 345 ps | 104.2 (fast), 190.3 (slow), 139.6 (typical) | schematic | met |
| tspc_duty (project) | 45 to 55 % | 49.2 (fast), 48.9 (slow), 49.1 (typical) | schematic | met |

The lock transient of that run's settling run at typical is in `doc/plots/lock_transient_typical.png`, written by `benches/loop.py`. The settling run's phase error settled within 1 ps of its final value 1.49 us after the step. The ten transistor cycles started 27 ps late and ended 101 ps late, because the whole deck ran about 6 MHz below the fitted lock frequency, and the pump put 1.3 mV onto the filter's inner node against it.

Open items, with their reasons, are listed in `signoff/pending`, which CI prints.

## Getting started

The project needs the sign-off command `signoff`, which is installed on the design machines and in CI. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

On a fresh machine, from the project's root:

| what | command |
|---|---|
| the closed loop at typical, writing the lock transient to `build/plots/lock_transient.png` | `make loop-typical` |
| the tests | `make test` |

`make test` netlists every leaf cell from its xschem schematic and runs the pytest suite of the measurement code. CI (`.ci/run`) installs the Python packages of `requirements.txt`, runs `make test`, prints `signoff/pending` and then `signoff run signoff/ambrate.toml`.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one xschem leaf cell for each analog block, sizes explained beside the devices |
| `spice/` | the analog top above the leaves, the coil model, and one wire-load file for each block |
| `benches/` | sign-off benches (`loop.py`, `vco.py`, `power.py`, `tspc_div2_tb.sp`), block testbenches run by hand, and the behavioural development deck |
| `ambrate/` | measurement code and the deck builders the benches share |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, transistor settling record, notes on the logic and the model to come, and one note for each design failure |
| `tests/` | pytest tests of the measurement code on synthetic edges |

## Loop

| Parameter | Value |
|---|---|
| reference, feedback divide | 155.52 MHz, 32 |
| pump current | 52 uA + 10.4 uA x trim, 83.2 uA at trim 3 |
| filter | 13.9 kOhm rppd, 40 pF and 1.7 pF cap_cmim |
| oscillator | 16 bands, code 0 highest, 1.2 nH coil of Q 10 |

CI closes the loop in the two-run form at each corner. The settling run keeps the detector, pump, filter and bias as transistors and replaces the oscillator and the divider chain by a behavioural model fitted to their transistor runs at that corner (a quadratic tuning curve from five points of the preset band, and the sum of the stage delays). It starts 100 ps from lock and runs 2.5 us. The second run is ten reference cycles of the whole transistor deck, started in lock: a prerun with no reference edge finds the first fb edge, and the reference's first edge is then placed 30 ps ahead of it, with vctrl preset at the fitted lock voltage.

`loop.locked` is 1 when, over the last 50 reference cycles of the settling run, the phase error at the detector's inputs stays within 2 ps of its mean and that mean is under 20 ps, and when the transistor cycles show 32 oscillator cycles in every fb period and a pump correction of the right sign (charge into the filter while fb lags). Figures named `loop.settle_*` come from the settling run, `loop.cycles_*` from the transistor cycles and `loop.fit_*` from the oscillator and divider runs that the fit uses.

The whole transistor deck costs about 12 s of one core for each ns, so a whole transistor settling run of 2.5 us would take about eight hours. `make transistor-settling STOP_US=0.6` runs a shorter one, and `doc/transistor_settling.rst` records what it showed.
