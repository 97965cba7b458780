# Tap buffer: integrator offset from the split tail

## Seen
The review of the first-cut loop (Design review, finding R12) ran the output buffer with mismatch at typical and found about 10 mV of input offset in the tap buffer's integrator, which is 0.42 % of duty at the tap. With the mux and driver added, 30 samples at three corners could reach the 3 % of the duty rows.

## Cause
The integrator's input pair (4u/1u) had a tail device of its own on each side, joined through two 83 kOhm rppd resistors for degeneration. Any mismatch between the two tail devices flows through the resistors and appears as offset, about 10 mV for a few percent of current mismatch. The degeneration was there to keep the integrator slow, so the offset came from a choice of loop gain, not from the pair.

## Fix
The pair is now 2u/2u on one tail (2u/1u, the same size as the bias diode, about 6 uA), with no resistors. Only the pair and the mirror load are left to mismatch, which is a few mV for these areas. The pair now runs in weak inversion and has more transconductance than the degenerated one, so the loop is faster. In benches/tapbuf_tb.sp (ideal 45 % input through 300 Ohm, schematic, no mismatch) settling from the reset value to within 1 % took:

| corner | 1244.16 MHz before | 1244.16 MHz after | 155.52 MHz before | 155.52 MHz after |
|---|---|---|---|---|
| slow | 34 ns | 31 ns | 222 ns | 157 ns |
| typical | | 25 ns | | |
| fast | | 19 ns | | 183 ns |

No run rang at 1244.16 MHz, where the loop gain is highest.
