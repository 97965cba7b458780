# Oscillator never starts from its enable

## Seen
The model bench's start-up deck (benches/fit_start.sp at typical, schematic) enables the bias at 0.2 ns and the oscillator at 1.65 us. The bias cell's iref_cp reached 20.0 uA within 228 ns, but after vco_en rose the oscillator drew less than 0.5 uA from iref_vco, and a 2 fC kick across the tank rang down to nothing within 20 ns. The same deck with bias_en high from the start found an operating point with 0.1 uA in iref_vco. The other decks start the oscillator from an operating point with its enable already high and a large .ic on the tank, and there it runs.

## Cause
The oscillator's cascode bias is self-referenced. vcasc comes from M8, which mirrors pbias, and pbias takes its current through M5, whose gate is vcasc. While en was low, M10 held vcasc at vss. When en rose nothing lifted vcasc, so M3 and M5 stayed off, iref had no path into the reference device, and the tail mirror stayed off. The zero-current state is stable.

## Fix
The third attempt is in the cell. The bias and the tail mirror now run whenever the bias cell runs, and en steers the tail current instead of stopping it:

- M17 (PMOS 96u/0.13u, gate en) takes the tail current from vdd while en is low. It holds tail at 0.97 V at slow, 1.06 V at typical and 1.15 V at fast, so each pair device carries 77 nA at slow. When en rises, M17 turns off and the pair starts on the full tail current.
- M10 to M12 (the vcasc pull-down and its inverter) are removed, so vcasc and iref sit at their working levels before the enable.
- M15 (NMOS 1u/0.13u) and M16 (NMOS 2u/0.13u) bypass the cascodes M3 and M5 with their gates on vmid. They conduct only while vcasc is low, so the bias cannot rest at zero current once the bias cell runs.
- CV (MIM 45u x 45u, about 3 pF) holds vcasc. Without it, the fall of tail at the enable pulled vcasc down by about 0.13 V through M13, and the amplitude rose 1.4 to 4.5 % above its settled value while vcasc recovered. It also cuts the tank's ripple on vcasc from 0.040 V peak to peak to 0.010 V at typical.

The start-up from vco_en, on the bias state at 1.65 us, gave the following. The start time runs from vco_en until every cycle's amplitude stays within 2 % of the settled amplitude.

| Corner | Band | bias_start_s | vco_start_s | Settled amplitude | Highest tank node, whole run | Highest tank node, last 3 ns |
|---|---|---|---|---|---|---|
| typical | 10 | 227 ns | 10.6 ns | 1.200 V | 1.817 V | 1.816 V |
| slow | 14 | 439 ns | 6.4 ns | 1.029 V | 1.648 V | 1.648 V |
| fast | 4 | 117 ns | 12.3 ns | 1.380 V | 2.001 V | 1.998 V |

The largest cycle amplitude is 0.15 % (typical), 0.04 % (slow) and 0.43 % (fast) above the settled one, and the tank nodes stay within 3 mV of their running peak. The start-up path adds no node of its own, and tail stays below vdd while en is low. In the running state (operating point with en high, against the cell before this change) the new devices change little:

| Corner | Tail current, before | Tail current, now | M15 and M16 | M17 leakage | Added vdd current |
|---|---|---|---|---|---|
| typical | 6.039 mA | 6.037 mA | 0.12 and 0.32 uA | 2 nA | 24 nA |
| slow | 5.113 mA | 5.112 mA | 0.02 and 0.06 uA | 17 nA | 26 nA |
| fast | 7.133 mA | 7.118 mA | 0.82 and 2.09 uA | 0.5 nA | 139 nA |

The bypass currents flow inside the existing branches, in parallel with M3 and M5, and add nothing to the supply. While en is low with the bias running, the cell draws the full tail current through M17. In the sequencer that state lasts the 1.65 us of BIAS.

## Start-up decks
The start-up run is split at vco_en. benches/fit_start.sp runs the bias from its enable to 1.65 us at a 100 ps maximum step with the oscillator held off, and writes its node voltages with ngspice's wrnodev as state.ic. benches/fit_start_vco.sp starts from that state (included through corner.spice) at the project's 4 ps step, enables the oscillator at 0.2 ns and runs 30 ns in the model bench (80 ns in the runs below; the latest start, 12.4 ns at fast, leaves the last 3 ns settled). ambrate/startup.py runs both and measures the two start times. It refuses a tank that never starts, a run that ends while the amplitude still moves by more than 0.5 % over its last 3 ns, and a missing wave or state file.

A single deck cannot do both. At a 100 ps step throughout, it stopped with "timestep too small" once any tank swung, which looks like the varactor limit described in "Oscillator deck stopped at fast by the start-up kick", section Cause. At 4 ps throughout, the 1.65 us of bias would take hours.

## Earlier attempts
Path A took its current from iref. An NMOS switch on en (2u/0.13u) and an NMOS with its gate on iref (2u/0.13u) were placed in series from iref to vcasc, so the charge that iref gathered while en was low lifted vcasc when en rose. The charge left on iref (mostly the gate of M14, 600u/0.5u) could only leave through M3, which the tail copies 300 times, so the tail ran far above 6 mA for tens of ns and the tank nodes reached 2.3 V at typical and 2.7 V at fast.

Path B took its current from vdd and held iref while en was low. Its device names are not those of the cell as drawn.

- M15 (NMOS 1u/0.13u, gate enb) joined iref to xref, so M4 ran as a diode and iref waited at 0.44 to 0.47 V.
- A sense node was pulled up by M16 (PMOS 0.3u/10u) and down by M17 (NMOS 1u/0.5u), both with their gates on vcasc.
- M18 (gate en) and M19 (gate sense), both NMOS 4u/0.13u in series from vdd, lifted vcasc to 0.4 to 0.5 V within 2 ns.

In short runs path B looked close, with the amplitude creeping up behind vcasc (0.58 V at typical 18 ns after en, against 0.72 V settled), and the sense node bootstrapped to 1.5 to 1.6 V through the gate capacitance of M19. The split decks then showed where the creep ends. Putting M19 on the vdd side and an NMOS capacitor of 4u/4u on sense kept sense at 1.21 V, but at typical (band 8) the amplitude rose to 1.65 V at 30 ns against 1.26 V settled at 95 ns, with the tank nodes at 2.11 V, and at slow to 1.49 V against 1.14 V. Replacing the enb switch by a 20u/0.13u bypass of M3 on vmid held iref at 0.470 V before the enable and still gave 1.45 V against 1.21 V at typical.

The cause is the mirror device itself. While the cascode is off, M14 sits in triode with no drain voltage, and its gate holds the channel charge of a triode device. When the cascode turns on and ytail rises to about 0.25 V, that charge leaves the channel and lifts iref, and the tail current and the amplitude follow it until iref relaxes through M4. With the vmid bypass, iref rose from 0.470 V to 0.506 V within 8 ns of the enable, against 0.468 V at the end of that run. Any path that starts the tail by its cascode gate has this kick, so the third attempt keeps the mirror and its cascode in saturation across the enable.

The first version of the third attempt had a 48u/0.13u M17 and no CV. At slow it left tail at 0.70 V while en was low, with 182 uA in each pair device, and the 96u device brings that to 77 nA. Without CV the amplitude overshot as described under Fix.

## Runs
Every run is on the schematic. The start-up runs used ambrate.startup.start_times with the corner headers of the sign-off runs and the band that the model bench's search chose at each corner. The two parts were run on their own with the same decks for the earlier attempts.

| Run | Corner | Cell | Result |
|---|---|---|---|
| `signoff sim signoff/ambrate.toml model --corner typical` | typical | A | start-up deck stopped 6.5 ns after vco_en, no figures |
| `signoff sim signoff/ambrate.toml model --corner typical` | typical | B | start-up deck stopped 4.3 ns after vco_en, no figures |
| `signoff sim signoff/ambrate.toml vco --corner typical` | typical | A | every row met, vco_startup_gain 3.98 |
| `signoff sim signoff/ambrate.toml vco --corner typical` | typical | B | every row met, vco_startup_gain 3.98 |
| split decks, band 8, 100 ns | typical | B, lift reordered, sense capacitor | amplitude 1.65 V at 30 ns, 1.26 V at 95 ns, tank nodes to 2.11 V |
| split decks, band 8, 100 ns | slow | B, lift reordered, sense capacitor | amplitude 1.49 V at 45 ns, 1.14 V at 95 ns, tank nodes to 1.96 V |
| split decks, band 8, 60 ns | typical | B with vmid bypasses | amplitude 1.45 V at 20 ns, 1.21 V at 56 ns, tank nodes to 1.96 V |
| start_times, 80 ns | typical, slow, fast | third, 96u M17, no CV | amplitude 3.4 %, 1.4 % and 4.5 % above settled, tank nodes 1.833 V against 1.807 V, 1.656 V against 1.647 V, 2.022 V against 1.983 V |
| start_times, 80 ns | typical, slow, fast | third, as drawn | table under Fix |
| `signoff sim signoff/ambrate.toml vco --corner slow -j 1` | slow | third, as drawn | every row met: cover 4.871 to 5.482 GHz, overlap 154.7 MHz, kvco_lock 308.3 MHz/V, divider counts 4 and 4, vco_startup_gain 3.29, 263 s CPU |
| `signoff sim signoff/ambrate.toml vco --corner typical -j 1` | typical | third, as drawn | every row met: cover 4.772 to 5.314 GHz, overlap 152.8 MHz, kvco_lock 289.4 MHz/V, divider counts 4 and 4, vco_startup_gain 3.97, 275 s CPU |

The model bench was not run with the split decks. Its fit reads the start times through start_times once benches/loop.py calls it.
