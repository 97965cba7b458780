# Output buffer: pad edges too slow at the slow corner

With 6.5 um NMOS and 14 um PMOS in each driver segment, the 20 to 80 % edges at the slow corner were 137 and 143 ps at rate 0 (limit 120.6 ps) and 258 and 270 ps at rate 1 (limit 241 ps). Typical was within the limits. The pad edge is set mostly by the driver width, because the pre-driver is nearly unstarved at high bias.

We widened each segment to 7.8 um NMOS and 17 um PMOS and scaled the NAND, NOR and input buffer by 1.2 to keep the gate edges in proportion. At the slow corner rate 0 now gives 117 and 118 ps and rate 1 gives 219 ps. Rate 0 has only 2.5 % margin. The cost is about 0.15 mW at 1244.16 MHz, so the buffer draws 2.87 mW at typical against the 2.7 mW of the plan.
