# Whole CI: CPU over the 3.5 hours again after the loop's repairs

## Seen
`.ci/run` on commit 7f39328 printed 11,759 s of bench CPU, and the plain decks of the pump and the TSPC stage add about 1,000 s more by their earlier runs, so the whole is about 12,750 s against 12,600 s. The loop bench took 4,330 s against 2,063 s on commit ad7aed4, and the model bench and its fault reruns 2,270 s against about 1,130 s.

## Cause
From the run folders' cpu_s.txt in that run:

| run | CPU a corner | on ad7aed4 |
|---|---|---|
| settling run (loop) | 548 to 684 s | about 170 s |
| detector fit (model, loop, noise, fault) | 146 to 154 s | about 16 s |
| offset deck (loop) | 73 to 83 s | not run |
| ten transistor cycles (loop) | 472 to 550 s | about 450 s |

The settling run now carries the first counting stage on each clock and the oscillator's varactor branch, and the detector fit reads the eighth cycle with a counting stage on each clock. Which of the two additions to the settling run costs the most was not measured.

## Fix
Not made yet. The offset deck read within 0.35 ps of a 5 ps step at a 10 ps maximum step, so the detector fit's 4 ps step was tried at 10 ps in one-off runs of the loop bench's detector folders of that CI run (the same decks and netlists, only maxstep changed). The run took 68 s against 151 s at typical and 66 s against 146 s at fast, but the offset moved from -10.46 to -10.14 ps at typical and from -12.83 to -11.40 ps at fast, and the gain by 5 %, so 10 ps is too coarse for the fit as it stands. A step between the two, or a shorter settling of the counting stages, is still to be tried, and the settling run's cost is to be split between the counting stages and the branch before either is changed. Listed as ci_cpu_budget.
