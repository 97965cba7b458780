# Oscillator layout, second drawing: lower gate bars of the pair not fed

## Seen
In the second drawing up to commit 88d3c70, XM1's and XM2's gates were taken only from a pad on the upper gate bar at the inner end of each row. The generator's lower gate bar joined the lower ends of the 56 fingers and nothing else.

## Cause
The lower bar then sits at the fingers' mean gate voltage and carries almost no current, so each 6 um finger is in effect driven from its upper end only. By a hand estimate (salicided poly of about 7 Ohm/sq) that is about 107 Ohm a finger instead of 27 Ohm, and about 3.7 Ohm for a device's gate with the bars.

## Fix
A second pad on the lower gate bar at the same x, tied to the upper pad by a Metal5 strap over the source and drain bars (commit e7244df). The same hand estimate gives about 1.4 Ohm. The strap added 0.8 fF to each tank node in the extraction (100.5 fF against 99.7 fF).
