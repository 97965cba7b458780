# Tail current above 4 mA while oscillating

## Seen
The first tail was a plain 200:1 mirror (2u/0.5u diode on iref, 400u/0.5u tail). At typical, code 8 and vctrl 0.6 V it gave 4.28 mA at the operating point and 4.73 mA averaged over the oscillation. With both devices at 1 um and then 2 um length the tail still gave 4.31 and 4.30 mA at rest and 4.66 and 4.54 mA while oscillating.

## Cause
The tail drain sits at about 0.63 V at rest and rises to about 0.73 V on average while the tank swings, against 0.46 V across the diode. The kit's thin-oxide NMOS loses little of its output conductance with length, and the current of the 200-finger tail rose by about 7 % for each 0.26 V of drain voltage even at L = 2 um.

## Fix
The tail is now a cascoded mirror (M13 over M14) with the same cascode in the reference branch (M3 over M4), so the diode and the tail see the same drain voltage of about 0.22 V. The cascode gate comes from a 20 uA copy of iref, turned around by a PMOS mirror, into a weak 1u/2u diode (M9). The tail now gives 4.02 mA at rest at all three corners and 4.03 to 4.19 mA while oscillating, over every band. The iref node stays at a single gate-source voltage (0.45 to 0.51 V), inside the 0.3 to 0.8 V that the bias cell supports. Only the cascode gate is pulled low when en is low.
