# Divider count of 5 read at the fast corner

## Seen
The vco bench read count_max = 5 at fast, code 0, vctrl 0.3 V, when it counted oscillator cycles in every div4 period after 0.5 ns of a 2.5 ns run. Only one div4 period fell in the run (1.095 to 1.900 ns), and the divider was otherwise dividing by 4.

## Cause
The divider starts from its preset state while the tank amplitude is still settling, so the CML stage's delay is still moving. The period was 805 ps against four oscillator periods of 804.4 ps, enough to take in a fifth rising edge of the tank.

## Fix
The two end bands (codes 0 and 15) now run for 3.3 ns, and cycles are counted only in div4 periods that start after 1.2 ns, once the amplitude has settled.
