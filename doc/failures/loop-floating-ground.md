# Whole deck on a floating ground

## Seen
The first power bench at typical ran its prerun for 24 ns and fb never left 1.2 V. The bias outputs sat at vdd and the tank never moved.

## Cause
The whole-deck builder instantiated the analog top with its port list as written in the subcircuit, so the top's vss pin landed on a deck node named vss that nothing tied to ground. Every cell then floated with its ground.

## Fix
The deck builder puts node 0 on the top's vss pin. The prerun now shows fb rising every 6.43 ns after the oscillator has started.
