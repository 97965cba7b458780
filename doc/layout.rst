Oscillator core layout
======================

The oscillator core and bank (cell ``vco``) is being drawn in Magic from the kit's device
generators by ``layout/vco.tcl``. ``make layout`` writes ``build/layout/vco.gds`` and the plot
below. The drawing is not finished: the core and the varactors are in place, the bank and the
bias devices are not.

.. image:: plots/vco_layout.png

Floorplan
---------

The tank's axis is the vertical centre line (x = 0). Everything on tankp lies to its left and
its mirror image on tankn to its right, so the two tank nodes see the same load.

- The cross-coupled pair sits just below the middle. XM1 (left) and XM2 (right) each have
  167 fingers of 2u/0.13u in two rows of 84 and 83. Every drain bar is stacked from Metal3
  up to a TopMetal1 plate along its full length, and a TopMetal2 plate lies over it, so the
  drain current reaches the tank metals without running along a thin bar. Each gate crosses
  the axis in Metal4 to the other device's drain bar, next to the axis, which keeps the
  cross-coupling short and equal on both sides.
- The sources of both devices meet in a Metal3 trunk on the axis, which turns into Metal4 and
  runs down over the cascoded tail. XM13 (vcasc) lies above XM14 (iref), each with 300 fingers
  of 2u/0.5u in six rows of 50 inside one guard ring. Metal4 straps tie the rows: tail and
  vss straps on one set of columns, ytail straps on the columns between them, and the gate
  straps at both ends of the rows.
- The coupling capacitors XCC1 and XCC2 (48u x 48u cap_cmim) sit at the top, one on each side.
  Each varactor (54 fingers of 5u/0.13u in three rows) lies under its own capacitor, so its
  gates rise straight to the bottom plate in Metal5. The vctrl straps leave the varactors in
  Metal4 under the capacitors.
- TopMetal2 rails, 22.5 um wide, run from the pair plates up over the coupling capacitors and
  end at the top edge, where the coil is to be attached. The band between the pair and the
  coupling capacitors (about y = 8 um to 46 um) is kept free for the bank, whose capacitors
  will hang from the same rails.

Every device has its own guard ring from the generator. XM14's ring is tied to the vss bus in
Metal4 under the tail. The other rings reach vss only through the substrate so far.

Ports
-----

========  =========  ===============================================
Port      Layer      Where
========  =========  ===============================================
tankp     TopMetal2  top edge, left rail
tankn     TopMetal2  top edge, right rail
vss       Metal4     bus along the bottom of XM14
vctrl     Metal4     left end of the line under the capacitors
iref      Metal4     right gate strap of XM14
========  =========  ===============================================

vdd, en, vmid and band0 to band3 have no shapes yet.

Status
------

The bounding box is 106 um x 139.2 um, 14755 um2 (``vco.area_um2`` from the run below).

``signoff run build/layout/ambrate_vco.toml --only drc,lvs -j 2 --out build/signoff/h7_vco``
on the GDS from ``make layout``:

- DRC: zero errors in the kit's KLayout deck.
- LVS: not compared. The check stops before the match because vdd, en, vmid and band0 to
  band3 have no label on a drawn shape.

A flat Magic extraction of the same GDS (``ext2spice hierarchy off``) gives the drawn devices
with the schematic's connections: XM1 and XM2 at 334u/0.13u each with drains on tankp and
tankn and crossed gates, XM13 and XM14 at 600u/0.5u each in series from the pair's sources to
vss, XMV1 and XMV2 at 270u/0.13u with drain and source on vctrl and the gate on the bottom plate
of XCC1 or XCC2, and both coupling capacitors at 48u x 48u with their top plates on the tank.

Not done
--------

- The bank: per bit an inverter, the switch, two rppd bias resistors and the cap_cmim units.
  The units are to be repeated 3.92u squares (one, two, four and eight a side). The kit's
  netgen setup merges parallel MIMs by area and by perimeter, so units drawn in parallel are
  expected not to match the schematic's single 3.92u x 7.84u, 7.84u x 7.84u and
  7.84u x 15.68u rectangles (this has not been tried in an LVS run). Keeping the ratio would
  then need the schematic to list the units as well.
- The varactor bias (XRB1, XRB2, XMP1, XMP2, XCB) and the tail bias (XM3 to XM9, XM15, XM16,
  XM17 and XCV).
- The varactors are drawn as one device of 54 fingers in three rows inside one ring on each
  side. The schematic's m = 27 stands for 27 separate two-finger instances with their own
  substrate ties, which keeps the bulk resistance of each low. They must be redrawn as 27
  generator cells with a ring each.
- The rppd resistors will need EXTBlock (111/0) added to the GDS after Magic, by a short
  klayout step in the same make target.
- More substrate ties to vss around the pair and the varactors.
