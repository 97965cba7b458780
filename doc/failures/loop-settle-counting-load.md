# Settling run without the counting stages' load

## Seen
The loop bench's settling run on commit bfed452's decks, with the varactor branch on vctrl and the detector before its matched input buffers, settled to -17.32 ps at typical and -7.63 ps at slow. The offset deck (`ambrate.offset.settled_offset`) at the same lock points and fb edges read -19.69 ps and -10.25 ps, so the two differed by 2.37 and 2.62 ps against the 3 ps of offset_agreement.

## Cause
The offset deck hangs the first stage of each counting clock (tspc_div2 with its wiring) on ref_clk and on fb, as the loop does. The settling run had neither, so its edges at the detector's pins had other slopes and kickback than the loop's.

## Fix
The settling run carries the same two stages, started with the clock low and q high. Rerun on the same netlists, it read -19.96 ps at typical and -9.14 ps at slow, 0.28 and 1.11 ps from the offset deck, for about 25 % more CPU in the settling run (283 to 353 s at typical). With no other change the typical offset then stood 0.04 ps inside the 20 ps lock rule. The detector's matched input buffers (commit a86737a) brought it to -11.11 ps, with the offset deck at -10.69 ps (signoff sim of the loop bench at typical on commit f129e69's benches before the pump's window comparator).
