# Start-up loop gain below 3 at the slow corner

## Seen
The start-up loop gain of the oscillator is 2.54 in code 15 at the slow corner with vctrl 0.3 V, against a target of 3. In the same band it is 2.87 at typical and 3.12 at fast. We take it as gm/2 of one pair device over the differential conductance of the tank at its small-signal resonance, both at the operating point. The conductance comes from an AC run with a differential current into the tank, with the same coil and loads as vco_tb.sp, so it includes the output conductance of the pair. The oscillator still starts in every band at every corner, within 1.92 ns in vco_tb.sp.

## Cause
At 4.5 GHz the coil loads the tank with about 3.4 mS, and the pair adds about 1.1 mS through its own output conductance (gds is 2.3 mS a device at slow). Each device carries 2 mA, which gives gm = 25.8 mS at slow. A wider pair gains little at this current density, while its gate capacitance pushes the bands down. With the earlier plain tail mirror at vctrl 0.57 V, 400u instead of 320u raised the slow figure from 2.42 to only 2.45 and lowered the resonance by 190 MHz. Channels of 0.15u and 0.18u at about the same gate area lowered gm more than gds (2.31 and 2.19).

## Fix
None within the 4 mA budget and the band plan. The cascoded tail (vco-tail-current.md) keeps 2 mA in each device at rest at the slow corner, which raised the figure at vctrl 0.57 V from 2.42 to 2.60. A coil of higher Q or more tail current would be needed to reach 3, and neither was tried.
