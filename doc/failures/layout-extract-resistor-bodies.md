# Merged extraction: resistor bodies left floating

## Seen
- In the merged extraction of the drawn oscillator 18 nets touched only capacitors, among them a_n7750_1600#, a_n13750_n10200# and a_n11250_n1260#. The note on the first merged extraction counted ten and took them for metal beside the rppd resistors (doc/failures/layout-extract-kit-params.md). Without `.options rshunt` the operating point was singular.

## Cause
- They are not metal. Each one is the body (pres) of one of the 18 rppd resistors, with its name taken from the body's lower left corner. Magic's .ext records the body as a node of its own (the resistor's gate terminal), and ext2spice writes the resistor with its two ends only but keeps the body's capacitance: about 5.8 fF to the substrate for a 38 um bank resistor, and its coupling to the lines above it.

## Fix
- `layout/kit_params.py` reads the resistors' bodies and ends from Magic's .ext file and moves each capacitor of a body half to each end of its resistor, a pi model of the distributed capacitance. Capacitors between a body and one of its own ends keep only the half that reaches the other end, so the total fell from 2323.5 fF to 2321.3 fF.
- It then refuses a netlist with any net that only capacitors touch, so `make extract` fails if one comes back. tests/test_kit_params.py covers both.
