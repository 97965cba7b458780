# Buffer bench: duty rows missed under mismatch at 1244.16 MHz

## Seen
`signoff sim signoff/ambrate.toml buffer -j 2 --corner CORNER --samples 30` (schematic, 30 mismatch samples) gave:

| corner | duty_min_pct | duty_max_pct | sigma at 1244.16 MHz | sigma at 622.08 MHz | sigma at 155.52 MHz |
|---|---|---|---|---|---|
| typical | 46.93 (sample 15) | 52.18 (sample 12) | 1.32 | 0.81 | 0.40 |
| slow | 43.31 (sample 15) | 56.62 (sample 12) | 3.10 | 1.12 | 0.47 |

Every miss is at 1244.16 MHz. The nominal runs of the same bench are within 49 to 51.2 % at every rate and corner.

## Cause
The bench starts every sample from the nominal settled state and reads the last two of ten periods at 1244.16 MHz (8 ns), as its CPU budget allows. Under mismatch the tap buffer's starved stages move the uncorrected tap by up to 17 % of duty at the slow corner, and the tap corrector needs about 20 ns to take that out, so the figure holds the part it has not removed yet. The fine trim, slow on purpose, moves by less than 0.2 % of duty in the same 8 ns, so the mux and driver mismatch (0.4 % and 0.55 % sigma at typical, read from the sample waveforms) also stays in.

Rerun by hand for 40 periods from the same start state and samples (slow corner), the pad settled at 50.3 % in sample 12 (from 71 % in the first cycle) and at 48.9 % in sample 15, with the fine trim still raising it. The design meets both rows in those two samples once settled. The bench does not show that for all 90 samples.

## Attempts
- Single-tail integrator in the tap buffer (tapbuf-tail-offset).
- Mux gate sized for equal rising and falling delay (ratemux-output-skew).
- Fine trim sensing the pad (outbuf-trim-sense).
- Start state matched to the first high phase (buffer-start-transient).

## Next
- Run 1244.16 MHz for about 40 periods, which costs about 100 s more a sample (buffer-cpu-budget), or start from the whole settled state of each node.
- A larger complement gate and output inverter in the tap buffer, whose skew under mismatch sets the tap corrector's own error.
