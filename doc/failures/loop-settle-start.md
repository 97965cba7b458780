# Settling run pulled down before its first reference edge

## Seen
The first loop bench at slow (schematic) started its settling run 119 ps off lock, and the phase error grew to 263 ps over the first eight cycles before it fell. vctrl dropped from 0.547 V to 0.427 V in the first 4 ns, before the first reference edge at 3.2 ns. The edge model, started the same way, fell from the first cycle, so agreement read 73.2 % against 20 %. The settling run's static offset (-0.6 ps) and settling time (1.73 us) were not affected.

## Cause
The behavioural fb started high, because its first rising edge was placed 100 ps after a reference edge at half a period. With its clock input high, the detector's fb side has a disable latch with two DC states. The operating point at slow came out in the one that leaves dn on, and the pump drew about 0.2 pC from vctrl until the first reference edge reset the detector. At typical the same start fell cleanly.

## Fix
The settling run places the first reference edge at a quarter period, so fb and the reference both start low and the detector has one DC state. The whole deck, whose fb starts high from the preset chain, places the fb side's latch by .ic in the state that holds dn off.
