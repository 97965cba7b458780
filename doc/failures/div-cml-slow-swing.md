# CML divider swing too small at slow

## Seen
With the clock bias fixed, cml_div2 still failed at the slow corner at 4.3 GHz with 0.5 V on each tank node. The slave output only moved between 0.84 and 1.00 V, so it never reached vdd, and the converter output x stayed between 0.23 and 0.59 V, below the threshold of the following inverter.

## Cause
The 4u data and latch pairs could not steer the whole tail current with the 0.3 V of differential drive that a 900 ohm load gave at slow. The converter (2u PMOS mirror, 200 uA) then had too little input to pull x up.

## Fix
We raised the load to 1.1 kOhm and widened the pairs (data pair 8u, latch pair 6u, clock pair 8u). The converter now has 4u PMOS loads, 6u input devices and a 12:1 tail (240 uA). At slow the slave output swings from 0.65 to 1.04 V and x from 0.12 to 1.12 V.
