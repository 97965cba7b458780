# Merged extraction: resistor bodies left floating

## Seen
- In the merged extraction of the drawn oscillator 18 nets touched only capacitors, among them a_n7750_1600#, a_n13750_n10200# and a_n11250_n1260#. The note on the first merged extraction counted ten and took them for metal beside the rppd resistors (doc/failures/layout-extract-kit-params.md). Without `.options rshunt` the operating point was singular.

## Cause
- They are not metal. Each one is the body (pres) of one of the 18 rppd resistors, with its name taken from the body's lower left corner. Magic's .ext records the body as a node of its own (the resistor's gate terminal), and ext2spice writes the resistor with its two ends only but keeps the body's capacitance: about 5.8 fF to the substrate for a 38 um bank resistor, and its coupling to the lines above it.

## Fix
- `layout/kit_params.py` reads the resistors' bodies, ends and bulk from Magic's .ext file and moves each capacitor of a body half to each end of its resistor. A body's capacitors to its bulk (vss) are left out, because the kit's rppd model already puts the body's capacitance to the bulk at both ends from its w and l (about 9 fF for a 96 um resistor, against about 15 fF in the extraction). Kept as well, they lowered band 0 at vmid by 14 MHz at typical (doc/layout.rst). Magic's 2323 fF become 2131 fF.
- It then refuses a netlist with any net that only capacitors touch, so `make extract` fails if one comes back. tests/test_kit_params.py covers both. The drawn oscillator deck's operating point converged without `.options rshunt` on the result, and band 0 at vmid read 5144.0 MHz with it and without it (one point in a one-off run at typical, with the drawn oscillator deck of commit 1470d38).
