# Bias loop overshoot at the fast corner

## Seen
After the mirror was reduced to 20u/2u, a 2 uA current step injected into fb gave a 16 % overshoot of iref_cp at the fast corner and 9 % at typical (transient step deck in the scratch folder). Raising the compensation capacitor from 2 pF to 3 pF only brought the fast corner to 11 %, and a 0.2 uA step still overshot by 14 % there.

## Cause
The amplifier load mirror (5u/4u at 2.5 uA) had a large gate area for its current, so by a hand estimate its own pole sat near 12 MHz, close to the loop crossover once the pbias capacitance had fallen.

## Fix
The loads are now 2.5u/2u, the same W/L as before with a quarter of the area, which moves that pole about four times higher. With the 2 pF compensation capacitor the overshoot on the 0.2 uA step is 6 % at fast, under 1 % at typical and none at slow.
