# Floating rppd body

## Seen
The first run of bias_tb printed "singular matrix: check node xcomp.sub!" and failed gmin and source stepping before ngspice found an operating point by other means.

## Cause
The kit's rppd symbol connects the resistor body to sub!. In an ngspice netlist this is an ordinary node local to each subcircuit instance, so inside every bias instance it floats.

## Fix
Every rppd in the leaf cells has its body attribute set to vss, which is the substrate tie of each cell. The body then needs no global node in any bench, and the netlist agrees with the layout, where the resistor sits over the substrate that vss taps.
