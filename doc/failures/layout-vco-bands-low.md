# Drawn oscillator: bands below the range on the extracted netlist

## Seen
The drawn oscillator bench (vco_drawn) on the extracted netlist of build/layout/vco.gds, with the tree at commit 892eb2b, put the top of band 0 at 4.739 GHz at typical, 4.834 GHz at slow and 4.635 GHz at fast, against 5.347, 5.526 and 5.168 GHz for the same bench on the schematic. The row drawn_band_cover_high needs 5.05 GHz at every corner. One code step near band 0 fell from 25 MHz to 14 MHz at typical, and band 0's vctrl span from 200 MHz to 125 MHz.

The first run of the bench through signoff stopped at run_deck's 1800 s time-out, because all 32 points of a corner ran in one ngspice run and each point takes about 70 s on the extracted netlist.

## Cause
The extraction adds 128 fF from each tank node to tail, 82 fF to vss and 45 fF between the two tank nodes, about 160 fF of differential tank capacitance by a hand estimate. The bottom plates of bank bit 3 couple by 28 fF across their switch, and the varactor gates carry 105 fF each to vss and vctrl, which narrows the share of the bank and the varactors in the tank.

## Fix
The pair was redrawn as 56 fingers of 6 um with its drains taken up above the device, and the varactors were moved beside the coupling capacitors. That brought each tank node from 271 fF to 100.5 fF of wiring (doc/layout.rst). On the merged extraction of that drawing, with the 1.2 nH coil, band 0 at vmid still sat at 4815 MHz at fast against the 4992 MHz that drawn_band_cover_high needs when the bands are read as the logic calibrates (f(band, vmid) + 58 MHz).

The tank was then re-centred on the extraction. The coil went to 1.105 nH (Q 10 kept), which raises every band by about 4 %. The bank's unit grew from 3.92 to 4.11 um, so that band 15 at slow falls further below the 4958 MHz that band_cover_low allows. With the commit 642d1ac tree, the drawn bench on the merged extraction reads cover_high 5.083 GHz at fast and cover_low 4.865 GHz at slow, both met (doc/layout.rst). The schematic's estimated tank load (spice/wires/vco.spice) now comes from the same extraction, so the vco bench in signoff/ambrate.toml reads the drawn tank's centre.
