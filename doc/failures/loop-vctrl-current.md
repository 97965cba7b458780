# A current into vctrl that is not the pump's

## Seen
In the ten transistor cycles of the whole deck the filter gained about 3 fC a cycle more than the pump's current and the phase errors account for. The loop bench of the CI run on commit 9a41e6e printed a correction ratio of 2.13 at typical and -19.8 at slow against 0.5 to 2, so locked = 0 there, and 1.16 at fast. Over the ten cycles fb drifted from 43 to 8 ps at typical, from 41 to -49 ps at slow and from 42 to 112 ps at fast.

A run of the whole deck at typical with the pump off (cp_en = 0, no reference, band 10, vctrl and C1 preset at 0.621 V) showed two things on the filter's whole charge (C1 times its voltage plus C2 times vctrl averaged over 1 ns):
- a step of 44 fC in the first 1.5 ns, as the tank starts from its preset kick, which raised vctrl by 22 mV;
- then a steady rise of 0.45 fC a ns, as if 0.45 uA flowed into vctrl.

## Cause
There is no such current. The tank's start moves charge and bias nodes that the deck then lets settle during the ten cycles, and the filter's charge was counted on C2 alone.

Small runs at typical on the netlists of that CI run (band 10, 4 ps maximum step) settled it:

| run | read | result |
|---|---|---|
| operating point, vctrl 0.621 V from an ideal source | current of that source, gates at vb | 0.1 nA |
| oscillator, coil, bias cell and CML divider, vctrl held at 0.621 V by an ideal source, kick 0.05 V, 300 ns | charge into the source, cycle means | 69 fC by 1 ns, then 4 fC more by 290 ns (about 0.015 uA) |
| same | gate means against vb (vgp, vgn) | -56 and +32 mV at 1 ns, -13 and +7 mV at 290 ns |
| old whole-deck cycles at typical (loop bench, CI run) | vctrl and the filter's inner node | vctrl 21 mV above the inner node at 1 ns, then 11 mV lower by 68 ns while C1 gained 66 fC |

Gate current of the thin-oxide varactors is therefore below 0.02 uA with the tank running and 0.1 nA at the operating point, which is no design defect. What the cycles saw comes from three start-up effects of the deck:

- As the tank starts, the varactors' channel charge moves about 44 fC onto vctrl within a nanosecond, which lifts vctrl by 20 to 30 mV. vctrl carries the varactors (each in series with its 3.5 pF coupling capacitor) besides C2, several pF that the fitted C2 leaves out. The step then drains into C1 through R over about 100 ns, so C1 gains while the count of C2 times vctrl loses only part of it. That was the apparent 0.45 uA.
- The kick's .ic holds the tank at vdd plus and minus the kick while the operating point charges the coupling capacitors, so once the tank swings the gates sit about 50 mV below and 25 mV above vb, and RB (about 200 ns with the gate node) pulls them back. The swing also lifts the tail's cascode bias vcasc by about 29 mV and iref_vco by a few mV, which take 20 to 50 ns to come back. With vctrl held, the frequency rose by about 8 MHz over the first 30 ns and fell by 2.5 MHz after.
- The fit read its tuning points in the same transient (1 to 2.5 ns), and labelled each with the vctrl it was driven to, not the 21 to 29 mV higher one the tank ran at. Its lock voltage was therefore off by 10 to 60 mV, and the whole deck's oscillator ran several MHz off 4976.64 MHz as its bias settled, which made the drift of fb in the cycles.

## Fix
The oscillator deck and the whole deck now start the tank as it runs in lock, instead of simulating the settling:

- A first oscillator run at the lock band and vmid gives each slow node's rise from its operating point (vgp, vgn, vb, vcasc, iref_vco). Every later run presets those nodes by .ic at their targets less that rise. The targets are the operating point of each node, and vb for both gates.
- Each tuning point is placed at its effective control voltage: the mean vctrl over the read cycles, less the gates' mean offset from vb.
- Frequencies are read from 2.5 to 4 ns. Between 1 and 2.5 ns the tank's amplitude still grows by 0.7 %, which read 3.7 MHz above the settled frequency at typical.
- The whole deck presets vctrl at the lock voltage less the rise that the tuning runs show there, the filter's inner node at the lock voltage, and the slow nodes as above, all interpolated to the lock voltage.

A check at typical (oscillator deck, lock band, vctrl held at 0.616 V, presets from the fit) kept the frequency within 0.8 MHz from 3 to 60 ns, and the gates within 2.5 mV of vb.

## Attempts
1. The pump was judged on the filter's whole charge (C1 times its voltage plus C2 times vctrl) instead of on C1, which removed the 44 fC start step from the count. The CI run on commit 9a41e6e still missed at typical (2.13) and slow (-19.8), because the drain of the step and the drifting frequency remained.
2. The presets above, with the ten cycles on the loop's own blocks (``outputs=0``). `signoff sim signoff/ambrate.toml loop --corner C -j 1 --out build/signoff/h1_loop_C` on commit 8d8efd1, schematic netlists with the oscillator as it stood in the working tree at 04:10 on 2026-12-21:

| figure | typical | slow | fast |
|---|---|---|---|
| band, lock voltage | 10, 0.649 V | 14, 0.553 V | 4, 0.717 V |
| vctrl's rise as the tank starts | 21.1 mV | 14.6 mV | 28.6 mV |
| settling run offset, spread | -12.55 ps, 0.29 ps | 4.57 ps, 0.23 ps | -18.84 ps, 0.13 ps |
| model agreement | 8.6 % | 9.9 % | 16.3 % |
| counts in the ten cycles | 32 | 32 | 32 |
| first and last error | 31.9, 3.4 ps | 31.3, 9.6 ps | 31.5, 15.6 ps |
| filter charge | 34.7 fC | 29.9 fC | 39.6 fC |
| correction ratio | 1.70 | 2.12 | 1.27 |
| locked | 1 | 0 | 1 |

The frequency is now right. At slow the tank ran at 4977.3 MHz before the first pump pulse, with vctrl 1.4 mV above the lock voltage, which accounts for all but 0.2 MHz. The slow nodes stayed within 0.5 mV of where the running oscillator holds them (the gates within 0.2 mV of vb), and the filter's charge stayed flat within 0.3 fC between the pump pulses. The fb errors now fall because the pump raises vctrl, as a locked loop does.

3. The detector fit and the settling run drove fb with a 30 ps edge (37 ps at the detector's pins), while the divider chain's fb rose in 50 ps at typical, 70 ps at slow and 37 ps at fast in the whole deck. The slower the real edge, the later the detector saw fb against its half-supply crossing, so the pump gave more charge than the fitted offset allowed for, which was worst at slow (first pulse 6.4 fC against 2.1 fC expected, later pulses 1.0 to 1.6 fC above). The fit now measures fb's 20 to 80 % rise in the chain run (42 ps at typical, 58 ps at slow, 30 ps at fast, without the detector's load) and gives the fb source of the detector fit and of the settling run the same rise. The same command on commit c0404d5, schematic netlists with the oscillator of commit 69abd9f (its vcasc capacitor and start-up path), `--out build/signoff/h1_loop2_C`:

| figure | typical | slow | fast |
|---|---|---|---|
| band, lock voltage | 10, 0.658 V | 15, 0.631 V | 3, 0.658 V |
| fb rise in the chain run | 42.1 ps | 58.4 ps | 30.1 ps |
| detector offset (fit) | -10.66 ps | -9.22 ps | -7.19 ps |
| vctrl's rise as the tank starts | 21.2 mV | 14.6 mV | 26.5 mV |
| settling run offset, spread | -17.34 ps, 0.29 ps | -7.28 ps, 0.26 ps | -18.45 ps, 0.14 ps |
| model agreement | 8.0 % | 13.8 % | 17.2 % |
| counts in the ten cycles | 32 | 32 | 32 |
| first and last error | 32.9, 10.5 ps | 35.8, 3.4 ps | 30.9, 21.9 ps |
| filter charge | 37.7 fC | 35.8 fC | 39.7 fC |
| correction ratio | 1.34 | 1.64 | 1.16 |
| locked | 1 | 1 | 1 |

Every corner now locks. The settling run's offset moved by up to 12 ps between the two runs, and it now lies within 3 ps of the 20 ps rule at typical and fast.

A run of the whole deck at slow with the pump disabled (cp_en = 0) and the reference running is no clean reference for the oscillator side: the disabled pump still pulled vctrl down by about 1.3 uA while the detector switched. Before the first reference edge the filter's charge held within 0.5 fC.
