# Drawn oscillator: bands below the range on the extracted netlist

## Seen
The drawn oscillator bench (vco_drawn) on the extracted netlist of build/layout/vco.gds, with the tree at commit 892eb2b, put the top of band 0 at 4.739 GHz at typical, 4.834 GHz at slow and 4.635 GHz at fast, against 5.347, 5.526 and 5.168 GHz for the same bench on the schematic. The row drawn_band_cover_high needs 5.05 GHz at every corner. One code step near band 0 fell from 25 MHz to 14 MHz at typical, and band 0's vctrl span from 200 MHz to 125 MHz.

The first run of the bench through signoff stopped at run_deck's 1800 s time-out, because all 32 points of a corner ran in one ngspice run and each point takes about 70 s on the extracted netlist.

## Cause
The extraction adds 128 fF from each tank node to tail, 82 fF to vss and 45 fF between the two tank nodes, about 160 fF of differential tank capacitance by a hand estimate. The bottom plates of bank bit 3 couple by 28 fF across their switch, and the varactor gates carry 105 fF each to vss and vctrl, which narrows the share of the bank and the varactors in the tank.

## Fix
Not fixed. Band 0 has every bank bit off, so the codes cannot raise it. The differential tank capacitance at fast must fall by about 155 fF (or the coil must drop to about 1.01 nH), and the bank's range must then be checked again against band_cover_low on the extracted netlist. The bench now runs four bands to an ngspice run.
