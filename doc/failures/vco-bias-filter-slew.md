# Varactor bias too slow to charge its new filter

## Seen
The oscillator's varactor bias got a low-pass of four 49 kOhm rppd and 10.1 pF of cap_cmim (CVB), with a transmission gate across the resistors that vco_fast closes through BIAS and START. The bias part of the start-up deck (benches/fit_start.sp with vco_fast high, run on its own to 12 us at a 1 ns step, schematic of commit e9c65f8) showed vb and the filtered node vbq at 0.934 V at the end of BIAS (1.65 us) and 0.991 V at the end of START (2.06 us), against 1.152 V once settled at typical. vb came within 5 mV of its final value only after about 5 us. The cell of commit aeb3cd9, in the same deck, had vb at 1.123 V and 1.140 V at those two times. With the varactors' gates 0.16 V low, the oscillator runs some 50 MHz off (Kvco near 300 MHz/V) when SEARCH begins, and once vco_fast falls the error decays only through the 2 us time constant of the filter, inside the first search windows.

## Cause
vb comes from MP2 (0.5u/0.5u PMOS on pbias, a few uA) against the source follower MP1. The switch puts CVB straight on vb, and MP2's current charges it at about 0.17 V/us. The filter on the tail mirror's gate has no such limit, because iref is the diode node of XM4 and settled within 1 us.

## Fix
MP3 and MP5 (eight units of MP2 and of MP1, in series with a PMOS and an NMOS switch on vco_fast) drive vb beside MP2 and MP1 while vco_fast is high. The current density is the same, so vb keeps its level within a few mV. The same deck on commit f54e3ae, with vco_fast held high to 12 us:

| Corner | vb at 1.65 us | vb at 2.06 us | vb at 12 us | vb with vco_fast low (operating point of the oscillator deck) |
|---|---|---|---|---|
| typical | 1.1468 V | 1.1472 V | 1.1470 V | 1.1519 V |
| slow | 1.0891 V | 1.0919 V | 1.0927 V | 1.0974 V |
| fast | 1.1886 V | 1.1886 V | 1.1881 V | 1.1934 V |

The boosted vb sits 5 to 6 mV below the level that MP2 and MP1 alone hold, about 1.5 MHz, which vbq takes up through the filter after START. The boost draws current only through BIAS and START. The last column comes from the first sample of the model bench's preset runs (`signoff sim signoff/ambrate.toml model --corner CORNER --samples 0`, commit 6dbfed1).
