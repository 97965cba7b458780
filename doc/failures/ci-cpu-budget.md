# Power and spur benches: CPU time in CI

## Seen
CI has to stay within 3.5 hours of one core, and to leave room the power bench should take about 300 s and the spur bench about 130 s a corner. In the CI run on commit 9a41e6e (`.ci/run`, schematic) the power bench took 608 s at typical and the spur bench 217 to 232 s at each corner (their cpu_s figures).

## Cause
Where the time went, from the run folders of that CI run at typical:

| bench | runs | simulated | CPU, about |
|---|---|---|---|
| power | band search, 4 oscillator runs | 2.5 ns each | 40 s |
| power | tuning curve, 3 points | 3 ns each | 20 s |
| power | whole deck at 1244.16, 622.08 and 155.52 MHz | 8.4, 9.0 and 11.9 ns | 144, 161 and 253 s |
| spur | static offset, 3 points | 40.6 ns each | 20 s each |
| spur | ripple in lock, 3 points | 40.6 ns each | 20 s each |
| spur | band search, 4 oscillator runs | 2.5 ns each | 29 s |
| spur | Kvco, 6 points | 5.5 ns each | 87 s |

A run of the whole deck spends about 3.4 s reading and expanding its netlist, 8 s on its operating point and 14 to 18 s for each ns of transient at the 4 ps maximum step, nearly all of it in the device models (ngspice's rusage). Each rate reads its power over the last reference period of the run, which has to open after the first clk_out edge. Every chain stage started high, so fb first fell 4.07 ns into the run and rose at 7.30 ns. The 155.52 MHz tap runs on fb, so its pad fell first at 5.22 ns and again at 11.64 ns, and that run was 3 ns longer than the others.

The offset and lock decks take every time point at their 20 ps maximum step, so their cost follows the simulated time. Both waited 2 ns before the first reference edge and ran on past the end of the last cycle that was read, by half a period in the offset deck and two thirds of one in the lock deck. The lock deck read three whole cycles after three cycles of start. Each Kvco point waited 3.5 ns of its 5.5 ns for the tank.

## Fix
Power bench:

- div16 now starts low, and fb's stage in its clock-low state. fb then falls on div8's first rising edge and rises on the third (2.46 and 5.70 ns at typical), 1.6 ns sooner, and the reference edge is placed there. The 155.52 MHz run stops at 10.3 ns, after the pad's second falling edge at 10.04 ns.
- The band search's own run of the chosen band at vdd/2 is the middle point of the tuning curve. The two outer points run for the search's 2.5 ns and are read from 1 ns, as the search's point is.
- The plain Newton solve of the operating point always failed before source stepping took over. noopiter skips it, which saves about 3 s a run, and every node lands within 3 uV of the old solution.

Every rate still reads the supply current over one whole reference period (8, 4 and 1 whole output periods) that opens after the first clk_out edge, and clk_out is still checked at its rate over two like edges. The 1244.16 and 622.08 MHz runs keep their length, because the pad starts only about 1.7 and 2.3 ns into them.

Spur bench:

- The first reference edge of the offset and lock decks comes at 0.5 ns, and each run stops half a period after its last reference edge. On the same netlists this gave the same offsets to 0.001 ps and the same ripple.
- The ripple is read over two whole cycles after the same three cycles of start.
- Kvco at each lock point is the slope between two runs centred on it, at vmid - 0.30, vmid - 0.14, vmid + 0.14 and vmid + 0.30 V, so four runs give the three gains in place of six. A centred slope is exact on a quadratic tuning curve. The curvature of Kvco between the three lock points puts the cubic term's error at about -1.3 % for the 0.28 V middle pair, and the mid gains came out 1.3 to 1.5 % lower. The wider pairs are less sensitive to the 1 MHz that a run's frequency still wanders. Each point is read from 2 to 4 ns in place of 3.5 to 5.5 ns.
- The decks run one at a time, since CI already fills its cores with benches.

## Attempts
- A 40 ps maximum step in the offset deck moved the offsets at typical by 1.96, 2.21 and 1.98 ps, so the decks keep 20 ps.
- An offset sweep one cycle shorter (fb from 25 ps ahead, one cycle dropped) read -27.6 ps at vmid + 0.22 V and typical, against -8.2 ps, so the second pulse still carries the start-up charge and the sweep keeps its six cycles.
- Power over two output periods at 1244.16 MHz, read from the waves of the run before these changes, lay between 12.90 and 13.37 mW with the window's place in the reference period, against 13.10 mW over the whole period. Every rate keeps the whole period.
- From the CI run's waves, two cycles of lock ripple after only two cycles of start came out up to 4.5 % from the old figures, and Kvco read from 1 to 3 ns up to 2.5 % off at fast. Neither was taken.

## Results
Power, `signoff sim signoff/ambrate.toml power --corner typical -j 1`, schematic. The run before these changes had the cells of commit 9cb1a8c. The run after them had the same cells except an uncommitted cells/vco.sch with new start-up devices.

| figure | before | after |
|---|---|---|
| p1244_mw (power_1244) | 13.103 | 13.101 |
| p622_mw | 11.373 | 11.377 |
| p155_mw | 10.290 | 10.311 |
| saving_155_mw (power_saving_155) | 2.813 | 2.789 |
| clk_out, MHz | 1243.2, 621.95, 155.68 | 1242.9, 621.78, 155.39 |
| vlock_v | 0.6210 | 0.6221 |
| lag, ps | 52.1, 51.9, 52.1 | 51.6, 51.6, 51.6 |
| cpu_s | 614.8 | 490.6 |

The three rate decks were also run on their own on the before run's netlists (cells of 9cb1a8c), with the new presets and lock point but without noopiter. They gave 13.104, 11.379 and 10.315 mW, so the changes here move the power figures by under 0.25 %.

Spur, `signoff sim signoff/ambrate.toml spur --corner CORNER -j 1`, schematic. The before figures are those of the CI run, whose bench ran two decks at a time. The typical run after had the cells of 9cb1a8c and the fast run the uncommitted cells/vco.sch above. The slow run started shortly before that file was last written, and its folder no longer shows which form it read.

| figure | typical before, after | slow before, after | fast before, after |
|---|---|---|---|
| offset_worst_ps (pump_offset) | 8.25, 8.25 | 17.54, 17.54 | 16.60, 16.60 |
| ripple, uV (low, mid, high) | 293, 369, 484 / 289, 367, 486 | 117, 429, 849 / 115, 428, 850 | 334, 375, 476 / 333, 374, 478 |
| Kvco, MHz/V (low, mid, high) | 294, 323, 289 / 291, 319, 292 | 324, 351, 300 / 319, 346, 299 | 267, 307, 278 / 265, 303, 285 |
| ref_spur_dbc (ref_spur) | -66.93, -66.81 | -61.74, -61.75 | -67.42, -67.18 |
| cpu_s | 231.6, 169.9 | 224.8, 143.9 | 217.2, 147.0 |

cpu_s also moves with the load of the shared machine. The 1244.16 MHz deck took 163 s in one power run after the changes and 114 s in the next, which differed only by noopiter and the oscillator's start-up devices.

Both benches still miss their share of the budget. Of the power bench's 491 s, the 622.08 MHz run takes about 165 s, and no row reads it. The band search in ambrate/tuning.py takes about 25 to 40 s in each bench, four separate ngspice runs of 2.5 ns.
