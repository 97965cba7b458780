# Output buffer: pad edge past 15 % of the period at the slow corner

## Seen
In the first nominal run of benches/buffer.sp at the slow corner and 1244.16 MHz (schematic, 40 ns from the correctors' reset values) the slowest 20 to 80 % pad edge was 121.4 ps, 15.1 % of the period, against 15 %. The note on slow pad edges had 117 and 118 ps for the same driver in benches/outbuf_tb.sp.

## Cause
benches/outbuf_tb.sp feeds the buffer an ideal 20 uA, while the buffer bench takes it from the bias cell, whose rppd reference is about 16 % low at the slow corner. The starved pre-driver edges are then slower, and the pad edge with them. The fine trim's extra devices on the input buffer add a little load too.

## Fix
Each driver segment is now 8.3u NMOS and 18u PMOS (from 7.8u and 17u). In the same bench the slowest edge at the slow corner is 14.5 % at 1244.16 MHz and 13.4 % at 622.08 MHz. The margin stays small, so the buffer bench prints the slowest edge of each rate (edge_max_pct) with every sample.
