# Oscillator deck stopped at fast by the start-up kick

## Seen
To shorten the settling of the tank amplitude, the preset kick of the oscillator deck was raised from 0.05 V to 0.055 V and 0.06 V on each tank node. At the fast corner and vctrl 0.3 V, bands 0, 4, 5, 9, 13, 14 and 15 then stopped with "timestep too small" on vctrl, between 45 ps and 0.7 ns into the run. Once the varactor coupling grew from 2.5 pF to 3.5 pF, the 0.05 V kick itself stopped bands 4, 5, 8 and 9 at fast and vctrl 0.3 V, 50 to 110 ps into the run, in the vco bench through signoff.

## Cause
At fast the tank settles at about 1.44 V differential, and at vctrl 0.3 V the varactors swing from depletion into strong inversion on the first peaks after the kick. The kit's NQS model (rfmode=1) then gives the trapezoidal rule no time step that meets its error on vctrl, which is the varactors' common source and drain.

We tried, on those four bands at fast:

| Change | Runs | Side effect at typical, code 8 |
|---|---|---|
| xmu 0.49 | all four | +6 MHz, 1.2 % less amplitude, about 35 % more CPU |
| xmu 0.45 | all four | +33 MHz, 5 % less amplitude |
| reltol 1e-4 | all four | +4 MHz, about 2.5 times the CPU |
| trtol 1 | all four | +3.5 MHz, about twice the CPU |
| vctrl driven through 1 kOhm in place of 100 kOhm | band 5 still stops | none |
| kick 0.04 V | all four, and all 32 band edges at fast | none, the amplitude settles within 2 % by 1.29 ns |

## Fix
The deck starts from a 0.04 V kick with the default trapezoidal rule, and the band runs last 2.5 ns so that at least five settled cycles follow the amplitude's settling. The options that also cure it move the frequency by 3 to 33 MHz against the whole deck, so they are not used. Any other oscillator deck that starts the tank harder, or runs a larger amplitude, should expect the same stop at fast.
