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
