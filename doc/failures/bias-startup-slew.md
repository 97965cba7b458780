# Slow bias start-up with a large mirror

## Seen
With 40u/4u mirror devices, the fast-ramp case of bias_tb took 875 ns at the slow corner to bring iref_cp within 5 % of its final value. This is more than half of the 1.65 us that the sequencer allows for the BIAS state.

## Cause
The five mirror devices and the two quarter-size copies put about 8 pF of gate capacitance on pbias, on top of the 2 pF compensation capacitor. The amplifier slews pbias with its 5 uA tail, and the tail is a copy of the reference current. Once the start-up releases, the rest of the start is a slow regeneration from a small current.

## Fix
The mirror devices are now 20u/2u, which cuts the gate capacitance by four. Their output current stays within +0.8 % and -1.6 % of its 0.55 V value for a node between 0.3 and 0.8 V at the three corners, so no cascode is needed. The fast-ramp start now takes 224 ns at typical, 429 ns at slow and 117 ns at fast.
