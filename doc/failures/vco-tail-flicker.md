# Jitter estimate misses on the oscillator's tail flicker

## Seen
The first noise bench (`signoff sim build/noise/ambrate_noise.toml noise --corner typical -j 1`, schematic netlists of commit bfff444) gave 2.32 ps rms from 10 kHz to 77.76 MHz against the 1.5 ps of the jitter row, with the detector, the dividers and the output path still left out. The oscillator alone gave 2.30 ps against a budget of 0.15 ps. Its free-running phase noise was -59.6 dBc/Hz at 100 kHz and -86.0 dBc/Hz at 1 MHz at 4985 MHz, falling at 30 dB a decade, so flicker sets it up to and past the loop's 2.66 MHz.

## Cause
The tail current's flicker is upconverted. The pair hands the tail's current to one side of the tank or the other, and the ISF has a large part that follows the amplitude (AM to PM through the varactors), so the two halves of the cycle add instead of cancelling. The weighted ISF mean gives -50 MHz/mA of pushing, and a pushing run by hand gave -71 MHz/mA (doc/noise.rst). Between 10 kHz and 100 kHz, 82 % of the tank's noise power at a switched bias point comes from the flicker of XM4 in the vco cell, the 2 um by 0.5 um reference device that XM14 mirrors 300 times, and most of the rest from XM1 and XM3 of the bias cell.

## Fix
Not fixed yet. The tail's reference needs a low-pass between XM4 and the gates of XM14 (a resistor and a capacitor that put the corner well below 10 kHz), or a larger reference device with a smaller mirror ratio, and the pushing may be lowered by the varactor bias. Each change must be checked again on the oscillator's start-up gain and band rows.
