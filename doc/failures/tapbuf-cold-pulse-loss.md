# Tap buffer: pulses lost at the slow and cold crossing

## Seen

The tap buffer's testbench (`benches/tapbuf_tb.sp`: 1244.16 MHz input at 40 % duty through 300 Ohm, 13 fF load, enable at 4 ns) was run on the schematic at the crossing of slow transistors, worst-case passives, 1.14 V and -40 C (`make crossings`, corner `slow_cold`). The output made 57 rising edges in 196 ns instead of about 240. It stayed low from enable to about 35 ns, toggled for a few ns, sat low again from about 50 to 60 ns and high near 80 ns, and toggled steadily only from about 150 ns. Meanwhile vc wandered between 0.56 and 0.62 V and the two output averages swung up to 0.2 V either side of mid-rail. The testbench's count of output edges ran out at the 57th falling edge, so the run gave no duty figure. At typical the same testbench settled to 50.1 % in 27.7 ns.

## Cause

Not yet found. The output sticks at either rail while vc stays near mid-rail, which points at the two starved inverters, which seem unable to pass a 321 ps high pulse with the currents that vc sets at this crossing. The corrector then chases averages of a signal that comes and goes.

## Fix

None yet. The tap buffer must pass every pulse at this crossing. The case should be kept as a row of the buffer bench once mended, or else be listed in `signoff/pending`.
