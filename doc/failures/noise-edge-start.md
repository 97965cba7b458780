# Noise bench: the edge run's mux and the held decks' operating point

## Seen
The first one-off run of `benches/noise_edges.sp` at typical (schematic, 3 ns at a 2 ps maximum step, 40 s of CPU) gave no edge at the pad. The mux's en_0 fell 0.09 ns into the run and came back only at 2.46 ns, so muxout first rose at 2.93 ns and clk_out never crossed mid-swing. The deck had preset the mux's select flip-flop outputs (q1_0, q2_0) and enable latches, and the tap buffer's corrector and the driver's trim, from parameters.

Once the edges passed, the held decks of the output path (tap buffer, mux and driver in `benches/noise_output.sp`) took 2 to 5 s of CPU each, against 0.3 to 0.6 s for the TSPC, CML and detector decks. Each one's log showed dynamic gmin stepping twice, once for the `op` that reads the drive and once for the `.noise`.

## Cause
Only the flip-flops' outputs were preset. Their inner latch nodes started from the DC solution, which held the opposite state, so q2_0 fell as soon as the run began and en_0 followed it while tap0 was low. The select took two aon0 clocks to load again. In the held decks the mux's flip-flop nodes and the driver's bias nodes that are not held have no unique DC start, and plain Newton iterations from zero did not converge.

## Fix
The edge run includes the `.ic` lines of every xtap0, xmux and xout node from the buffer bench's settled state at 1244.16 MHz (`benches/buffer_states/typical_rate0.spice`), and the deck's own presets of those cells were dropped. The pad then passes its first edge at 1.64 ns, and the run stops at 1.8 ns with a 4 ps maximum step (21 to 31 s of CPU). Against a run at 2 ps to 2.5 ns, each block's timing noise moved by at most 1 % at a 4 ps step, and by at most 7 % (div8, whose first edge is then read instead of its second) when the run stopped at 1.7 ns. The held decks set `rshunt=1e12`, which put the output path's decks at 1.3 to 3 s with no gmin stepping and left the drive currents and spectra unchanged.
