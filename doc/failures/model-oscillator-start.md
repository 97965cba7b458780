# Oscillator never starts from its enable

## Seen
The model bench's start-up deck (benches/fit_start.sp at typical, schematic) enables the bias at 0.2 ns and the oscillator at 1.65 us. The bias cell's iref_cp reached 20.0 uA within 228 ns, but after vco_en rose the oscillator drew less than 0.5 uA from iref_vco, and a 2 fC kick across the tank rang down to nothing within 20 ns. The same deck with bias_en high from the start found an operating point with 0.1 uA in iref_vco. The other decks start the oscillator from an operating point with its enable already high and a large .ic on the tank, and there it runs.

## Cause
The oscillator's cascode bias is self-referenced. vcasc comes from M8, which mirrors pbias, and pbias takes its current through M5, whose gate is vcasc. While en is low, M10 holds vcasc at vss. When en rises nothing lifts vcasc, so M3 and M5 stay off, iref has no path into the reference device, and the tail mirror stays off. The zero-current state is stable.

## Fix
Open, in the oscillator cell. A start-up path that pulls vcasc up (or a resistor or diode reference for the cascode) is needed. Until then the model bench prints no cold start figure, and its fit records the start-up run's length in place of vco_start_s, with the reason in the fit's source.
