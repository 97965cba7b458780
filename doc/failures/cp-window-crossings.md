# Window comparator at the crossings

## Seen
The window comparator of commit aab52ab held both thresholds within 4 mV at typical, slow and fast, but the crossings of the specification's ranges (`signoff sim signoff/crossings/ambrate_crossings.toml pump_window -j 2`, on the tree of commit 0b39ce7) gave figures at two of the four crossings only. slow_cold and slow_fast_passives switched in the fast part of the sweep, so the bench refused their figures, fast_hot_low never switched back on the falling sweep, and fast_slow_passives read 13.3 and 13.6 mV against 10.

One-off DC sweeps of vctrl on the same cell netlists, with the bias cell, gave the static errors below (lower and upper threshold, mV). Ranges of this size put the lower threshold outside the slow part of the sweep (0.265 to 0.295 V) and the upper one above its top.

| corner | lower | upper | reference diode (V) |
|---|---|---|---|
| typical | +2.1 | -2.4 | 0.354 |
| slow | -3.4 | +2.3 | 0.347 |
| fast | -1.2 | +1.2 | 0.349 |
| slow_cold | +23.5 | -24.2 | 0.388 |
| fast_hot_low | -27.9 | +22.2 | 0.314 |
| slow_fast_passives | +17.0 | -18.0 | 0.375 |
| fast_slow_passives | -12.5 | +12.7 | 0.334 |

## Cause
The reference was never flat. The NMOS diode at 4 uA per square lies below its zero temperature coefficient, so it falls with heat, and it rises at the slow process. At slow (ss, 125 C) and fast (ff, -40 C) the two shifts cancel, which is where it was set, but a crossing that pairs the slow process with cold or the fast one with heat adds them. Its current from pbias also follows the bias cell's rppd corner and vdd. Because both taps sit a fixed 11/14 of the diode's voltage from their rail, 11/14 of the diode's spread (0.314 to 0.388 V over the seven corners) reached the thresholds.

The other suspects were checked at the operating point and are not the cause. The follower's tail kept 0.29 V at slow_cold and 1.14 V, the comparators' tails stayed biased at -40 C, the string's current cancels in its ratio, and the delay at 0.5 mV/us was 0.7 to 1.4 mV. One more error did show at fast_hot_low. The lower comparator's NMOS load mirror (4u/4u at about 0.15 uA) sat at 0.10 V of drain there, out of saturation, while the second stage's device sat at about half the supply. The two no longer carried the same current density, which put a further 7 mV on the lower threshold.

## Fix
Each tap now mixes a ratio of vdd with the reference. A ratio alone moves 14 mV over the supply range, and the supply sets the sign of that move at each crossing. The reference was made to move the other way in the same corners: a denser diode (1u/12u at 1 uA, about 12 uA per square, 0.51 V at typical) lies above its zero temperature coefficient and rises with heat, the slow process and its bias current. The string keeps 11 units from each tap to its rail, 41 units now run from the follower's output to the lower tap, and an arm of 46 units ties each tap to the opposite rail. Each threshold is then about 0.16 vdd plus 0.18 of the reference, measured from its own rail. The diode's size and the unit counts were chosen by a minimax fit of one-off DC thresholds over the seven corners, with the follower and the bias cell in place.

The lower comparator's load mirror is 1u/8u (and its second stage 2u/8u), which keeps about 0.24 V on its drains at fast_hot_low. The follower's input pair is 16u/2u for headroom at the higher reference. The cell's comparator draws about 5.9 uA instead of 5.2 uA. With the fix the largest error over typical, slow, fast and the four crossings is 7.7 mV (fast_hot_low, lower threshold, falling sweep), and 5.4 mV over 30 mismatch samples at typical (doc/pump.rst, section "Window comparator").
