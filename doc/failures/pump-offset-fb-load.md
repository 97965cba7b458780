# Pump offset past 20 ps on the settling run's drive

## Seen
The offset deck driven as the settling run (the chain's fb edge through 600 Ohm, the counting stages on both clocks, read after 12 cycles, doc/offset.rst) read the detector and pump of commit 78cfcb8 far beyond the first deck's 8 to 18 ps. `signoff sim signoff/ambrate.toml spur --corner C --samples 0` on commit bfed452 (schematic):

| corner | vmid - 0.22 V | vmid | vmid + 0.22 V | pump_offset |
|---|---|---|---|---|
| typical | -19.77 ps | -19.12 ps | -21.92 ps | 21.9 ps, missed |
| slow | -17.30 ps | -9.62 ps | -1.37 ps | 17.3 ps |
| fast | -18.42 ps | -19.30 ps | -23.90 ps | 23.9 ps, missed |

## Cause
Most of it is the load on fb. At typical and vmid + 0.22 V, one-off runs of the same deck with the counting stages taken off one at a time read:

| counting stages | offset |
|---|---|
| none | -19.04 ps |
| on the reference only | -18.22 ps |
| on fb only | -22.96 ps |
| on both (the bench) | -21.92 ps |

fb comes from the last TSPC stage through about 600 Ohm, so the clock input of its counting stage slows fb's edge at the detector's pin. The offset is read at the pins' mid-rail crossings, while the detector's flip-flops switch at their own thresholds, so a slower fb edge moves the offset. The reference is driven through 200 Ohm with a 40 ps edge and hardly moves. The first deck drove both clocks alike and read cycles 3 to 6, before the pump had settled, so it saw none of this.

## Fix
The detector now takes each clock through a matched two-inverter buffer sized like the counting stage's clock input (commit a86737a), so both flip-flops see the same edge whatever drives the pins. The same bench on commit a86737a read 12.8 ps at typical, 10.2 ps at slow and 15.4 ps at fast at its 20 ps step of the time, and with the 10 ps step and the pump of commit aab52ab it reads 13.8, 9.2 and 17.2 ps (doc/offset.rst).

With the buffered detector at typical, the offset deck without the counting stages read 1.06 ps less negative than with them at vctrl 0.654 V (-9.63 against -10.69 ps) and 1.05 ps at vmid + 0.22 V. The loop bench's settling run carries the same two stages (loop-settle-counting-load.md).
