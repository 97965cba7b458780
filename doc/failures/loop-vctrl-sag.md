# vctrl step at the first fb edge with the pump off

## Seen
The first ten-cycle runs preset vctrl at its lock value and kept the pump off until half a period before the aligned fb edge. At the first fb edge, 7.3 ns into the run, vctrl fell by 80 mV in a few ps while the filter's inner node held. The oscillator then ran about 27 MHz low, fb slipped 800 ps behind in ten cycles, and the filter change had the wrong sign.

## Cause
With en low the pump's bias lines are off, so the sink's inner nodes sit at ground. fb still clocks the detector, and its dn pulse turns on the sink switch, which shares about 170 fC between vctrl and those nodes. Only C2 takes the charge at first, because C1 sits behind 13.9 kOhm.

## Fix
The decks no longer switch the pump on late. The pump is on from the start, and the reference's first edge is placed just ahead of the first fb edge, which a prerun with no reference edge finds. Until that edge the two runs do not differ, so the first fb edge comes at the same time in both. In the product the hold switch ties vctrl to vmid while the pump is off, so the charge lands on a held node.
