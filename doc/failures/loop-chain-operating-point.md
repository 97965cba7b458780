# No operating point for the divider chain at slow and fast

## Seen
In the first CI run the loop bench stopped at slow and at fast in its tuning run (oscillator, coil, bias and the whole divider chain to fb): ngspice found no operating point ("timestep too small, initial timepoint, trouble with node xbias.fb") at some vctrl points. The vco bench, whose deck stops the chain at div4, ran at every corner, and the same tuning deck ran at typical.

## Cause
The TSPC stages have dynamic nodes that only leakage defines when the clock stands still, so past div4 the chain has no DC solution that ngspice can find. The node that ngspice names is only the first node of the netlist. Removing the tap buffers, raising the iteration limits, gmin, rshunt and dropping the start-up kick did not help. A supply ramp with uic starts too slowly, because the bias takes several ns.

## Fix
Every deck with the chain past div4 starts each TSPC stage by .ic in the state just after a rising clock edge, with its clock high: qb = vdd, x = 0, y = 0, n1 = vdd, qi = 0, q = vdd. The reference's counting divider, whose clock starts low, starts in the matching clock-low state (y = vdd, n1 = 0). The reason is written beside the .ic lines in benches/whole.sp and benches/oscillator.sp. With it the whole deck found its operating point at slow and ran 10 ns with fb rising at 7.61 ns (7.31 ns at typical), and the loop bench no longer needs a prerun, because the first fb edge of the preset chain is known from the fit's own chain run.
