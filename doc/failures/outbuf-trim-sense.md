# Output buffer: fine trim sensed ahead of the driver

## Seen
The first fine trim sensed a small replica inverter whose PMOS took segment 0's PMOS gate and whose NMOS took its NMOS gate, so that it switched with the pad but drove only its averaging filter. In a nominal run of benches/buffer.sp at typical and 1244.16 MHz (schematic, 60 ns from the reset values) the trim settled with the replica at 50 %, but the pad stayed at 51.5 %.

## Cause
The driver's own skew into the 1 pF pad is about 1.5 % at 1244.16 MHz, and a replica with a light load switches far faster than the pad and does not see it. A replica scaled to the driver would still differ at each rate, since the rates use one, two or four segments.

## Fix
The trim's averaging filter (25 kOhm rppd, 0.2 pF) now takes the pad itself, behind the mux and the whole driver. The resistor draws at most 24 uA from the pad, which the driver does not notice. The trim still acts at the input buffer ahead of the pre-driver, with a range of about +-1.8 % at 1244.16 MHz (vt from 0.3 V to 0.9 V moved the pad from 37.0 % to 40.5 % at typical, early in a run).

## Balance point
The trim balances the pad's mean voltage against mid, which is not quite the duty at mid-swing, because the pad's two edges differ. In the nominal buffer bench run at typical (`signoff sim signoff/ambrate.toml buffer --corner typical --samples 0`, schematic) the pad stood at 49.51 % duty with a mean of 0.589 V (49.1 % of vdd) at 1244.16 MHz, and vt was still rising at 0.763 V. Secant steps on vt, each a short hand run of benches/buffer.sp from the nominal settled state at typical (schematic, steps of at most 0.1 V), had taken vt to 1.15 V at 1244.16 MHz and 1.49 V at 622.08 MHz without bringing the pad's mean to mid when they were stopped. The balance may therefore lie at or past the end of the trim's range. This is not resolved. The buffer bench holds the trim near its nominal vt, because it settles in microseconds.
