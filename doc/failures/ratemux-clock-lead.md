# Rate mux cut pulses when the tap clock led the tap output

The first cut of the rate mux gated each tap with its second flop output (q2) directly. We checked it at typical with benches/ratemux_tb.sp and ckskew = -340p, so ck rose 340 ps before the tap output fell. The shortest high time on out was 176 ps against the 362 ps limit (45 % of the 1244.16 MHz period).

The 340 ps comes from the tap buffer as it stands. On its netlist at typical, 1244.16 MHz and 13 fF of load, the always-on inverter rises 40 ps after the falling chain edge and the tap output falls 378 ps after it. The flop then moves q2 while the tap is still high, so the NAND gate turns a pulse on or off part way through.

We placed a latch between q2 and the gating NAND of each channel (en_0, en_1, en_2). It is open while its tap is low and holds while the tap is high, so a late or early change of q2 waits for the next low phase. With the latch and the same lead the shortest high time is 403 ps at typical and 401 ps at slow. The only hazard left is a change of q2 right at a rising tap edge, which needs a lead or lag of nearly half a period.
