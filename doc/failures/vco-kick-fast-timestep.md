# Oscillator deck stopped at fast by a larger start-up kick

## Seen
To shorten the settling of the tank amplitude, the preset kick of the oscillator deck was raised from 0.05 V to 0.055 V and 0.06 V on each tank node. At the fast corner and vctrl 0.3 V, bands 0, 4, 5, 9, 13, 14 and 15 then stopped with "timestep too small" on vctrl, between 45 ps and 0.7 ns into the run. With 0.05 V every band runs at every corner.

## Cause
At fast the tank settles at 1.44 V differential, and the varactors at vctrl 0.3 V swing from depletion into strong inversion each cycle. The kit's NQS model (rfmode=1) then gives the trapezoidal rule no time step that meets its error on vctrl, which is the varactors' common source and drain. Setting xmu to 0.49 or 0.45 made those runs complete, but xmu 0.45 also damped the amplitude by 5 % and raised the frequency by 33 MHz at typical, which would set the fitted oscillator apart from the whole deck.

## Fix
The deck keeps a 0.05 V kick with the default trapezoidal rule, and runs long enough for the amplitude to settle within 2 % (2.4 ns for the bands). Any other oscillator deck that raises the kick or the amplitude should expect the same stop at fast.
