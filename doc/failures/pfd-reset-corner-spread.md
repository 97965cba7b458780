# Reset pulse spread over corners

## Seen
With the reset delay made only of gates, the up and dn overlap at zero phase error was 139 ps at typical, 195 ps at slow and 102 ps at fast (pulse-width deck in the scratch folder). The ratio of slow to fast was 1.9, while 150 to 250 ps allows at most 1.67. Adding an rppd and a cap_cmim in the reset path made the added part scale even more (1.35 at slow and 0.73 at fast against typical), so no RC value fitted both ends.

## Cause
Gate delay follows process, supply and temperature together, and the slow corner also has the wcs rppd and MIM, so a passive RC moves the same way as the gates. A slow RC ramp into the next inverter adds that inverter's threshold shift on top.

## Fix
The RC now loads the rppd with PMOS gate capacitance tied to vdd (a 0.85u/1u device plus the gate of the next inverter). Over the ramp that matters this capacitance is in inversion, and its delay moves only by about 1.17 at slow and 0.88 at fast. The gate part of the loop was also cut down: the reset AND is taken as a NOR of the qn nodes, which lead q by one gate, the reset line that clears the output latches is buffered separately from the one that clears the arming latches, and the output latch NOR was widened.
