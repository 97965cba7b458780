# Oscillator never starts from its enable

## Seen
The model bench's start-up deck (benches/fit_start.sp at typical, schematic) enables the bias at 0.2 ns and the oscillator at 1.65 us. The bias cell's iref_cp reached 20.0 uA within 228 ns, but after vco_en rose the oscillator drew less than 0.5 uA from iref_vco, and a 2 fC kick across the tank rang down to nothing within 20 ns. The same deck with bias_en high from the start found an operating point with 0.1 uA in iref_vco. The other decks start the oscillator from an operating point with its enable already high and a large .ic on the tank, and there it runs.

## Cause
The oscillator's cascode bias is self-referenced. vcasc comes from M8, which mirrors pbias, and pbias takes its current through M5, whose gate is vcasc. While en is low, M10 holds vcasc at vss. When en rises nothing lifts vcasc, so M3 and M5 stay off, iref has no path into the reference device, and the tail mirror stays off. The zero-current state is stable.

## Fix
Open. The oscillator cell is unchanged, because the model bench's start-up deck stops as soon as any oscillator runs in it, so no start-up path can be shown there yet. We simulated two paths on the schematic.

Path A takes its current from iref. An NMOS switch on en (2u/0.13u) and an NMOS with its gate on iref (2u/0.13u) are placed in series from iref to vcasc. While en is low, iref rises near vdd, so when en rises the second device passes that charge into vcasc until iref falls below vcasc plus one threshold. In the running state iref sits 0.25 V below vcasc and the device carries 3.6 pA at typical, 0.5 pA at fast and 40 pA at slow (operating points), against 17 to 24 uA of reference. The tail overshoots, though. The charge left on iref (mostly the gate of M14, 600u/0.5u) can only leave through M3, which the tail copies 300 times, so the tail runs far above 6 mA for tens of ns and the tank nodes reach 2.3 V at typical and 2.7 V at fast. Path A is therefore not acceptable as it stands.

Path B takes its current from vdd and holds iref while en is low:

- M15 (NMOS 1u/0.13u, gate enb) joins iref to xref, so M4 runs as a diode and iref waits at 0.44 to 0.47 V, close to its working level. This costs the 20 uA reference while the bias runs and en is low.
- A sense node is pulled up by M16 (PMOS 0.3u/10u) and down by M17 (NMOS 1u/0.5u), both with their gates on vcasc. It stays high while vcasc is low.
- M18 (gate en) and M19 (gate sense), both NMOS 4u/0.13u in series from vdd, lift vcasc to 0.4 to 0.5 V within 2 ns. sense then falls to vss and M19 is off.

With path B the tail starts from the right mirror voltage and the amplitude no longer runs away, but two points are still open. vcasc converges slowly after the release (0.58 V at typical 18 ns after en, against 0.72 V settled), and the amplitude creeps up with it. The sense node is lifted to 1.5 to 1.6 V, above vdd, for about 2 ns through the gate capacitance of M19.

## Why the model bench cannot show it
The start-up deck runs with a 100 ps maximum step throughout, because it must first cover the bias cell's 1.65 us. With path A in place and en high from the operating point, so that no start-up transient takes place at all, that deck stopped with "timestep too small" 4.7 ns into the run, once numerical noise had grown the tank to about 0.35 V. The same deck at a 4 ps step ran 18 ns at a steady amplitude of about 1.2 V. This looks like the varactor limit described in "Oscillator deck stopped at fast by the start-up kick", section Cause. Before any start-up path nothing oscillated in this deck, so the limit never showed. A 4 ps step over the whole 1.65 us would take hours, so the deck needs its small step only after vco_en, for example a second run that starts from the state at vco_en.

## Runs
Every run is on the schematic.

| Run | Corner | Path | Result |
|---|---|---|---|
| `signoff sim signoff/ambrate.toml model --corner typical` | typical | A | start-up deck stopped 6.5 ns after vco_en, no figures, 241 s CPU |
| `signoff sim signoff/ambrate.toml model --corner typical` | typical | B | start-up deck stopped 4.3 ns after vco_en, no figures, 305 s CPU |
| `signoff sim signoff/ambrate.toml vco --corner typical` | typical | A | every row met: cover 4.769 to 5.316 GHz, overlap 154.0 MHz, kvco_lock 291.1 MHz/V, divider counts 4 and 4, vco_startup_gain 3.98, 318 s CPU |
| `signoff sim signoff/ambrate.toml vco --corner typical` | typical | B | every row met: cover 4.769 to 5.316 GHz, overlap 154.0 MHz, kvco_lock 291.5 MHz/V, divider counts 4 and 4, vco_startup_gain 3.98, 354 s CPU |

The slow and fast corners were not run on either bench, since the start-up deck stops at typical already.

We also ran the start-up deck by hand at a 4 ps step, with bias_en high from the start and vco_en at 6 ns (band 8 for path A at typical, band 10 otherwise). The table gives the differential tank amplitude after vco_en.

| Path | Corner | 4 ns | 8 ns | 12 ns | 18 ns |
|---|---|---|---|---|---|
| A | typical | 0.10 V | 1.14 V | 1.44 V | 1.87 V |
| A | slow | 0.00 V | 0.75 V | 0.92 V | 1.13 V |
| A | fast | 1.13 V | 1.87 V | 2.41 V | stopped at 12.2 ns |
| B | typical | 1.01 V | 1.10 V | 1.20 V | 1.36 V |
| B | slow | 0.70 V | 0.84 V | 0.89 V | 0.98 V |
| B | fast | 1.29 V | 1.43 V | 1.56 V | 1.74 V |

Until the deck is split and a path is in the cell, the model bench prints no cold start figure, and its fit records the start-up run's length in place of vco_start_s, with the reason in the fit's source.
