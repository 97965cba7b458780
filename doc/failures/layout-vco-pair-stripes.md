# Oscillator layout, second drawing: pair stripes coupling the tank to the tail

## Seen
The second drawing's first extraction (`signoff run signoff/ambrate_vco.toml --only drc,lvs,pex --out build/signoff/h2_vco_pex` on the layout of commit 628fb06, pair of 56 fingers of 6u/0.13u with the drains taken up above the device) gave 133.5 fF of wiring on each tank node, of which 61 fF to tail and 37.5 fF to vss. The first drawing had 128 fF to tail. A section extraction of the pair alone (Magic on the flat GDS with everything outside x = -35 to 35 um, y = -3.6 to 8 um erased) gave 110 fF per node, and a section of XM1's fingers alone (no crossings, collector or rails) still 52 fF to tail.

## Cause
Inside the fingers each drain stripe's Metal1 runs beside two source stripes 0.25 um away, over the whole finger. Summed over a device that is twice the drain stripes' length, which equals the total width, so it does not shrink with fewer, wider fingers. Magic's sidewall rule gives about 0.15 fF/um there, about 50 fF per device. The Metal1 edges also fringe to the substrate.

A further 23 fF from each tank node to vss lies in the gate bars of the device whose gate is on that node (poly, Metal1 and Metal2 over the field at both ends of every finger).

## Fix
The stripes are contacted over the middle half of the finger only (the generator's diffcov 50), with the drain pads in its upper part and the source pads in its lower part, and the source bar's Metal4 kept to its lower part. The same run on commit e9a1195 gave 99.7 fF per tank node, 35.3 fF to tail. The added series resistance of the uncontacted stripe ends is small against the channel of a 6 um finger.

The gate bars were kept at both ends of the fingers, because a finger contacted at one end only has four times the gate resistance.
