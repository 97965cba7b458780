# Tail cascode gate carries the bias noise past the tail filter

## Seen
With the tail mirror gate and the varactor bias filtered, the noise bench's split of the oscillator's noise from 1 to 10 MHz put 42 % of the tank's noise power on the cascode bias of the vco cell (XM6 to XM9), more than on the bias cell or on XM4 (doc/noise.rst, "The oscillator's flicker"). That is an estimate on the schematic at typical.

## Cause
XM13, the tail's cascode, had its gate on vcasc, the node that XM8 drives into the weak diode XM9 and that also biases the reference cascodes XM3 and XM5. XM6's gate sits on iref ahead of the tail filter, so the bias cell's and XM4's noise reach vcasc as well. vcasc is a 11.7 kOhm node, and with CV on it the only pole lay near 4 MHz (AC run at the operating point, extraction of commit b3c649c, typical), so the noise of the whole 1 to 10 MHz range reached the tail.

## Fix
XM13's gate now has its own node, vcascq, behind four 49 kOhm rppd (XRC1 to XRC4), and CV moved onto it, which gives a corner near 230 kHz. The reference cascodes stay on vcasc. A transmission gate (XMCN 2u, XMCP 4u) shorts the chain while vco_fast is high, like the one on vb, because vcasc sits at 0.66 to 0.79 V over the corners, too high for an NMOS alone at slow.

A one-off `.noise` run on the schematic at typical, at the operating point with the oscillator enabled but not running (the bias cell and the oscillator alone), read the noise at XM13's gate as below. It includes the new resistors' own noise. Figures are estimates.

| Frequency | Before (vcasc) | After (vcascq) |
|---|---|---|
| 1 MHz | 84.2 nV/rtHz | 20.1 nV/rtHz |
| 3.2 MHz | 49.9 nV/rtHz | 5.5 nV/rtHz |
| 10 MHz | 18.8 nV/rtHz | 1.6 nV/rtHz |
| 1 to 10 MHz, integrated | 126 uV rms | 17.4 uV rms |

In the cold-start deck of the varactor bias (bias cell and oscillator schematic, vco_fast held high from the bias enable, a one-off run), vcascq stood within 0.2 mV of its level with vco_fast low at 1.65 us at typical, slow and fast. The four resistors stand in a column of their own right of the vb filter, which widens the cell by 5.25 um (52431 to 54285 um2), and the bias row's tracks moved to a 1.35 um pitch to make room for the vcascq track.

vcascq is now a slow node once vco_fast is low. When the tank starts, the tail's mean voltage rises by about 30 mV and lifts vcascq through XM13's gate-drain capacitance by about 6 mV, which then decays with the chain's time constant of about 0.6 us instead of about 35 ns. A one-off 40 ns run of the drawn deck (band 8, vmid, typical, extraction of commit ee41908) showed vcascq at 0.7247 V from 1 to 2.5 ns and 0.7243 V at 35 to 40 ns, against 0.7185 V at the operating point, while vcasc stayed at 0.7190 V. 10 mV on XM13's gate moves band 8 at vmid by 1.9 MHz (a one-off run, the drawn deck with a source in series with the gate), so the step is worth about 1.1 MHz. In the chip the transmission gate is closed when the oscillator starts in START, so the step decays through vcasc before SEARCH. Decks that start the tank with vco_fast low see it decay over microseconds, so the oscillator, whole and noise decks preset vcascq with the other slow nodes (doc/failures/loop-cascode-gate-preset.md).

On commit ee41908, after `make netlist layout extract`, `signoff run signoff/ambrate_vco.toml --only drc,lvs,pex,faults -j 2 --out build/signoff/h9_vco_cascode_chk` passed all four checks. The drawn bench (`signoff sim signoff/ambrate_vco.toml vco_drawn --corner C --samples 0 --out build/signoff/h9_casc_drawn_C`) and the vco bench (`signoff sim signoff/ambrate.toml vco --corner C --samples 0 --out build/signoff/h9_casc_vco_C`) met every row on the extraction:

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| drawn cover_low_ghz, cover_high_ghz | 4.793, 5.193 | 4.864, 5.314 | 4.719, 5.074 |
| drawn window_margin_mhz | 18.61 | 22.09 | 15.60 |
| drawn kvco low, mid, high (MHz/V) | 256.9, 261.0, 303.6 | 287.4, 318.7, 271.0 | 240.1, 271.2, 322.6 |
| drawn startup_gain | 3.93 | 3.22 | 4.73 |
| vco cover_low_ghz, cover_high_ghz | 4.804, 5.209 | 4.870, 5.324 | 4.738, 5.097 |
| vco window_margin_mhz | 21.21 | 22.96 | 19.58 |
| vco kvco_min (MHz/V) | 254.1 | 251.8 | 248.7 |
| vco count_min, count_max | 4, 4 | 4, 4 | 4, 4 |
| vco startup_gain | 3.93 | 3.22 | 4.73 |

The bands and the start-up gain agree with the runs before the change within 0.2 MHz and 0.01. The drawn kvco_mid at typical read 261.0 MHz/V against 279.1 before. The same drawing extracted from a copy of the tree before the commit read 281.2 MHz/V (build/signoff/h9_trial_drawn_typical), so that difference is the spread between extractions and runs, not the filter.

The noise bench in CI on commit eb13f4c, on the extracted oscillator at typical, estimated 0.657 ps rms from the oscillator and 0.762 ps in all, against 0.956 and 1.031 ps on commit 2c7c25f before the change (doc/noise.rst).
