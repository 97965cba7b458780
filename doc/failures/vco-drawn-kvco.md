# Drawn oscillator: Kvco low at the bottom of the lock range

## Seen
After the tank was re-centred on the merged extraction (commit 642d1ac), the drawn bench (`signoff sim signoff/ambrate_vco.toml vco_drawn --corner C --samples 0`) read the gain of the band nearest 4976.64 MHz at vmid - 0.22 V, vmid and vmid + 0.22 V as 205.8, 226.7 and 273.1 MHz/V at typical, 227.0, 278.9 and 260.7 MHz/V at slow, and 184.8, 230.6 and 273.2 MHz/V at fast. The drawn_kvco_lock row needs 215 MHz/V at all three points. The vco bench of signoff/ambrate.toml on the schematic with the extracted tank load read 241 to 268 MHz/V for its lowest point at the three corners, with a flat curve about vmid.

Before the re-centring, with MP1 at 1 um, band 15 of the drawn oscillator reached only 55.5 MHz below vmid at fast, so the window's low end lay inside the calibrated range (drawn_band_window).

## Cause
The varactors' C-V step sits above vmid, so at vmid - 0.22 V they are close to full inversion and their capacitance hardly moves. The extraction's extra fixed capacitance on the tank (about 95 fF across it) and on the varactor gates (85 fF each) dilutes what swing is left. The drawn bench on the schematic shows the same rising gain (243.9, 297.7 and 316.1 MHz/V at fast in band 12), so part of the difference from the vco bench comes from the two benches' bias (the drawn bench feeds iref from a line fitted to the bias cell, the vco bench from the bias cell itself) and not from the layout alone.

## Fix
Partly fixed. MP1 and MP5 went from 1 um to 2.2 um wide, which lowers vb and moves the step towards vmid: band 15's reach below vmid at fast rose from 55.5 to 59.1 MHz and the window's ends now lie outside the calibrated range at every corner. The gain at vmid - 0.22 V is still short at typical and fast. The next step is to centre the varactor bias on the extraction once every bench reads it (a lower vb reference than one PMOS drop above vmid, or more varactor with the coil trimmed to keep the band centre), and to read kvco_lock from the vco bench on the extraction.
