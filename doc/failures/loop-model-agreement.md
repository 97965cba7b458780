# Model and settling run disagree on the phase step

## Seen
The loop bench compares the edge model with the settling run (transistor detector, pump, filter and bias around the fitted oscillator and divider) by the agreement rule of the model note. On the schematic netlists:

| run | corner | settling run's offset | model's offset | agreement |
|---|---|---|---|---|
| first loop bench | slow | -0.6 ps | 6.2 ps | 73.2 % |
| second | typical | -19.1 ps | 0.9 ps | 33.3 % |
| second | fast | -11.8 ps | -0.1 ps | 27.4 % |
| third, fb low at the start, detector driven as the settling run | slow | 3.3 ps | 1.7 ps | 7.1 % |
| third | typical | -18.0 ps | -5.8 ps | 25.9 % |

The first slow figure came from a start transient, described in the note on the settling run's start. At typical the two responses agree within 3 ps for the first 0.2 us. After that the transistor error undershoots to -27 ps at 0.4 us and creeps back towards -19 ps, still moving at the end of the run, while the model settles within 1 us. In the third typical run vctrl also stepped down by 0.8 mV at 2.41 us with no cause in the fitted oscillator, and the error moved from -18.7 ps to -13.3 ps over the last 27 cycles, so that run also missed the lock rule's 2 ps spread.

## Cause
The pump's static offset drifts over the first microsecond of switching, and the model takes one fixed offset. With the settling run's drive, the detector deck at typical read -5.7 ps over its second cycle and -11.1 ps over its eighth, and the settling run ends at -19 ps. With equal drives on both inputs the detector deck read +1.3 ps, so about 7 ps of the gap was the shape of the fb edge at the pins. Subtracting each run's settled mean removes a constant offset but not one that moves, so the drift reads as disagreement.

## Fix
Open. Attempts so far:
1. The settling run starts with fb low (slow, the start transient).
2. The detector deck drives fb as the settling run does and reads the error at the detector's pins, which moved the fitted offset from +1.3 ps to -5.7 ps at typical.
3. Reading the detector's charge over a later cycle follows the drift (eighth cycle -11.1 ps) but costs about 30 s of one core a cycle, and the drift has not ended after 390 cycles.

The slow node in the pump has to be found, and then either preset in the detector deck or removed in the pump, since the same drift is the static offset that lock_corners judges.
