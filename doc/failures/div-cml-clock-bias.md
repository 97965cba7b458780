# CML divider tails in triode

## Seen
The first cut of cml_div2 did not divide at the slow corner at 4.3 or 5.8 GHz, with either 0.5 V or 0.8 V peak on each tank node. At typical it failed at 5.8 GHz with 0.5 V. This was the hand-run divider bench, cml_div2 driven from the tank through 150 ohm and loaded by two tspc_div2 stages.

## Cause
The AC-coupled clock gates were biased at 0.63 V by a diode-connected NMOS fed from vdd through 27 kOhm. With the clocks at rest the tail node sat at 53 mV, so the 25:1 tail mirror was in triode and each latch drew about 230 uA instead of 500 uA. At slow the latch swing fell to about 0.25 V.

## Fix
The clock gate bias (vbc) is now a diode-connected copy of the clock device on a 12 kOhm resistor, fed from vdd through 16 kOhm. It follows the clock device threshold and sits at 0.92 V at typical and 0.89 V at slow. In the final cell the tail node at rest is 0.24 V at typical and 0.19 V at slow, and the tails are in saturation again.
