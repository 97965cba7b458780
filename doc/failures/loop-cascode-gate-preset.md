# The tail cascode's filtered gate starts off its running level

## Seen
Commit ee41908 gave XM13 its own gate node, vcascq, behind a 200 kOhm rppd chain with CV on it. The model and loop benches preset the oscillator's slow nodes (vgp, vgn, vb, vcasc, iref_vco) by the shift that a first run shows, and vcascq was not among them. On the extraction at typical (`signoff sim signoff/ambrate.toml loop --corner typical --samples 0 --out build/signoff/h7_loop3`, commit 4eb58e9 with the cell of ee41908) the fit put the lock point at 0.6576 V. Every row was still met.

## Cause
When the tank starts, the tail's mean voltage rises and lifts vcascq through XM13's gate-drain capacitance. The presets run of the loop bench read a shift of 5.1 mV, while vcasc moved by 0.2 mV. vcascq then relaxes with the chain's time constant of about 0.6 us, so the 2.5 ns tuning runs and the ten transistor cycles all saw it about 5 mV above the level that the running loop holds. That is worth about 1 MHz in band 9 (doc/failures/vco-cascode-gate-noise.md).

## Fix
vcascq is one of the slow nodes in `ambrate/tuning.py`, and `benches/oscillator.sp` and `benches/whole.sp` preset it with the others (commit adda685). The second presets run starts it 5.0 mV below its operating point and reads 5.15 mV of shift, so its mean sits within 0.2 mV of that point. The same command with `--out build/signoff/h7_loop4` put the lock point at 0.6539 V, 3.7 mV lower, which is 1.07 MHz at the fitted 288.6 MHz/V. The loop rows hardly moved:

| Figure | Before (h7_loop3) | After (h7_loop4) |
|---|---|---|
| settling offset (ps) | -17.33 | -17.33 |
| model agreement (%) | 7.62 | 7.76 |
| correction ratio | 1.21 | 1.18 |
| locked | 1 | 1 |

The noise decks keep their own presets and were not changed.
