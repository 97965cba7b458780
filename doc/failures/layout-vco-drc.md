# Oscillator layout: DRC and extraction errors while drawing

## Seen
- The kit's Magic generator for a multi-finger sg13_lv_nmos with conn_gates 1 gave 20 M2.b errors (Metal2 space 0.21 um) in the KLayout deck, between the gate bars and the ends of the source and drain stripes.
- A Metal1 strip laid along the bottom of XM14's guard ring to tie it to vss gave one M1.e error (0.22 um beside a wide line) against the gate bar of the first row.
- A flat Magic extraction showed XM14's drains on six separate nets instead of ytail.

## Cause
- With the default Via1 coverage of 100 % on source and drain, the Metal2 stripes end 0.15 um from the Metal2 gate bars.
- The tie made the ring's bottom edge a wide line, which needs 0.22 um to the gate bar inside the ring where the ring alone passes with 0.185 um.
- The ytail straps in Metal4 ended at the centre of XM14's top row, so only that row reached XM13.

## Fix
- Rows are generated with viasrc 80 and viadrn 80, which shortens the Metal2 stripes and clears the gate bars.
- The ring is tied on its left and right sides, where the nearest Metal1 inside is 0.28 um away.
- The ytail straps run down over all six rows of XM14. The extraction now shows 600u/0.5u for XM14 between ytail and vss.
