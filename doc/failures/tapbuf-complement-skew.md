# Tap buffer: skew of the complement clock

The corrector compares the average of `out` with the average of its complement `outb`. The complement is made by a NOR gate with enb, so that `outb` is held low with the tap off and both filters start from 0 V when en rises. With a 0.3 um NMOS against two stacked 1.4 um PMOS, `outb` rose earlier than `out` fell by more than it fell late, and its high time was 1.6 % of the period longer than the true complement. In benches/tapbuf_tb.sp at typical the loop then settled at 51.0 %.

We widened the NMOS of that gate to 0.42 um, which balances its rising and falling delays at typical. The sum of the two filter voltages is now within 0.6 % of vdd, and the duty at 1244.16 MHz is within 0.5 % of 50 % at all three corners. The gate is small and fast on purpose, because any skew in picoseconds becomes a duty error at the fastest rate. Mismatch of this gate shows up directly in the 30-sample buffer run.
