# Oscillator layout: DRC and extraction errors while drawing

## Seen
- The kit's Magic generator for a multi-finger sg13_lv_nmos with conn_gates 1 gave 20 M2.b errors (Metal2 space 0.21 um) in the KLayout deck, between the gate bars and the ends of the source and drain stripes.
- A Metal1 strip laid along the bottom of XM14's guard ring to tie it to vss gave one M1.e error (0.22 um beside a wide line) against the gate bar of the first row.
- A flat Magic extraction showed XM14's drains on six separate nets instead of ytail.
- XMP2 (0.5u/0.5u, one finger) gave four M2.b errors between its stripes and both gate bars, with 100 % and with 80 % Via1 coverage.
- Three ways round that were tried on XMP2. A single gate contact on top (conn_gates 0, botc 0) gave pSD.i (pSD enclosure of the gate, 0.3 um). A Via1 onto the Metal1 gate contact without Metal2 (viagate 0) gave M1.d, V1.c and then M1.b, because a Metal1 pad large enough for the via comes within 0.08 um of the ring. Ring vias on the bottom side (viagb 100) gave M1.b, M2.b and V1.b inside the generator cell, between the ring's vias and the gate bar.
- Metal2 area errors (M2.d, 0.144 um2) on the gate bars and stripes of the 0.13 um single-finger devices (XM15, XM16) and on the contact pads of the rppd cells. Metal3 and Metal4 area errors on the single via pads at the rppd ends.
- M3.c1 (Via2 endcap) wherever a Metal3 jog ended flush with the Via2 under it.
- Two M4.b notches at XM17, where a 0.3 um drop started 0.05 um beside the end of a bar tap.
- Two M5.f errors between the bottom plates of bank bits 3 and 2, 0.38 um apart.

## Cause
- With the default Via1 coverage of 100 % on source and drain, the Metal2 stripes end 0.15 um from the Metal2 gate bars.
- The tie made the ring's bottom edge a wide line, which needs 0.22 um to the gate bar inside the ring where the ring alone passes with 0.185 um.
- The ytail straps in Metal4 ended at the centre of XM14's top row, so only that row reached XM13.
- A 0.5 um stripe leaves no room for a Metal2 stripe long enough for Via2 that also keeps 0.21 um from the gate bars.
- The generator draws Metal2 on a short device's gate bars and stripes at the size of the contacts, under the area rule, and the rppd contact pads are 0.36 um x 0.37 um.
- A Via2 needs 0.05 um of Metal3 beyond it on one side.
- Plates wider than 5 um with more than 10 um of parallel run need 0.6 um in Metal5.

## Fix
- Rows are generated with viasrc 80 and viadrn 80, which shortens the Metal2 stripes and clears the gate bars.
- The ring is tied on its left and right sides, where the nearest Metal1 inside is 0.28 um away.
- The ytail straps run down over all six rows of XM14. The extraction now shows 600u/0.5u for XM14 between ytail and vss.
- XMP2 keeps both gate bars but gets no Metal2 on its stripes (viasrc 0, viadrn 0). Each stripe is taken up by an own Via1 onto a Metal2 pad 0.22 um high, which keeps 0.215 um from the bars and runs outwards for its area. Its ring is tied by a Metal1 and Metal2 pad outside the left side of the ring.
- Metal2 is added over the short devices' gate bars and beside their stripes (away from the ring), and 0.4 um pads over the rppd contacts. Via pads at the resistor ends are 0.4 um.
- Every Metal3 jog runs 0.15 um past its Via2, and short jogs run on outwards for the area.
- XM17's drops start inside its bar taps.
- Bank rows of different bits are 5.72 um apart, so their plates keep 0.6 um.
