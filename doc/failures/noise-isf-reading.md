# Noise bench: ISF, flicker and pump readings that were dropped

## Seen
The first runs of the noise bench at typical (`signoff sim build/noise/ambrate_noise.toml noise --corner typical -j 1`, schematic) read an ISF whose shifts scattered about a smooth curve by 20 to 30 % of its rms, and the oscillator's and the pump's jitter moved by factors of 4 to 37 between ways of reading the same kind of run.

## Cause
A kick moves the tank's zero crossings by a step at once and by a tail of about the same size that settles over some two cycles while the amplitude recovers. A line and a step fitted to the crossings between neighbouring kicks took part of each tail as drift. The noise spectra at the bias points give no sign, so the tail's flicker, which the pair hands to the tank with opposite signs in the two halves of the cycle, cancelled. The pump's noise was weighted by the share of the cycle in each state, which is right for white noise but passes gated flicker by the share instead of its square. With the sign alone, the pair's own noise near the crossings went through the ISF's DC term with the tail's sign, which flips between the two crossings as the ISF does, so it added where it cancels. Eight bias points left the pair's crossings, where it hands the tail over within a thirty-second of a cycle, between points.

| Attempt | What it showed |
|---|---|
| 24 kicks 4.04 cycles apart, each shift from a line and a step through the crossings on either side | ISF rms 0.60 rad/pC, scatter 0.18 rad/pC, and the period after each kick crept back over several cycles |
| 20 kicks 6.05 cycles apart, the same number of crossings on either side | ISF rms 0.94 rad/pC, scatter 0.14 rad/pC |
| flicker through the ISF mean without signs | -107.6 dBc/Hz at 1 MHz free running, 0.19 ps from the oscillator |
| the same spectra with the sign from a tail probe at each bias point | -86.0 dBc/Hz at 1 MHz |
| pump noise weighted by the share of each state | 0.79 ps from the pump |
| the tail's sign at 8 bias points, whole noise through the ISF's DC term (commit bfff444) | 2.30 ps from the oscillator, pushing by the DC term -50 MHz/mA against -71 MHz/mA from a separate pushing run |
| the probe gain at 8 bias points, tail's noise split from the devices' own (oscillator of aeb3cd9) | DC term -49.6 MHz/mA against a pushing run's -69.3 MHz/mA |
| the same at 32 bias points | DC term -52.3 MHz/mA, 2.4 dB under the run |

## Fix
`ambrate.noise.kick_shifts` fits all crossings at once, with a cubic drift and a step and exponential tail for each kick, and counts step plus tail. The kicks are 6.05 cycles apart. `benches/noise_vco.sp` runs an AC probe at the tail at each bias point, and its gain, amplitude and sign, weights the ISF (`oscillator_phase_psd`). The pump's flicker passes by the square of each state's share and its white noise by the share (`gated_psd`), which gave 0.22 ps. The bench now takes 32 bias points, splits the tank's noise into the tail's own (`tail_referred`, through the probe gain) and the devices' own, and passes the tail's by a pushing run's figure, with the ISF's DC term printed beside it (`oscillator_phase_psd`, `pushing_run`). The DC term still reads 2.4 to 2.8 dB under the run, for reasons not found yet.
