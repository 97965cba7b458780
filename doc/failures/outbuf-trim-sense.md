# Output buffer: fine trim sensed ahead of the driver

## Seen
The first fine trim sensed a small replica inverter whose PMOS took segment 0's PMOS gate and whose NMOS took its NMOS gate, so that it switched with the pad but drove only its averaging filter. In a nominal run of benches/buffer.sp at typical and 1244.16 MHz (schematic, 60 ns from the reset values) the trim settled with the replica at 50 %, but the pad stayed at 51.5 %.

## Cause
The driver's own skew into the 1 pF pad is about 1.5 % at 1244.16 MHz, and a replica with a light load switches far faster than the pad and does not see it. A replica scaled to the driver would still differ at each rate, since the rates use one, two or four segments.

## Fix
The trim's averaging filter (25 kOhm rppd, 0.2 pF) now takes the pad itself, behind the mux and the whole driver. The resistor draws at most 24 uA from the pad, which the driver does not notice. The trim still acts at the input buffer ahead of the pre-driver, with a range of about +-1.8 % at 1244.16 MHz (vt from 0.3 V to 0.9 V moved the pad from 37.0 % to 40.5 % at typical, early in a run).
