# Drawn oscillator: Kvco low at the bottom of the lock range

## Seen
After the tank was re-centred on the merged extraction (commit 642d1ac), the drawn bench (`signoff sim signoff/ambrate_vco.toml vco_drawn --corner C --samples 0`) read the gain of the band nearest 4976.64 MHz at vmid - 0.22 V, vmid and vmid + 0.22 V as 205.8, 226.7 and 273.1 MHz/V at typical, 227.0, 278.9 and 260.7 MHz/V at slow, and 184.8, 230.6 and 273.2 MHz/V at fast. The drawn_kvco_lock row needs 215 MHz/V at all three points. The vco bench of signoff/ambrate.toml on the schematic with the extracted tank load read 241 to 268 MHz/V for its lowest point at the three corners, with a flat curve about vmid.

Before the re-centring, with MP1 at 1 um, band 15 of the drawn oscillator reached only 55.5 MHz below vmid at fast, so the window's low end lay inside the calibrated range (drawn_band_window).

## Cause
The varactors' C-V step sits above vmid, so at vmid - 0.22 V they are close to full inversion and their capacitance hardly moves. The extraction's extra fixed capacitance on the tank (about 95 fF across it) and on the varactor gates (85 fF each) dilutes what swing is left. The drawn bench on the schematic shows the same rising gain (243.9, 297.7 and 316.1 MHz/V at fast in band 12), so part of the difference from the vco bench comes from the two benches' bias (the drawn bench feeds iref from a line fitted to the bias cell, the vco bench from the bias cell itself) and not from the layout alone.

Sweeps of one band from vctrl 0.2 to 1.0 V on a copy of the extraction (trial script `build/h9/probe.py`, the drawn deck at each point) put the steepest part of the curve about 0.1 V above vmid at slow, 0.2 V at typical and 0.25 V at fast. vb - vmid is 0.50 to 0.52 V at all three corners, so the PMOS drop does not follow this spread. The small-signal C-V step of one varactor moves only 0.05 V between slow and fast, so most of the spread comes with the tank's swing, which is largest at fast. A lower vb alone cannot serve every corner. At slow the gain falls off quickly above the step, so moving vb down far enough for fast (about 0.15 V) drops slow's vmid + 0.22 V point below 215 MHz/V. With MP1 at 22u/2u (vb 0.11 V lower) the three points read 264, 278 and 200 MHz/V at slow and 217, 247 and 278 MHz/V at fast.

## Fix
The gain was raised at every point and the step moved down a little:

- The varactors' channel went from 0.13 to 0.14 um. Their overlap capacitance stays the same while the channel's part grows, so on the copy, with MP1 unchanged, Kvco rose by 10 to 18 % at the three points and corners, and the end bands fell by 20 to 26 MHz.
- MP1 and MP5 went from 2.2/2 um to 2.2/0.5 um, which puts vb 0.43 to 0.45 V above vmid instead of 0.50 to 0.52 V, 0.07 V lower at every corner (operating point of the schematic with the bias cell, a one-off run). That raises the end bands by about 20 MHz again, so the calibrated range keeps its place.

On commit b3c649c, after `make netlist layout extract`, `signoff run signoff/ambrate_vco.toml -j 2 --out build/signoff/h9_vco` passed DRC, LVS, pex and the layout fault, and every drawn row was met at every corner. The spec check failed only because the pending row was still listed. The gain at vmid - 0.22 V, vmid and vmid + 0.22 V read 258.6, 279.1 and 302.6 MHz/V at typical, 286.8, 315.7 and 259.7 MHz/V at slow, and 238.0, 272.2 and 321.7 MHz/V at fast (extracted, drawn bench). The start-up gain at slow fell from 3.24 to 3.22 because of the longer channel's loss. The row is off the pending list. The vco bench of signoff/ambrate.toml, which reads the same extraction since commit ff6d73e, read kvco_lock as 249.2, 247.4 and 251.4 MHz/V at typical, slow and fast on commit 2c7c25f, with every other row met. doc/layout.rst has every figure of both benches.
