# Merged extraction: inner nets without the schematic's names

## Seen
- The merged extraction of the drawn oscillator named every inner net after a corner of its shapes, for example a_n6286_n540# for tail and a_n14561_9726# for vgp. The benches probe and preset the oscillator's inner nets by name (xvco.tail, xvco.vgp, xvco.vgn, xvco.vb, xvco.vbq, xvco.vcasc, xvco.irefq), so none of them could run on the extraction.

## Cause
- `layout/extract.tcl` flattens the drawing with the top cell's labels only, to keep the generator cells' own labels from joining unrelated nets. The top cell carried labels on its 13 ports and on nothing else.

## Fix
- `layout/vco.tcl` puts a label, not a port, on metal in the top cell for each of the 32 inner nets of the schematic: tail, ytail, vcasc, pbias, xref, xcopy, vgp, vgn, vb, vbq, vbq1 to vbq3, irefq, irefq1 to irefq3, vco_fast_n, vbup, vbdn, band0_n to band3_n, bank0p to bank3p and bank0n to bank3n. The tracks under the bias and drive rows carry theirs on Metal5, ytail on a Metal4 strap between XM13 and XM14, vgp and vgn on the varactors' Metal5 bus, the bank plates on the Metal5 strap from each bias resistor, and the inner nodes of the filter chains on their Metal3 joins.
- After `make layout` and `make extract` on commit 1470d38 every one of the 32 names appears in `build/extracted/vco_merged.spice`, the port line is unchanged, and once the resistor bodies' capacitors are moved to their ends (doc/failures/layout-extract-resistor-bodies.md) no generated name is left. `signoff run signoff/ambrate_vco.toml --only drc,lvs,pex --out build/signoff/h6_vco` passed DRC and LVS (71 devices and 13 ports) on that drawing.
