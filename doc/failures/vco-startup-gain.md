# Start-up loop gain below 3 at the slow corner

## Seen
The first cut gave a start-up loop gain of 2.54 in code 15 at the slow corner with vctrl 0.3 V on an ideal 20 uA reference, and 2.3 on the bias cell's own current, against a target of 3. We take the gain as gm/2 of one pair device over the differential loss of the tank at its small-signal resonance, both at the operating point (vco_tb.sp, with the bias cell, coil, wire loads, loop filter and the divider's input stage). The loss includes the output conductance of the pair.

With the AC-coupled varactors, the vco_tb.sp runs at slow, code 15, vctrl 0.3 V gave:

| Pair | Tail mirror | Tail at slow | gm | Loss | Gain |
|---|---|---|---|---|---|
| 320u/0.13u | 200:1 | 3.41 mA | 23.1 mS | 4.41 mS | 2.62 |
| 320u/0.13u | 240:1 | 4.09 mA | 26.1 mS | 4.54 mS | 2.87 |
| 360u/0.13u | 240:1 | 4.09 mA | 27.1 mS | 4.71 mS | 2.88 |
| 400u/0.13u | 240:1 | 4.09 mA | 28.1 mS | 4.88 mS | 2.88 |
| 300u/0.15u | 240:1 | 4.09 mA | 24.6 mS | 4.46 mS | 2.76 |
| 260u/0.18u | 240:1 | 4.09 mA | 22.5 mS | 4.27 mS | 2.64 |
| 340u/0.13u | 272:1 | 4.64 mA | 28.9 mS | 4.85 mS | 2.98 |
| 336u/0.13u | 300:1 | 5.11 mA | 30.7 mS | 4.64 mS | 3.31 |
| 334u/0.13u, 3.5 pF varactor coupling | 300:1 | 5.11 mA | 30.7 mS | 4.66 mS | 3.29 |

## Cause
The coil alone loads the tank with about 3.1 mS at 4.7 GHz, and the pair adds gds/2 of about 1.2 to 1.4 mS, because its drain sits at the same DC voltage as its gate. A wider pair buys little gm at this current density and lowers the resonance, which raises the coil's loss by 1/f2. A longer channel loses more gm than gds. The gain therefore follows the tail current, and the bias cell's rppd reference gives the oscillator 17 uA at slow against 20 uA at typical.

## Fix
The tail mirror is 300:1, which gives 5.1 mA at slow on the bias cell's current. The vco bench (schematic, through signoff) reads a start-up gain of 3.29 at slow and 4.73 at fast, which leaves about 10 % at slow for the loss and resistance of the drawn layout. The row vco_startup_gain holds it at every corner. The price is a tail above the planned 4 to 5 mA at typical and fast (vco-tail-corner-spread.md).

The enable device on the tail (M17, a 96u/0.13u PMOS that supplies the tail current while en is low) adds its drain capacitance to tail and leaks 17 nA at slow. With it in place, the vco bench (`signoff sim signoff/ambrate.toml vco`, schematic) reads 3.29 at slow and 3.97 at typical, as before.
