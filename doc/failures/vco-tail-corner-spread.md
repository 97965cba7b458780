# Tail current and band centre follow the bias corner

## Seen
With the 300:1 tail that the start-up gain needs, the vco bench reads a tail current of 6.07 to 6.18 mA at typical, 5.19 to 5.28 mA at slow and 7.06 to 7.22 mA at fast, against the planned 4 to 5 mA. The band nearest 4976.64 MHz at vmid is code 14 at slow and 4 at fast, so the bank's frequencies move by about 300 MHz between the two corners.

## Cause
The bias cell's V/R reference moves by -16 % at slow and +17 % at fast, and the tail is a fixed multiple of it. The frequency also falls as the amplitude rises. At typical, code 7 and vmid, raising the tail mirror from 240:1 to 350:1 (amplitude 1.04 to 1.36 V differential) lowered the frequency by 157 MHz, and by 129 MHz with the varactors removed, so most of it is the large-signal capacitance of the pair. The corner's own process adds to it (the slow process at 27 C ran about 150 MHz above typical).

## Fix
None inside the oscillator. A smaller tail fails the start-up gain at slow (vco-startup-gain.md). The bank is 16 steps of at most 33 MHz and covers 4.90 to 5.05 GHz at every corner with the spread included (4.87 to 5.48 GHz at slow and 4.67 to 5.15 GHz at fast). A branch of the bias cell for the oscillator whose current does not follow the rppd corner would bring the tail back to 5 mA at every corner and roughly halve the band spread.
