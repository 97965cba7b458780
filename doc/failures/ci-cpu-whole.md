# Whole CI: CPU time over the 3.5 hours

## Seen
`.ci/run` on commit 078af6f spent about 14,670 s of CPU (the benches' cpu_s figures), 4.1 hours against the 3.5 hours that let CI end inside 120 minutes on a 2-core machine, and the 2.5 hours aimed at while the layout and the flow are still to come: buffer 5111 s, loop 4969, model 1288, faults 1114, vco 984, spur 554, power 524, logic 120.

## Cause
Each run's own CPU time now lands beside its outputs (cpu_s.txt in every run folder, written by ambrate/spicerun.py). From those, and from the run folders of hand runs at typical (schematic, one bench at a time):

| bench | run | CPU, about | what it waits for |
|---|---|---|---|
| model | start-up, bias part, 1.65 us at a 100 ps step | 99 s | nothing oscillates before vco_en |
| model | start-up, oscillator part, 30 ns at 4 ps | 98 to 118 s | the tank's amplitude and slow nodes |
| model, loop | band search, presets, tuning, chain, far, detector | 240 s | |
| loop | settling run, 2 us at a 20 ps step | 620 to 700 s | the pump's pulses between long quiet stretches |
| loop | ten transistor cycles, 72 ns | 860 s | 7.3 ns before fb's first rising edge |
| buffer | one mismatch sample, three rates | 124 to 217 s | the tap corrector (20 to 30, 15 to 30 and 10 to 25 periods) |
| power | the 622.08 MHz mode | 165 s | no row reads it |
| vco | 16 bands at both vctrl ends | 228 s | |

The circuit fault reruns the model bench at every corner, so the model bench's cost counts twice.

## Attempts
1. The buffer bench's runs were made 20, 15 and 10 periods long at first, then five periods at a time. On eight samples at typical this gave no gain (mean 161 s a sample), because each run's start-up cost ate what the shorter reads saved (buffer-cpu-budget.md).
2. The buffer's time step was made a fiftieth of the period at the two fast rates (34 and 27 % less CPU in those runs, duty 0.05 and 0.07 % lower than a two-hundredth on one sample, against 0.01 % at a hundredth). Eight samples then took a mean 124.5 s, 23 % less, and moved by 0.03 % or less. Kept.
3. The settling run at a longer step with a tighter local error (trtol 1): 80 ps stayed within 0.66 ps of a 10 ps run at typical and 0.73 ps at fast, closer than the old 20 ps step at fast, for about 28 % less CPU (cp-offset-drift.md). Kept.
4. The bias part of the start-up run at a 1 ns step: bias start within 1 ns of the 100 ps step at every corner, 13 s instead of 99 (model.rst). Kept. The oscillator part at 8 ps stopped with a time step too small at 1.6 ns, and at 20 ns instead of 30 read the start 4 ns earlier at fast and typical, since the amplitude still creeps; both stay.
5. The ten cycles with the chain preset so that fb rises first about 1 ns in: the filter's charge, read a quarter period ahead of the first fb edge, then fell inside the tank's start, and the correction ratio came out 3.9 and 4.5 at typical and slow against the 0.5 to 2 of the lock rule. Dropped. The chain now starts so that fb falls first and rises near 4.3 ns instead of 7.3 ns, and the fit's chain run stops at 6 ns instead of 8.2.
6. The 622.08 MHz power run left CI for `make power-rates`.
7. Two tuning points fewer in the fit (outer points, chain point and far band only) moved Kvco at lock by 0.5 % at typical but vctrl's start step in the ten cycles by 1.4 mV, about 0.4 MHz; not taken. A held-off tap buffer cut to the devices on its input was tried on the ten cycles, but the trial deck still read the whole tap buffer, so it gave no result.

## Results
`.ci/run` on commit 32b3980 in a clean clone (schematic, 8 cores, 41 minutes of wall time) spent about 11,070 s of CPU, 3.1 hours:

| bench | 078af6f | 32b3980 |
|---|---|---|
| loop | 4969 | 3789 |
| buffer | 5111 | 3153 |
| model | 1288 | 1013 |
| faults | 1114 | 1148 |
| vco | 984 | 968 |
| spur | 554 | 559 |
| power | 524 | 336 |
| logic | 120 | 96 |

Every row met before is still met, at the figures in the README. The ten cycles took 613 to 709 s a corner against about 860 s, more than their 4 % shorter run explains, and cpu_s moves with the load of the shared machine (ci-cpu-budget.md saw 114 and 163 s for one deck). The fault's model runs took 319 to 360 s a corner, against 327 to 349 s on commit 078af6f, whose own model bench had then taken 409 to 440 s; that earlier difference was not looked into. CI now stays within the 3.5 hours, and misses the 2.5 hours aimed at by about 2,070 s. What remains is set by the tap corrector's settling in 30 buffer samples, the ten transistor cycles at 4 ps at three corners and the model bench run six times.
