# Bias start-up branch stayed on in normal operation

## Seen
In the first operating-point check of the bias cell at typical, the start-up sense node sat at 0.22 V instead of near vdd. The start-up device M16 therefore kept injecting current into nbias, the amplifier tail ran above its 5 uA, and fb settled 6.4 mV above vref. The reference current came out 2 % high (20.42 uA instead of about 20 uA in bias_tb).

## Cause
The sense pull-down M14 (0.3u/8u with its gate on en) sinks about 3 uA, more than the 2.5 uA that the sense PMOS M13 sourced at the time. The sense node never rose, so the start-up never released. The amplifier load devices also had a W/L of 1 against 1.25 for a scaled copy of the mirror, which added a systematic offset on top.

## Fix
M14 is now 0.15u/10u (about 1 uA), M13 is a quarter of the mirror device (5 uA), and the amplifier loads are exactly 1/8 of the mirror W/L, so the load node sits at the pbias voltage. The sense node now settles within 80 mV of vdd at all three corners, fb is within 0.4 mV of vref, and removing M16 from the netlist moves fb by less than 1 uV at slow and fast.
