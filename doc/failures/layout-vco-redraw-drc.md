# Oscillator layout, second drawing: DRC errors while drawing

## Seen
The first DRC of the second drawing (`signoff run signoff/ambrate_vco.toml --only drc,lvs --out build/signoff/h2_vco` on the script's first version, before commit 628fb06) gave, with LVS already matching:
- two M2.d errors (Metal2 area 0.144 um2) on the gate bars of XMFN (0.5u/0.13u, one finger), and one M1.b error (Metal1 space 0.18 um) beside its ring pad;
- eight M3.d errors (Metal3 area) at the Via2 and Via3 stacks that take each varactor column's vctrl strap down to the vctrl line;
- eight V1.c1 and 24 V1.c errors (Metal1 enclosure of Via1) where the bank resistors' rings are tied to the vss line, now at y = 46.9 um.

## Cause
- The one-finger helper's narrow branch was written for XMP2 (0.5u/0.5u). At 0.13 um the generator's Metal2 gate bars are under the area rule, and the ring's pad, placed for the 0.5 um device's ring, overlapped the nearer ring side by 0.03 um and left a notch.
- The stack's Metal3 was only the 0.3 um square that the via grows.
- The vss line moved from y = 60 um, well above the resistors, to just above their rings. The Via1 then sat on the ring's top edge, whose Metal1 ends 0.03 um past it, and the Metal1 drawn for the drop started above the Via1.

## Fix
- The narrow branch places the ring pad from the ring side's own position, and for gates of under 0.2 um adds Metal2 over each gate bar, running outwards for the area (the same as the wider branch).
- Each vctrl stack gets a Metal3 pad of 0.7 um x 0.3 um, running inwards away from the next gap line.
- The Metal1 of every vss drop starts 0.2 um below the vss line, so it encloses the Via1 on all sides.
