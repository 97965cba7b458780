# Oscillator layout: wide-line spacing of the row bars

## Seen
On the drawing of commit c09a05a the two Metal3 bars of every multi-finger row (XM13 and XM14 in six rows each, XM17, and the bank switches of bits 1 to 3) faced each other across 0.21 um along the whole row, and every bar is 0.54 to 2.25 um wide. M3.e asks 0.24 um beside a line wider than 0.39 um over a parallel run of more than 1.0 um: 16 pairs broke it. The kit's KLayout deck, which signoff's drc runs, reported none of them.

## Cause
- The gap was drawn at M3.b, the plain Metal3 space of 0.21 um, and the wide-line rule was left out.
- The deck checks each metal against its own wide part (sep) with shielding on. Where both facing lines are wide, the metal's own edge lies on the wide part's edge and shields the pair, so the deck reports no pair of two wide lines.

## Fix
- The upper bar starts at yc + 0.065 um and the lower bar ends at yc - 0.175 um, a gap of 0.24 um. The Via2 and Via3 regions on the bars move with them and keep their 0.05 um endcap (M3.c1).
- `layout/wide_spacing.py` checks M1.e, M1.f and M2.e to M5.f as the kit's rule text gives them, with the kit's own figures, and `make layout-rules` runs it on the drawn GDS in CI, which fails on any pair. It reported the 16 M3.e pairs on the drawing of commit c09a05a and none on the new one.
- On the new drawing the kit's deck, LVS and pex passed (`signoff run signoff/ambrate_vco.toml --only drc,lvs,pex`), with 2162.5 fF of wiring capacitance. The drawn bench at typical (`signoff sim signoff/ambrate_vco.toml vco_drawn --corner typical --samples 0`, extracted) read 4.793 GHz for the lowest band cover, 93.2 MHz of overlap, 18.7 MHz of window margin, 254.0 MHz/V of Kvco at lock and a start-up gain of 3.93.
