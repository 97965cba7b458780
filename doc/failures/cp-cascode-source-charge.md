# Charge returned by the cascode sources

## Seen
With the switches on the mirror drains and the detector's drive balanced, the spur bench's offset deck still put +3.2 fC into a held vctrl each cycle at zero delay at typical, +2.8 fC at slow and +3.3 fC at fast (about -35 to -40 ps). Within the cycle the charge ran to -7.8 fC during the pulse and then climbed by 11 fC over the following 5 ns.

## Cause
When a switch opens, the source of its cascode (xu or xn) is left floating. The cascode keeps conducting in weak inversion until its source has moved about 0.2 V, and the channel and junction charge that it lets go reaches vctrl over the rest of the cycle. The next pulse refills the node from the mirror drain instead. The PMOS cascodes have twice the gate area of the NMOS ones at the same current, so the up side returns more. The same late charge makes most of the vctrl ripple at 155.52 MHz.

## Fix
A MIM capacitor on each NMOS cascode source (Cxn) adds the missing charge on the down side, in proportion to the unit, so that the balance does not move with trim. Doubling the NMOS cascode moved the typical charge by only 0.8 fC, and quarter-area cascodes at L = 0.25 um left up and down up to 9.9 % apart over the window at slow, so neither was kept. The attempts below are spur bench runs (schematic, `signoff sim signoff/ambrate.toml spur --corner CORNER`), static offset at vmid - 0.22 V, vmid and vmid + 0.22 V.

| pump | typical | slow | fast |
|---|---|---|---|
| one shared slice, Cxn 32 fF | -17.4, -15.6, -14.9 ps | -4.8, +3.8, +17.2 ps | -17.6, -17.0, -18.4 ps |
| a slice a unit, Cxn 6.8 fF a unit | -5.1, -6.2, -12.8 ps | +1.5, +6.4, +13.2 ps | -9.3, -11.1, -20.2 ps (missed) |
| a slice a unit, Cxn 8 fF a unit | -0.4, -1.3, -8.2 ps | +5.9, +10.7, +17.5 ps | -5.1, -6.7, -16.6 ps |

The first two rows fitted the charge over fb delays of -25 to +15 ps and the last over -15 to +15 ps. The first pump missed the trim range (cp-trim-shared-cascode.md). The second missed the 20 ps of the pump_offset row at fast and vmid + 0.22 V. The third meets it at every point, with 2.5 ps to spare at slow and 3.4 ps at fast, and puts the reference spur at -66.9, -61.7 and -67.4 dBc at typical, slow and fast. The balance holds only as well as the MIM capacitors track the cascodes' channel charge over the corners, and it is the first thing to check after extraction. A pump whose steering leaves no floating cascode source would remove most of the ripple as well.
