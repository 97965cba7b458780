# Window comparator thresholds

## Seen
The first window comparator took its reference from an NMOS diode sized for a zero temperature coefficient on an ideal current proportional to vdd. In the cell its thresholds read 22 to 26 mV low at slow, while typical was within 11 mV (`benches/pump_window.sp`, one-off runs). The NMOS follower that copies the reference onto the string also read 11 mV low at typical.

## Cause
The diode's current comes from pbias, which carries the bias cell's rppd corner (about -16 % at slow and +17 % at fast) as well as vdd, so the flat point lay at another current density. The follower's load mirror saw 0.35 V between its drains, and with the short devices' output conductance the amplifier's gain was only about 25.

## Fix
The reference current was swept with the real mirror at the three corners and set at the density where the follower's output varies least (12u/4u from pbias into a 4u/16u diode). The pass device is a PMOS, which brings its gate near the diode side of the mirror, and the mirror devices are 4u/4u. The remaining follower offset (about +6 mV) is taken into the string's 11/14 ratio. The nominal errors are now within 4 mV at every corner.
