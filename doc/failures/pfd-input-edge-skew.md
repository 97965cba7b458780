# Detector input skew from unequal edges

## Seen
With ref driven through 200 Ohm by a 40 ps ramp and fb through 600 Ohm by a tanh edge of 60 ps (20 to 80 %), fb reached its flip-flop 20.5 ps later than ref at typical, measured from each pin's mid-rail crossing (`benches/pfd_tb.sp`, detector d). With a 30 ps tanh edge the skew was 8.4 ps. Both pins were loaded by their counting stage.

## Cause
The pins drove the bypass select's NAND directly. Its stacked NMOS put the switching point well above mid-rail, so a slower rising edge reached it later, and the NAND's slow output passed the difference on.

## Fix
Each clock input now has its own two-inverter buffer ahead of the select, with ext_clk buffered the same way. The first inverter has 7 um of gate, like the counting stage's clock input, but is NMOS-heavy (1u/6u). Only rising edges clock the flip-flops, and its low threshold cancels most of the extra lag that a slow edge causes. A first stage with its threshold at mid-rail (4.8u/2.2u) still left 17.3 ps. With the NMOS-heavy stage the skew is 7.6 ps at typical with the 60 ps edge and 4.6 ps with the 30 ps edge.
