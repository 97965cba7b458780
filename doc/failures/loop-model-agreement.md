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
The settling run's error crept on after the pull-in, and the model takes one fixed offset. The pump's own nodes settle within about 80 ns; the creep was the filter's zero node draining back through R1, read too negative through a 50 ps maximum step (cp-offset-drift.md). With the settling run's drive, the detector deck at typical read -5.7 ps over its second cycle and -11.1 ps over its eighth, and the settling run ends at -19 ps. With equal drives on both inputs the detector deck read +1.3 ps, so about 7 ps of the gap was the shape of the fb edge at the pins. Subtracting each run's settled mean removes a constant offset but not one that moves, so the drift reads as disagreement.

## Fix
The drift was the filter's pull-in tail (R1 C1 = 0.56 us) read through the settling run's 50 ps maximum step, which put the error about 6 ps too negative by 1.3 us (cp-offset-drift.md). Attempts:
1. The settling run starts with fb low (slow, the start transient).
2. The detector deck drives fb as the settling run does and reads the error at the detector's pins, which moved the fitted offset from +1.3 ps to -5.7 ps at typical.
3. Reading the detector's charge over a later cycle follows the drift (eighth cycle -11.1 ps) but costs about 30 s of one core a cycle.
4. The settling run at a 20 ps maximum step, which stayed within 0.4 ps of a 10 ps step. In `.ci/run` on commit 9a41e6e (schematic) the settling run's offset was -12.0, +5.0 and -18.3 ps with spreads under 0.1 ps, and agreement 9.7 % at typical, 9.5 % at slow and 17.1 % at fast, with offset differences of 6.2, -3.3 and 11.2 ps.
