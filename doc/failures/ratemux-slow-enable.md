# Late enable at the slow corner cut the first pulse

At the slow corner (ss, 1.14 V, 125 C) benches/ratemux_tb.sp gave a shortest high time of 173 ps on out, against the 362 ps limit. A short run showed the first pulse after channel 0 turned on at 238 ps.

With ck 20 ps after the falling tap edge, the enable latch output en_0 crossed mid-supply 348 ps after that edge, only 54 ps before the tap rose. Its edge was still slow, so the latch closed on a half-swung node and the gating NAND switched late. The path from ck to en_0 was 328 ps, spread over the two local clock inverters, the second flop's slave pass gate, the NOR that drives q2 and the latch pass gate.

We widened the first local clock inverter (0.6u/1.2u), the second flop's master NAND (0.6u/0.8u) and slave pass gate (0.6u/0.6u) and the latch pass gate (0.6u/0.6u), and halved the latch feedback inverter (0.15u/0.3u). The path from ck to en_0 is now 242 ps at slow, and the shortest high time is 398 ps.
