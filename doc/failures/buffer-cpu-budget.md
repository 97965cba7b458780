# Buffer bench: CPU time a sample

## Seen
The plan budgets 12 s of one core for each mismatch sample of the buffer bench. A sample took 73 to 87 s at typical and 61 to 87 s at slow (the bench's cpu_s figure, 30 samples each) for its three rates.

## Cause
The deck holds about 420 transistors (one TSPC stage and its load, three tap buffers, the rate mux, the output buffer and the bias cell). On the kit's models one Newton iteration costs about 5 ms of one core, and a time point about 3.7 iterations at 1244.16 MHz, about 3 s for each ns there. Each run also spends about 3 s reading and expanding the netlist, and 2 to 4 s on its operating point, which needs dynamic gmin stepping because of the mux flip-flops and the tap buffers. The start transient of a preset run (buffer-start-transient) needs about ten periods at 1244.16 MHz before the duty can be read.

## Attempts
- The chain is cut to the tap's own TSPC stage, clocked at twice the tap rate, with the next stage as its load, instead of four stages from 2488.32 MHz. This took the 1244.16 MHz run from about 19 ms to 13 ms a time point.
- The maximum step is a hundredth of the tap period, so the 155.52 MHz run takes long steps between edges.
- A node guess for the bias cell's start-up loop removed its share of the gmin stepping (about 1 s a run). Guesses for the mux flip-flops did not help.
- The correctors start from presets instead of settling, which a sample at 155.52 MHz could not afford at all (about 150 ns).

## Fix
None yet. 90 samples cost about 2 hours of one core, which signoff spreads over its cores. Holding the whole start state of a settled run (every node, not only the correctors) would remove the ten periods of start transient, and is the next step.
