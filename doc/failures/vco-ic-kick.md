# Oscillator bench stopped by a large initial kick

## Seen
The first band sweep at typical started the oscillator from a 0.2 V differential .ic on the tank. At vctrl 0.3 V and 0.6 V the transient stopped after 14 ps and 79 ps with "timestep too small" on the vctrl source.

## Cause
The .ic holds the tank nodes during the operating point, and the coil is a short at DC. Each half of the coil therefore starts with 0.1 V across 1.88 ohm, which is 53 mA, more than ten times the tail current.

## Fix
vco_tb.sp starts from a 1 mV differential offset. This leaves about 0.3 mA in each half of the coil and about 10 mV of swing in the tank, and the start-up time is read from there.
