# Jitter estimate misses on the oscillator's tail flicker

## Seen
The first noise bench (`signoff sim build/noise/ambrate_noise.toml noise --corner typical -j 1`, schematic netlists of commit bfff444) gave 2.32 ps rms from 10 kHz to 77.76 MHz against the 1.5 ps of the jitter row, with the detector, the dividers and the output path still left out. The oscillator alone gave 2.30 ps against a budget of 0.15 ps. Its free-running phase noise was -59.6 dBc/Hz at 100 kHz and -86.0 dBc/Hz at 1 MHz at 4985 MHz, falling at 30 dB a decade, so flicker sets it up to and past the loop's 2.66 MHz.

## Cause
The tail current's flicker is upconverted. The pair hands the tail's current to one side of the tank or the other, and the ISF has a large part that follows the amplitude (AM to PM through the varactors), so the two halves of the cycle add instead of cancelling. The weighted ISF mean gives -50 MHz/mA of pushing, and a separate pushing run gave -71 MHz/mA (doc/noise.rst). Between 10 kHz and 100 kHz, 82 % of the tank's noise power at a switched bias point comes from the flicker of XM4 in the vco cell, the 2 um by 0.5 um reference device that XM14 mirrors 300 times, and most of the rest from XM1 and XM3 of the bias cell.

## Fix
The tail mirror's gate (XM14) and the varactor bias (vbq) were each given 200 kOhm of rppd and 10 pF of cap_cmim, shorted by vco_fast while the sequencer is in BIAS and START (commit e9c65f8). The noise bench of commit 89c9aa2, which weights the tail's noise by the probe gain at 32 bias points and passes it by a pushing run's figure, gave on the schematic at typical (`signoff sim build/h4/ambrate_noise.toml noise --corner typical --samples 0`, estimates, doc/noise.rst):

| Figure | Before the filter (aeb3cd9) | Filtered (89c9aa2) |
|---|---|---|
| oscillator | 3.22 ps | 1.05 ps |
| varactor bias, direct FM | 0.135 ps | 0.079 ps |
| total without detector, dividers and output path | 3.24 ps | 1.09 ps |
| free-running phase noise at 1 MHz | -83.0 dBc/Hz | -93.0 dBc/Hz |
| pushing run, ISF's DC term | -69.3, -52.3 MHz/mA | -70.8, -51.2 MHz/mA |

The total meets the 1.5 ps of the jitter row so far, but the oscillator still takes seven times its budget of 0.15 ps. What is left between 1 and 10 MHz comes mostly through the cascode's gate (vcasc), which the filter does not cover: XM6 to XM9 give 42 % of the tank's noise power there, the bias cell 32 % and XM4, through XM6, 12 %. Filtering vcasc as well, or a larger capacitor on it, is the next step, to be checked again on start-up gain, band rows and cold start.
