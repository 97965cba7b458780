# No operating point for the divider chain at slow and fast

## Seen
In the first CI run the loop bench stopped at slow and at fast in its tuning run (oscillator, coil, bias and the whole divider chain to fb): ngspice found no operating point ("timestep too small, initial timepoint, trouble with node xbias.fb") at some vctrl points. The vco bench, whose deck stops the chain at div4, ran at every corner, and the same tuning deck ran at typical.

## Cause
Not settled. The TSPC stages have dynamic nodes that only leakage defines when the clock stands still, and every stage added to the deck made the operating point harder to find. Removing the tap buffers, raising the iteration limits, gmin, rshunt and dropping the start-up kick did not help. Without the four chain stages past div4 the deck converged at four of the five points.

## Fix
Open. The loop rows at slow and fast stand in the pending list until the decks start from a defined chain state (a reset on the TSPC stages, or a transient start from a supply ramp).
