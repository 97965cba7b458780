# Buffer bench: corrector kick at the start of a preset run

## Seen
The buffer bench starts each mismatch sample from the tap corrector's and fine trim's settled voltages instead of simulating their settling. With every filter preset to its settled mean, the tap at 1244.16 MHz ran 4 to 6 % low for the first cycles and took about 20 ns to come back (benches/buffer.sp, schematic, no mismatch, slow and typical). With the filters preset to the point of their settled ripple that the first falling edge should meet, it ran 5 to 9 % high instead.

## Cause
A run starts from a DC state with the chain's clock high, so the tap stays high from the start until the chain's first edge has passed the TSPC stage and the tap buffer. At 1244.16 MHz that delay (0.65 ns at typical, 0.9 ns at slow) is longer than half a period, so no preset of the two averaging filters lies on their settled ripple for the whole first phase. The filters differ from each other by up to 140 mV there, which saturates the integrator, and through the 10 kOhm zero resistor its full tail current moves vc by about 60 mV, several percent of duty.

## Fix
None that removes it within the CPU budget. The clock now falls at once, which makes the first phase as short as the chain allows, and the filters start on the settled ripple extended back over the longer first phase. At 1244.16 MHz and 622.08 MHz the bench runs 10 and 6 periods and measures the last two. In a nominal run that point is 0.6 % (typical) and 1.4 % (slow) above the settled duty at 1244.16 MHz. At 155.52 MHz the first phase is shorter than half a period, the preset lies on the ripple, and the run stays within 0.1 % of its settled duty from the first cycle. Under mismatch each sample also starts away from its own settled point, which takes longer (buffer-duty-mismatch).

Since then the bench starts from the whole settled state of every node, which removes this transient (buffer-cpu-budget).
