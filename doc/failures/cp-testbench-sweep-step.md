# Pump testbench: dc sweep lost at slow and -40 C

## Seen
At the crossing slow_cold (ss, 1.14 V, -40 C) the pump testbench (benches/cp_tb.sp, run by `plain` of the crossing configuration on commit 2f93154) stopped at vctrl 0.785 V with "Timestep too small", naming the bias cell's iref node, so the crossing gave no pump figures.

## Cause
The window comparator added to the pump cell swings its upper half near that vctrl, and a 5 mV step of the downward dc sweep was too large for the operating point to follow across it. Dynamic gmin stepping, true gmin stepping and source stepping all failed at that point, and a raised itl2 did not help.

## Fix
The sweep steps 1 mV (commit 7f39328). It converged at slow_cold and at the CI corners, and the pump figures are those of the earlier sweep. Setting gmin to 1e-14 also converged, but would have changed the whole deck's tolerances.
