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

RESULTS_TABLE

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
