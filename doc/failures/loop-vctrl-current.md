# A current into vctrl that is not the pump's

## Seen
In the ten transistor cycles of the whole deck the filter gained about 3 fC a cycle more than the pump's current and the phase errors account for: 30 fC over ten cycles at slow, with fb running early, gave a correction ratio of -19 against 0.5 to 2. A run of the whole deck at typical with the pump off (cp_en = 0, no reference, band 10, vctrl and C1 preset at 0.621 V, schematic) showed two things on the filter's whole charge (C1 times its voltage plus C2 times vctrl averaged over 1 ns):
- a step of 44 fC in the first 1.5 ns, as the tank starts from its preset kick, which raised vctrl by 22 mV;
- then a steady rise of 0.45 fC a ns, a current of about 0.45 uA into vctrl.

## Cause
Not settled. With the pump off, the current comes from the oscillator side of vctrl. The AC-coupled varactors hold their gates near 1.15 V with the tank's swing on top, and vctrl on their source and drain, so gate current of the thin-oxide varactors is the first suspect. In lock the pump must cancel it, which at 84 uA is a static offset of about 34 ps, above the 20 ps of the lock rule.

## Fix
Open, in the oscillator. The loop bench now judges the pump on the filter's whole charge, so the start step no longer counts, but the steady current still does.
