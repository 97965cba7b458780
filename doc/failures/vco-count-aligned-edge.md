# Divider count of 5 read where the divider's edge meets a tank edge

## Seen
CI on commit 14cfca4 failed divider_count_high at slow: the vco bench read 5 oscillator cycles in the first div4 period of band 15 at vctrl vdd - 0.3 V (802.5 ps against four cycles of 800.3 ps). A rerun with the end bands 4.1 ns long and counted from 2.0 ns read 4 there and 5 at fast in band 0 at 0.3 V instead, where the div4 periods were 810.2, 809.5 and 811.6 ps against 809.8 ps for four cycles. The divider divided by 4 in every run.

## Cause
The bench counted the tank's rising zero crossings between two rising div4 edges. After the tank was re-centred, the chain's delay at those two points came within a picosecond or two of a whole number of oscillator cycles, so each div4 edge lands next to a tank edge. The step error of the divider's crossing (about 1 ps at a 4 ps largest step) then puts the same tank edge inside two neighbouring periods or in neither, and the count reads 5 or 3. Running longer does not help, because the alignment follows from the delay and not from settling.

## Fix
`tuning.count_ratio` now takes each div4 period over the mean oscillator period inside it, rounded. A swallowed or extra cycle still moves the period by a whole oscillator period and reads 3 or 5 (tests/test_tuning.py has both, and the aligned case that the old count read as 5). The end bands keep their 3.3 ns runs counted from 1.2 ns.
