# Weak first inverter after the CML converter

## Seen
After the resize, the latches and the converter output x of cml_div2 toggled at the slow corner at 5.8 GHz (x from 0.16 to 1.09 V), but out stayed at 0 V and the tspc_div2 load never clocked.

## Cause
The first inverter on x was 1u/1u and drove the 4u/2u second inverter. At ss and 125 C its 1u PMOS could not pull x1 past the next threshold within the 170 ps that x stays low at 2.9 GHz.

## Fix
The first inverter is now 2u/1u, which gives a taper of 2u/1u, 4u/2u and 8u/4u to out. The divider then toggles from 1 to 7 GHz at slow with 0.5 V on each tank node.
