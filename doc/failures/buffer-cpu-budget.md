# Buffer bench: CPU time a sample

## Seen
The plan budgets 12 s of one core for each mismatch sample of the buffer bench. A sample took 73 to 87 s at typical and 61 to 87 s at slow (the bench's cpu_s figure, 30 samples each) for its three rates, and even then read the duty before the correctors had settled (buffer-duty-mismatch).

## Cause
The deck holds about 480 transistors (one TSPC stage and its load, three tap buffers, the rate mux, the output buffer and the bias cell). On the kit's models one Newton iteration costs about 7 ms of one core, and a time point about 2.8 iterations at a maximum step of a hundredth of the period, which takes about 125 time points a period at every rate. A period therefore costs about 2.5 s at 1244.16 and 622.08 MHz and 4.7 s at 155.52 MHz. A run from DC also spent about 2 s reading and expanding the netlist and about 3 s on its operating point, which needed dynamic gmin stepping (442 iterations), and then ten periods on the start transient.

## Attempts
- The chain is cut to the tap's own TSPC stage, clocked at twice the tap rate, with the next stage as its load, instead of four stages from 2488.32 MHz. This took the 1244.16 MHz run from about 19 ms to 13 ms a time point.
- The maximum step is a hundredth of the tap period, so the 155.52 MHz run takes long steps between edges. A fiftieth saved about 2 s in six periods at 1244.16 MHz and read the duty 0.1 % lower, so the step was kept.
- A node guess for the bias cell's start-up loop removed its share of the gmin stepping (about 1 s a run). Guesses for the mux flip-flops did not help, and neither did a larger iteration limit for the operating point or device bypass.
- The correctors start from presets instead of settling, which a sample at 155.52 MHz could not afford at all (about 150 ns).

## Fix
Every run now starts from the whole state of a settled run, with an .ic on each of the deck's nodes. The operating point then needs no gmin stepping, a run costs about 3 s before its first time point, and there is no start transient. The bench runs each rate in runs of five periods, which hold two pairs of whole cycles, each from the end state of the last, and stops as soon as the pad duty has settled (buffer-duty-mismatch).

Only the tap buffer that is on is simulated. On the chip each tap buffer hangs on a chain node of its own, so the off taps' always-on inverters never loaded this node, and an off tap's output and always-on inverter only hold mux flip-flops that keep their state. Both are held low in the deck. This takes about 80 of the 480 transistors out of each run.

A sample cost 82 to 265 CPU s at typical (23 samples) when it took at least two runs of five periods a rate, and 58 to 150 s in the first form of the read, which allowed one run (buffer-duty-mismatch), against the 35 s aimed at. With runs of 25, 20 and 10 periods most samples settle in one run a rate, and 30 samples at slow cost 119 to 293 s each with seven runs side by side on eight cores. The bench is not within its budget. The floor is set by the tap corrector's settling in each sample, about 10 to 40 periods at every rate, at about 2.5 s a period at 1244.16 and 622.08 MHz and 4.7 s at 155.52 MHz.

## Second fix
CI's buffer bench still spent 5111 s of CPU on commit 078af6f (33 runs of the bench, 124 to 217 s a sample), the largest share of the whole run. Two changes followed, each compared in one-off runs at typical on the first eight mismatch samples (`signoff sim signoff/ambrate.toml buffer --corner typical --samples 8 -j 4`, schematic):

- Runs of a rate are no longer all as long as the slowest samples need. The first run is 20, 15 and 10 periods at 1244.16, 622.08 and 155.52 MHz, and each later run adds five periods, up to 100, 80 and 40. With the old hundredth-of-a-period step this alone gave 133 to 199 s a sample (mean 161 s), no gain: the samples took 20 to 30, 15 to 30 and 10 to 25 periods, so the short runs' start-up cost ate what the shorter reads saved.
- The largest time step is now a fiftieth of the period at 1244.16 and 622.08 MHz and stays a hundredth at 155.52 MHz. The earlier attempt above read the duty 0.1 % lower in six periods from a start transient; read on one settled sample from the same start state, 25 periods at 1244.16 MHz gave 49.036 % at a fiftieth, 49.082 % at a hundredth and 49.089 % at a two-hundredth, and 20 periods at 622.08 MHz gave 48.910, 48.976 and 48.977 %, for 34 and 27 % less CPU than a hundredth. At 155.52 MHz a fiftieth read 0.3 % off and cost the same, since those runs take their steps from the edges. Tighter local error control (trtol of 1 or 2) with a longer step cost as much as a hundredth or more, and read no closer. The nominal start states were written again at the new steps (BUFFER_SETTLING=1, all three corners).

With both, the eight samples took 100 to 149 s (mean 124.5 s) and their duties moved by 0.03 % or less against the runs before (sample 1: 48.71 against 48.69 % low, 49.09 against 49.08 % high). The bench remains far above the plan's 12 s a sample, for the reason given above.

`BUFFER_SETTLING=1 signoff sim signoff/ambrate.toml buffer --corner CORNER --samples 0` writes the nominal start states of a corner (benches/buffer_states), starting from the state already there and running until the last three pairs of cycles of the tap lie within 0.01 % of each other. Without a state file it starts from DC with the correctors at mid-supply and takes longer. A cell change that adds or renames nodes needs the old state files removed first.
