# CML divider starts late in simulation

## Seen
In a bench where en rose at 3 ns with no initial condition, cml_div2 out first toggled at about 7.5 ns and divided steadily only from about 9.5 ns (typical, 4.3 GHz, 0.6 V on each tank node).

## Cause
The circuit and its DC point are exactly symmetric, so the latches sit on their metastable point. In simulation only numerical noise moves them off it, and it takes several nanoseconds to grow. Noise and mismatch start a real divider within a few cycles.

## Fix
None in the cell. Benches preset the master latch with `.ic v(xdut.mp)=1.1 v(xdut.mn)=0.8`, as cml_div2_tb does, and any deck that contains cml_div2 (oscillator, loop, power) should do the same to avoid wasting simulated time.
