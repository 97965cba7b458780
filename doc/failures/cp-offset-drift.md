# Static offset that drifts after the phase step

## Seen
In the loop bench at typical the settling run's phase error undershoots to about -27 ps at 0.4 us and creeps back, ending near -19 ps and still moving at 2.5 us (Model and settling run disagree on the phase step, section Seen). We looked for the node behind it with two decks at typical, on the pump with 8 fF of Cxn a unit at trim 3:

- a locked deck, as the spur bench's lock deck (reference and fb at zero delay through 200 ohm, vctrl free on the filter), run for 1.2 us with the pump current read into the filter through a zero-volt source
- the loop bench's settling deck with its typical fit (vlock 0.621 V), rerun to 1.4 us with the internal nodes of the pump, detector and bias cell saved, once at the bench's 50 ps maximum step and once at 20 ps

The locked deck gives the charge into vctrl over each reference cycle:

| cycle | charge | offset |
|---|---|---|
| 2 | 0.19 fC | -2.3 ps |
| 8 | 0.51 fC | -6.2 ps |
| 16 to 184 | 0.51 to 0.52 fC | -6.2 ps |

Cycle means of the nodes that move in the settling deck (20 ps step):

| node | first cycle | 0.13 us | 1.29 us |
|---|---|---|---|
| xnf | 0.459 V | 0.339 V | 0.338 V |
| xuf | 0.786 V | 0.853 V | 0.852 V |
| dump | 0.617 V | 0.625 V | 0.617 V |
| xlpf.zero | 0.621 V | 0.624 V (0.6243 at 0.26 us) | 0.622 V, still falling |
| pm2 (trim bit 2, off) | 0.641 V | 0.621 V | 0.602 V |
| nm2 (trim bit 2, off) | 0.499 V | 0.551 V | 0.538 V |

pcas (0.509 V), pbias, nbias, pmf, nmf, iref_cp (0.560 V), the bias cell's pbias and nbias and vmid hold within 0.1 mV from the 12th cycle on. In the locked deck pcas fell by 10 mV and iref_cp rose by 5 mV over the first 12 cycles and then held.

Phase error of the settling deck:

| time | 50 ps step | 20 ps step |
|---|---|---|
| 0.39 us | -27.0 ps | -27.1 ps |
| 0.77 us | -22.3 ps | -19.3 ps |
| 1.03 us | -20.9 ps | -16.1 ps |
| 1.29 us | -20.2 ps | -14.2 ps |

## Cause
No node of the pump, detector or bias cell moves the offset on a microsecond scale. Each node that carries the pump current settles within about 12 cycles (80 ns) of the first switching, as it moves from its operating point with the switches idle to its switching state (xnf down by 120 mV, xuf up by 67 mV, pcas down by 10 mV). That is the move between the 2nd and the 8th cycle of the detector deck. After it the locked deck puts 0.51 to 0.52 fC into vctrl in every one of 176 cycles, so the static offset holds within 0.1 ps for more than a microsecond.

The only pump nodes that move for microseconds are the floating drains of a trim slice that is off (bit 2 at trim 3: pm2, xu2, xud2, xn2, nm2). Their mirror is off while their switches keep toggling, so the nodes wander by 1 to 2 mV every 20 cycles through the cascodes' subthreshold current. The charge they exchange with vctrl is below 0.01 fC a cycle, which the locked deck would have shown.

The slow movement in the settling run is the loop filter's zero node. The pull-in charges C1 (40 pF) by 2.9 mV, and that charge has to leave again through R1 (13.9 kohm), because the zero node ends at the lock voltage where it started. It does so with the error held below the static offset, at the time constant of the closed-loop pole next to the filter zero (R1 C1 = 0.56 us). At the 20 ps step the error approaches its final value in that way, about 1 ps every 130 ns at 1.3 us, with a time constant of about 0.58 us towards roughly -11 ps. The locked deck's -6.2 ps plus the 7 ps that the fb edge shape adds at the detector's pins (Model and settling run disagree on the phase step, section Cause) gives -13 ps, which agrees.

The rest is numerical. At the bench's 50 ps maximum step the error stalls near -20 ps in steps of about 1 ps, and in the bench's last 2.5 us run vctrl stepped down by about 1 mV near 2.4 us with no cause in the circuit. The 20 ps run reads 6 ps less at 1.29 us, with every node that carries the pump or bias current at the same value within 1 mV.

## Fix
The pump and detector are left as they are, since neither has a slow node that moves the offset. The open items belong to the loop bench:

- The settling run should use a maximum step of 20 ps, as the settling deck's own default does. A 10 ps run of the same deck stays within 0.4 ps of the 20 ps run up to 1.29 us (-13.9 ps there), so 20 ps has converged.
- A 100 ps phase step leaves the filter tail of about 0.58 us, so the spread over the last 50 cycles at 2.5 us is set by the loop and not by the pump. The model has to carry the same tail before the two are compared.
- The floating drains of an unused trim slice have no DC path. They move no charge into vctrl now, but gating the slice's switches off with its trim bit would define them.

The settling run now stops at 2 us. The CI run on commit 9a41e6e (20 ps step, 2.5 us) had the error within 1 ps of its end by 1.60 us at typical, 1.52 us at slow and 1.32 us at fast, so the last 50 cycles (0.32 us) of a 2 us run still lie past that. Read from the same runs' errors up to 2 us, the lock figures move by less than half a picosecond:

| corner | offset at 2.5 us | offset at 2 us | spread at 2 us |
|---|---|---|---|
| typical | -11.96 ps | -12.42 ps | 0.29 ps |
| slow | 5.01 ps | 4.56 ps | 0.23 ps |
| fast | -18.27 ps | -18.46 ps | 0.13 ps |

A maximum step of 30 ps was tried to cut the settling run's cost, on the settling deck of the CI run at typical (commit 9a41e6e) to 2 us. It cost 353 s of CPU against about 620 s at 20 ps, but it read the tail 1.7 to 2.8 ps less negative than the 20 ps run from 0.6 us on (-10.5 against -12.2 ps at 2 us), so 20 ps stays. Runs at a 50 ps step with chgtol tightened to 1e-16, or with reltol at 1e-4, had not reached 1.4 us after 370 s of CPU each and were stopped, so they gave no result.

The settling run now uses an 80 ps maximum step with the local truncation error tolerance tightened from ngspice's default of 7 to 1 (`.options trtol=1` in benches/settle.sp), which puts the short steps on the reference, fb and pump edges. It was compared in one-off runs on the settling deck of a loop bench run at typical (schematic, cells of commit eeca1f2, fit of that run), each run to 2 us on one core:

| maximum step, trtol | CPU | lock offset (last 50 cycles) | spread | largest difference from the 10 ps run, any cycle | at the end |
|---|---|---|---|---|---|
| 10 ps, 7 | 1266 s | -17.18 ps | 0.28 ps | | |
| 20 ps, 7 (before) | 700 s | -17.34 ps | 0.29 ps | 0.53 ps | -0.17 ps |
| 40 ps, 2 | 468 s | -19.07 ps | 0.25 ps | 2.38 ps | -1.88 ps |
| 80 ps, 1 (now) | 507 s | -17.30 ps | 0.23 ps | 0.66 ps | -0.24 ps |

At fast the same comparison, on the settling deck of a loop bench run at fast with the same cells, read -17.09 ps at a 10 ps step (1199 s), -18.45 ps at the old 20 ps (715 s), whose tail lay 1.37 ps below the 10 ps run at the end and 1.60 ps at most, and -17.06 ps at 80 ps with trtol 1, within 0.08 ps at the end and 0.73 ps at most. So the old step was the less accurate at fast, and the CI figure of -18.4 ps there was about 1.4 ps too negative.

Shorter runs of the same deck to 0.6 us at 40 ps with trtol 1, 60 ps and 100 ps with trtol 2, and 100 ps and 200 ps with trtol 1 stayed within 0.6 to 1.9 ps of the 10 ps run; the 40 ps run with trtol 2, whose tail drifts by 1.9 ps by 2 us, shows that the tail has to be read to 2 us before a setting is taken.
