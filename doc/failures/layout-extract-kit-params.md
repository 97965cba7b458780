# Merged extraction: kit parameters, floating metal and junction area

## Seen
- The first merged extraction of the drawing of commit aeb3cd9 (Magic's ext2spice with merge conservative) put band 0 at vctrl 0.9 V at 4352 MHz at typical in the drawn oscillator's deck, against 4739 MHz on signoff's flat extraction of the same drawing. The unmerged Magic netlist gave 4352 MHz as well, so the merge was not the cause.
- The same netlist without a DC path gave a singular operating point (ngspice named nodes such as a_6650_1600#). The tank then started from zero instead of from its .ic kick, and no band settled within 2.5 ns.
- Merging also raises the source and drain area on vctrl from 348 um2 (unmerged) to 11,237 um2.

## Cause
- Magic writes the kit's transistors without pre_layout=0, so the models add their own estimate of overlap capacitance on top of the extracted wiring, and without the schematic's rfmode=1 on the varactors. signoff's own extraction adds both, but it leaves a netlist named with `extracted` as it is.
- Ten nets, taken at first for pieces of metal beside the rppd resistors, connect to no device, only to capacitors. They are the resistors' bodies (below).
- Magic gives the leftover diffusion area of a net to one finger. After the merge, that finger's as and ad are multiplied by M with the rest, which on the varactors (54 fingers a side, source and drain both on vctrl) multiplies the leftover 205 um2 by 54.

## Fix
- `make extract` runs layout/kit_params.py after Magic. It adds pre_layout=0 to every transistor and rfmode=1 to every transistor with the finger size and port nets of one of the schematic's RF-mode devices. It fails when such a device has no drawn match.
- The drawn oscillator deck sets rshunt=1e15, which gives those nets a DC path. With both, the point above reads 4739.4 MHz merged and 4738.7 MHz unmerged, in 2.0 s and 40.5 s of one core (one band point of 2.5 ns, ngspice run directly on the deck's own files).
- The junction area on vctrl was left as it was here. It does not move the bands, since vctrl comes from an ideal source in the drawn oscillator's deck, but a bench that drives vctrl from the pump would have seen about 10 pF of extra junction capacitance there (an estimate from the area).

## Later
The floating nets and the junction area were fixed afterwards, and the notes "Merged extraction: resistor bodies left floating" and "Merged extraction: junction area multiplied by the merge" replace the cause and fix given here for both. The extraction now needs no rshunt and carries the unmerged junction area on every net. The note "Merged extraction: inner nets without the schematic's names" covers the inner net labels that came with them.
