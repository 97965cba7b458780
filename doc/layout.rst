Oscillator core layout
======================

The oscillator core, its bias, the two bias filters, the vb drive and the 4-bit bank (cell
``vco``) are drawn in Magic from the kit's device generators by ``layout/vco.tcl``. ``make layout`` writes
``build/layout/vco.gds``, adds EXTBlock (111/0) over the salicide block of every rppd cell with
``layout/extblock.py`` (Magic leaves that layer out, and without it the deck sees no resistor),
and draws the plot below. Every device of the schematic is drawn, the layout is DRC clean and
it matches the schematic in LVS. The kit's deck reports no pair of two wide lines under the
wide-line spacing rules (M1.e, M1.f, M2.e to M5.f), so ``make layout-rules`` checks those rules
on the drawn GDS with ``layout/wide_spacing.py``, and CI fails on any pair
(doc/failures/layout-vco-wide-spacing.md). The two Metal3 bars of each multi-finger row, both
wider than 0.39 um, face each other across 0.24 um for M3.e.

.. image:: plots/vco_layout.png

This is the second drawing. The first one put about 270 fF of wiring on each tank node, most
of it in the pair (doc/failures/layout-vco-bands-low.md). The pair is now one row of wide
fingers a side with its drains taken up above the device, and the varactors stand beside the
coupling capacitors instead of under them. Each tank node now carries 100.5 fF of wiring,
76.6 fF of it in the pair's section (below).

Floorplan
---------

The tank's axis is the vertical centre line (x = 0). Everything on tankp lies to its left and
its mirror image on tankn to its right, so the two tank nodes see the same load.

- The cross-coupled pair sits at y = -3.4 to 7 um. XM1 (left) and XM2 (right) are each one row
  of 56 fingers of 6u/0.13u (336 um, within 0.6 % of the 334 um of the first drawing), centred
  at x = -17 and 17 um. Every finger's gate is contacted at both ends, by the generator's gate
  bars above and below the row, each in poly, Metal1 and Metal2, and both bars are fed from
  the gate's pad at the inner end, the lower one through a Metal5 strap over the source and
  drain bars. The source/drain stripes are contacted over the middle half of the finger only,
  to halve the Metal1 that runs beside the other terminal. Each drain stripe has its own Via1 and Via2 pad in the upper part of that,
  each source stripe in the lower part.
- The drains meet in a Metal3 bar across the upper part of the fingers. A Metal4 plate runs
  from that bar over the gate bar and the ring to a collector above the device, where the
  stack rises through Metal5 and TopMetal1 to the TopMetal2 rail. Nothing of the tank rises
  past Metal4 over the fingers, and no source wiring runs beside the drain plate.
- The sources meet in one Metal3 bar across both devices and the axis, with Metal4 on its
  lower part. A trunk on the axis runs down in Metal3 and Metal4 to the cascoded tail. XM13
  (vcascq) lies above XM14 (irefq), each with 300 fingers of 2u/0.5u in six rows of 50.
- Each gate is picked up at the inner end of its upper gate bar. XM1's gate runs right in
  Metal3 to XM2's drain plate, XM2's gate rises in Metal4 and runs left in Metal3 above it to
  XM1's plate. The two crossings lie between y = 3.4 and 5.1 um, within 4.6 um of the axis.
- TopMetal2 rails, 22.5 um wide, run from the collectors (y = 4.3 um) up over the bank and the
  coupling capacitors and end at the top edge, where the coil is to be attached.
- The bank fills the band between the pair and the coupling capacitors (y = 10 to 39 um). Its
  capacitors are cap_cmim squares under the rails, hung from TopMetal2 by TopVia2: 8 units a
  side for bit 3 in two rows, then 4 for bit 2, 2 for bit 1 and 1 for bit 0. The units of one
  bit share a Metal5 bottom plate. The unit's side and the units of each bit are set by
  ``bank_unit`` and ``bank_units`` at the top of the script, and the rows, plates, switch taps
  and bias resistor taps follow from them. The four switches are stacked on the axis (bit 3
  lowest), with the left plate of each bit on the lower source/drain bar and the right one on
  the upper bar, both in Metal4. The bias resistors (rppd, 0.5u x 38u) stand beside the rails,
  four a side, with their top end on the middle of the bit's plate in Metal5. Their bottom
  ends meet the band0_n to band3_n lines, which run in Metal3 across the width above the pair.
- The coupling capacitors XCC1 and XCC2 (48u x 48u cap_cmim) sit at the top, one on each side.
  Their 27 varactors a side stand outside the vss spines, beside the capacitors, as two-finger
  cells of 5u/0.14u fingers in their own rings, four columns by seven rows with the top outer
  place left empty. The stripe vias and the ring taps follow the channel length (``var_l``,
  stripe pitch 0.52 um). Each column's gates rise to a Metal5 strap, and a Metal5 bus at the
  middle row joins the straps to the bottom plate. Each column's drains and sources reach the
  vctrl line through one Metal4 strap, which lies beside the Metal5 strap and under no bottom
  plate.
- XRB1 and XRB2 (rppd, 0.5u x 96u) stand between the coupling capacitors and the spines, their
  top ends on the bottom plates and their bottom ends on the vbq track.
- The filter resistors stand outside the spines below the varactors, XRT1 to XRT4 (iref to
  irefq) on the left and XRV1 to XRV4 (vb to vbq) on the right, each 0.5u x 96u, in series with
  alternate ends joined in Metal3. Both ends of a chain are at the bottom and drop to their
  tracks.
- The tail cascode's gate filter, XRC1 to XRC4 (vcasc to vcascq, 0.5u x 96u each), is a
  column of its own right of the vb filter, at x = 71 to 78.5 um on the same 2.5 um pitch and
  joined the same way. XRC1's bottom end drops to the vcasc track and XRC4's to the vcascq
  track. This column alone makes the cell 5.25 um wider on the right, so the bounding box is
  no longer centred on the axis.
- The bias devices (XM3 to XM9, XM15, XM16, XMP1, XMP2), the start-up switch XM17, the filter
  switches XMT, XMVN and XMVP, the cascode filter's transmission gate (XMCN 2u/0.13u at
  x = 29 um and XMCP 4u/0.13u at x = 35.8 um, on either side of XMP2) and the vco_fast inverter
  (XMFP, XMFN) form one row at y = -52 um, below the tail. Each device is a single generator
  cell with its own ring (XM17 has 16 fingers). Every terminal, ring included, drops in Metal4
  to one of 16 Metal5 tracks under the row, one per net, from y = -58 um down on a 1.35 um
  pitch. The pitch was 1.5 um before the vcascq track was added, and at that pitch the lowest
  track would run into the top-plate pads of the upper capacitor row. vcascq (XM13's gate),
  irefq and tail come down from the core to the row in Metal5, and vss from the tail's bus.
  vcasc no longer reaches the core and joins only the bias devices, XRC1 and the
  transmission gate.
- XCB (20u x 20u, on vb) stands left of the tail. XCV (45u x 45u, on vcascq) and the filter
  capacitors XCT and XCVB (four 41u x 41u units each, on irefq and vbq) fill three columns of
  three below the tracks. Each unit's top plate leaves in TopMetal1 past the bottom plate and
  comes down to Metal4. The Metal4 drops of the lower rows pass under the upper units at
  places of their own, away from every drop of the bias row.
- The vb drive devices form a row of their own at the bottom (y = -235 um): XMP3 and XMP5 as
  eight single-finger units each (those of XMP5 at 2.2u/0.5u, as XMP1), XMP4 and XMN5, with
  nine local tracks under the row. Each net that the row shares with the bias row (vss, vdd,
  pbias, vmid, vb, vco_fast and vco_fast_n) climbs in Metal4 at the left or right edge,
  outside the capacitors' drops, to its main track.
- The four bank inverters stand left of the bank resistors, one block a bit, each with its own
  Metal5 tracks for band, band_n, vdd and vss under it. Their vss tracks meet the Metal4 spine
  at the left edge, and their vdd tracks a Metal4 line beside it that rises from the vdd track
  under the bias row.

Every device has its own ring from the generator. Every NMOS and resistor ring is tied to vss
in metal, and every PMOS ring to its source net (vdd, or vb for XMP1 and XMP5). The varactor
rings are tied in Metal3 in every gap between columns, down to a Metal3 vss line at y = 46.9 um that
runs across the whole width under the bank's resistors and the varactors. The switch rings
are chained in Metal1 on the axis up to that line, and so are the bank resistors' rings. The
vss line and the pair's outer ring sides reach two Metal4 spines at x = -58.5 and 58.5 um,
which run down to the vss track. XRB1, XRB2 and the filter resistors join the spines in Metal1
at y = 0, and the XRC column's rings continue the right-hand tie outwards. XM13's ring reaches
XM14's tie in Metal3.

Ports
-----

==========  =========  =================================================
Port        Layer      Where
==========  =========  =================================================
tankp       TopMetal2  top edge, left rail
tankn       TopMetal2  top edge, right rail
vss         Metal4     bus along the bottom of XM14
vctrl       Metal2     left end of the vctrl line beside the vss line
vdd         Metal5     left end of its track under the bias row
en          Metal5     left end of its track under the bias row
vco_fast    Metal5     left end of its track under the bias row
vmid        Metal5     left end of its track under the bias row
iref        Metal5     left end of its track under the bias row
band0-3     Metal5     left ends of the inverters' input tracks
==========  =========  =================================================

Inner net labels
----------------

The top cell also carries a label, not a port, on every inner net of the schematic, so that
the extraction uses the schematic's names and the benches can probe and preset the nets by
them (xvco.tail, xvco.vgp and so on).

==================================  =========  =================================================
Nets                                Layer      Where
==================================  =========  =================================================
tail, vcasc, vcascq, pbias, xref    Metal5     left end of the net's track under the bias row
xcopy                               Metal5     left end of the net's track under the bias row
vb, irefq, vbq, vco_fast_n          Metal5     left end of the net's track under the bias row
vbup, vbdn                          Metal5     left end of the net's track under the vb drive row
band0_n to band3_n                  Metal5     left end of the net's track under the bit's inverters
ytail                               Metal4     strap at x = -3.52 um between XM13 and XM14
vgp, vgn                            Metal5     varactor bus at x = -52 and 52 um
bank0p to bank3p                    Metal5     strap from the bit's left bias resistor, x = -29 um
bank0n to bank3n                    Metal5     the same on the right, x = 29 um
irefq1 to irefq3                    Metal3     joins of the XRT1 to XRT4 chain
vbq1 to vbq3                        Metal3     joins of the XRV1 to XRV4 chain
vcascq1 to vcascq3                  Metal3     joins of the XRC1 to XRC4 chain
==================================  =========  =================================================

Status
------

The bounding box is 153.75 um x 353.07 um (x = -74.25 to 79.5 um, y = -253.3 to 99.77 um),
54285 um2 (``vco.area_um2``). It was 148.5 um wide (52431 um2) before the cascode gate filter's
column was added, and 26338 um2 for the first drawing. The filters and the vb drive take most
of the growth since the first drawing, and the eight 41u x 41u filter capacitors alone hold
13448 um2 of MIM. ``signoff/ambrate_vco.toml`` is the cell's own configuration of kind analog,
with the locked ``signoff/ambrate_vco.limits.toml``.

The figures below come from ``.ci/run`` on commit eb13f4c in a clean clone with an empty HOME,
whose drawn configuration ended in SIGNOFF PASS. The box was read by KLayout from that clone's
``build/layout/vco.gds``, and it agrees with the area that signoff records.

- DRC: no violation in the kit's KLayout deck (10.8 s of wall time). Density and antenna rules
  were not run.
- LVS: 77 devices and 13 ports match, with 40 nets on each side, and netgen reports that the
  circuits match uniquely (4.5 s). The schematic carries the bank and the filter capacitors as
  unit squares, so the match does not rest on parallel MIMs being merged by area.
- Extraction: the pex check passes on the merged extraction
  (``build/extracted/vco_merged.spice``), with 2181 fF of wiring capacitance (``vco.wiring_fF``)
  and no wire resistance (4.1 s).

Summed over the capacitors of each net in the clone's merged extraction, the tank nodes and
the varactor gates carry:

=======  ============  ===========  ============  ==================================
Net      Total (fF)    To vss (fF)  To tail (fF)  Other (fF)
=======  ============  ===========  ============  ==================================
tankp    100.7         37.8         35.7          11.8 to tankn, 15.4 to bank and vgp
tankn    100.5         37.9         35.7          11.8 to tankp, 15.1 to bank and vgn
vgp      85.8          59.3         0             21.5 to vctrl, 3.9 to tankp
vgn      85.7          59.4         0             21.5 to vctrl, 3.9 to tankn
=======  ============  ===========  ============  ==================================

The drawing of commit 493ccbd, before the re-centring, the varactor change and the cascode
gate filter, gave 100.5 and 100.3 fF on the tank nodes and 84.8 and 84.9 fF on the varactor
gates (``signoff run signoff/ambrate_vco.toml --only drc,lvs,pex --out
build/signoff/h2_vco_final`` after ``make extract``, tree at commit 0ba48e4). The section
extraction below was made on that run's GDS.

The first drawing carried 271 fF on tankp and 270 fF on tankn (128 fF to tail, 82 fF to vss,
45 fF between them), and 105 fF on each varactor gate (64 fF to vss, 41 fF to vctrl), from
``signoff run build/layout/ambrate_vco.toml --only pex -j 2 --out build/signoff/h8_vco_pex`` on
the GDS of commit 5854e43.

Tank node capacitance by section
--------------------------------

The pair's share was measured by a section extraction: Magic reads the flat GDS of the run on
commit 0ba48e4 (``build/signoff/h2_vco_final/cells/vco/flat.gds``), erases everything outside
x = -35 to 35 um and y = -3.6 to 8 um, labels the two collectors, the source bar and the ring
tie, and extracts with the settings of signoff's pex (``ext2spice cthresh 0``, no resistance).
The section holds both devices, their gate crossings, the collectors and the first 4 um of the
rails.

=============================  ==========  ===========  ============  =============
Section                        Total (fF)  To vss (fF)  To tail (fF)  To tankn (fF)
=============================  ==========  ===========  ============  =============
pair, tankp                    76.6        30.3         35.6          10.6
whole cell, tankp              100.5       37.9         35.7          11.8
=============================  ==========  ===========  ============  =============

The remaining 24 fF lie in the rails, the bank and the coupling capacitors, much as in the
first drawing (about 30 fF). Smaller sections located what is left in the pair:

- The 35 fF to tail come from the fingers themselves, where each drain stripe's Metal1 runs
  beside two source stripes 0.25 um away. That coupling grows with the total width and not
  with the number of fingers. With the stripes contacted over the whole finger it was 61 fF
  (doc/failures/layout-vco-pair-stripes.md).
- Of the 30 fF to vss, 23 fF are the gate bars of the other device (poly, Metal1 and Metal2
  over the field at both ends of every finger), which are on the same tank node. XM1 alone,
  without the crossings and the layers above Metal4, has under 3 fF to vss.
- The gate crossings, the lower gate bars' straps and the drain plates over the gate bars give
  the 10.6 fF between the two tank nodes.

By a hand estimate (half of each node's load to vss, tail and the bank, plus the load between
the nodes) the wiring adds about 56 fF to the differential tank capacitance, against about
158 fF in the first drawing. At fast, where the first drawing's extracted band 0 needed its
differential capacitance of 982 fF to fall by 155 fF to reach 5.05 GHz, the 102 fF now saved
would bring the top of band 0 from 4.635 GHz to about 4.90 GHz by 1/sqrt(LC). That is an
estimate on the first drawing's figures, not a run. The lower load on the varactor gates is
not in it. The rest has to come from re-centring the bank (``bank_unit`` and ``bank_units``),
which must be checked on the extracted netlist of this drawing.

Gate resistance
---------------

Each 6 um finger is driven from both ends, so by a hand estimate (salicided poly of about
7 Ohm/sq) a finger adds about 27 Ohm and the 56 fingers of a device about 0.5 Ohm. The two
gate bars in Metal1 and Metal2, each fed at its inner end, add about 0.9 Ohm, so a device's
gate sees about 1.4 Ohm. With only the upper bar fed (the commits before e7244df) the lower
bar carried almost no current, and the same estimate gave about 3.7 Ohm
(doc/failures/layout-vco-gate-bars.md). Wire resistance has not been extracted.

Bands on the extracted netlist
------------------------------

The testbench ``benches/vco_drawn.sp`` holds the cell ``vco`` with the coil of
``spice/coil.spice`` (centre tap on vdd) and the divider's input stage as kit devices, and
``benches/vco_drawn.py`` runs every band at both ends of the pump's window and at vmid. The
row drawn_band_cover_high needs at least 5.05 GHz at every corner. On the first drawing the
highest band edge read 4.739, 4.834 and 4.635 GHz at typical, slow and fast against 5.347,
5.526 and 5.168 GHz on the schematic, from ``signoff run build/layout/ambrate_vco_bench.toml -j 3 --out
build/signoff/h10_vco`` with the tree at commit 892eb2b (doc/failures/layout-vco-bands-low.md
has the run's history). The figures of this drawing follow.

Merged extraction and simulation cost
-------------------------------------

The benches read the drawn oscillator from ``build/extracted/vco_merged.spice``, which
``signoff/ambrate_vco.toml`` names as the cell's ``extracted`` netlist. ``make extract`` writes
it from the GDS of ``make layout``, and CI runs both before sign-off. ``layout/extract.tcl``
flattens the drawing in Magic with the top cell's labels only, puts the ports in the order of
``build/netlist/vco.spice`` and extracts capacitance without wire resistance. ext2spice writes
the extraction twice, once with the parallel fingers of one model, gate, bulk, drain and source
pair, w and l merged into one device with M, and once a device a finger
(``build/extracted/vco_fingers.spice``). ``layout/kit_params.py`` then finishes the merged
netlist in three steps:

- Each merged device gets the mean area and perimeter of its fingers on its drain net and on
  its source net. Magic gives a net's leftover diffusion to one finger, and the merge
  multiplied that finger's area by M, to 11,156 um2 on vctrl against 348 um2 unmerged
  (doc/failures/layout-extract-junction-area.md). Every net now carries the unmerged
  netlist's junction area. The step fails when a merged device has no fingers or a group's
  fingers do not add up to its M.
- The capacitors of each rppd body go half to each end of its resistor, except those to vss,
  its bulk, which the kit's rppd model already carries at both ends. ext2spice keeps the 18
  bodies as nets of their own that only capacitors touch, which left the operating point
  singular without ``.options rshunt`` (doc/failures/layout-extract-resistor-bodies.md). The
  step fails when any net is still touched by capacitors alone.
- Every transistor gets pre_layout=0, and the varactors rfmode=1, as signoff does for its own
  flat extraction. Without them the models add their own overlap estimate on top of the
  extracted wiring, and band 0 of the first drawing read 4352 MHz instead of 4739 MHz
  (doc/failures/layout-extract-kit-params.md).

On the tree of commit 4a262b0, after ``make layout`` and ``make extract``, the merged netlist
holds 25 sg13_lv_nmos, 14 sg13_lv_pmos, 18 rppd and 42 cap_cmim against 968 devices in the
unmerged one, with 2131 fF of wiring capacitance. Its nets are exactly those of the schematic,
under the same names. Magic's own netlist of the same run carries 2323 fF. The 193 fF left out
are the bodies' capacitance to vss, which the kit's model puts at the resistor's ends from its
w and l (about 9 fF for a 96 um resistor against about 15 fF extracted).

Band 0 at vmid was run on its own at typical on netlists made from one Magic run with each step
left out in turn (ngspice on ``benches/vco_drawn.sp`` of commit 1470d38, one 2.5 ns point with a
4 ps largest step, the frequency counted from the tank's zero crossings after 1 ns):

==================================================  ===============
Netlist                                             Band 0 at vmid
==================================================  ===============
as merged by Magic, bodies floating (rshunt)        5144.8 MHz
fingers' mean areas, bodies floating (rshunt)       5144.1 MHz
bodies split, Magic's areas                         5144.4 MHz
both, as ``make extract`` writes it                 5144.0 MHz
both, the deck without rshunt                       5144.0 MHz
both, with the bodies' capacitance to vss as well   5129.6 MHz
==================================================  ===============

The merged extraction's operating point now converges without ``.options rshunt``, and the
start-up deck (``benches/vco_drawn_startup.sp``) without it gave the same start-up gain, 3.968,
in a one-off run at typical on the netlist of the bench run below. Neither step moves the band by more
than 1 MHz, and the area step cannot move it much, since the drawn deck drives vctrl from an
ideal source. A bench that drives vctrl from the pump sees 348 um2 of junction there instead of
11,156 um2. Counting the bodies' capacitance to vss twice, in the model and in the extraction,
would have lowered the band by 14 MHz.

One band point (band 0, vctrl 0.9 V, 2.5 ns with a 4 ps largest step) was run on its own from the
deck's own files at typical, on the GDS and schematic of commit 628fb06:

=================================  ===============  =======================
Netlist                            Frequency (MHz)  CPU of one core (s)
=================================  ===============  =======================
schematic                          5321.69          2.47
merged extraction                  4950.94          2.65
signoff's flat extraction          4950.25          36.95
=================================  ===============  =======================

The whole drawn bench (a bias sweep and 48 band points in four ngspice runs) at typical:

==============================  ==============  =================  ================
Figure                          Schematic       Merged extraction  Merged, 628fb06
==============================  ==============  =================  ================
``cover_low_ghz``               4.799           4.626              4.578
``cover_high_ghz``              5.276           4.987              4.933
``overlap_min_mhz``             89.2            95.8               97.5
``window_low_ghz``              4.775           4.626              4.580
``window_high_ghz``             5.322           5.008              4.951
``reach_min_mhz``               82.3            57.95 (band 15)    55.8 (band 15)
``cpu_s``                       87.5            113.2              91.5
==============================  ==============  =================  ================

The first two columns come from ``signoff sim signoff/ambrate_vco.toml vco_drawn --corner
typical --samples 0``, with ``--schematic --out build/signoff/h3_drawn_sch`` on the schematic of
commit f54e3ae (the cell has not changed since), and with ``--out build/signoff/h3_drawn`` on
the tree of commit 42d777c after ``make layout`` and ``make extract``. The third comes from a
copy of that configuration that reads the GDS, the merged extraction and the schematic of
commit 628fb06. All three ran the bench of commit d9af9a3 on a machine shared with other
simulations, which makes the CPU figures vary by some 20 %. The merged extraction costs about
what the schematic does, and signoff's flat extraction 14 times as much.

The bands are read as the logic calibrates to them: f(band, vmid) plus or minus 58 MHz. On the
extraction the top of the calibrated range misses drawn_band_cover_high (4.987 against
5.05 GHz). Below vmid, band 15 reaches only 57.95 MHz (bands 13 and 14 58.7 and 58.4 MHz), so
the window's low end (4.626 GHz) lies 0.05 MHz inside the calibrated range instead of below it.

The same command at the other corners on the extraction (``--corner slow --out
build/signoff/h3_drawn_slow`` and ``--corner fast --out build/signoff/h3_drawn_fast``, tree at
commit 37b5b41) gave:

==============================  =================  =================
Figure                          Slow               Fast
==============================  =================  =================
``cover_low_ghz``               4.694              4.550
``cover_high_ghz``              5.099              4.873
``overlap_min_mhz``             92.0               99.3
``window_low_ghz``              4.690              4.557
``window_high_ghz``             5.117              4.897
``reach_min_mhz``               61.9               50.6
``cpu_s``                       112.3              135.8
==============================  =================  =================

drawn_band_cover_high is met at slow and missed at fast by 177 MHz. At fast the reach below
vmid is under 58 MHz in bands 5 to 15 (down to 50.6 MHz), while every band reaches at least
77 MHz above vmid. The bank has to be re-centred on the extraction, and the tuning curve is
lopsided about vmid.

Re-centring on the extraction
-----------------------------

The bands are read as the logic calibrates to them, so drawn_band_cover_high needs band 0 at
vmid at 4992 MHz or above at every corner, and band_cover_low needs band 15 at vmid at
4958 MHz or below. With the 1.2 nH coil the extraction of this drawing gave band 0 at
4929 MHz at typical and 4815 MHz at fast, and band 15 at 4752 MHz at slow, so the whole
range sat about 4 % low while its span had room to spare. We re-centred the tank in three
changes, each tried first on a copy of the extracted netlist:

- The coil went from 1.2 to 1.105 nH, with its resistance scaled to keep Q 10. That raises
  every band by about 4 % and leaves the start-up gain above 3 at slow.
- The bank's unit grew from 3.92 to 4.11 um (10 % more area), which widens the span so that
  band 15 at slow falls well below 4958 MHz.
- MP1 and MP5 went from 1 to 2.2 um wide. That lowers vb and moves the varactors' C-V step
  towards vmid, so that band 15 reaches 58 MHz below vmid at fast and the window's low end
  lies outside the calibrated range (doc/failures/vco-drawn-kvco.md).

The drawn bench also reads Kvco in the band nearest 4976.64 MHz at vmid and vmid +- 0.22 V,
each from points 0.03 V either side, and the start-up gain at code 15 and vctrl 0.3 V from the
AC admittance across the tank (``benches/vco_drawn_startup.sp``). The extraction numbers its
devices, so the pair device is found in the cell's netlist by its drain on tankp and its gate
on tankn, its partner and its size, and its gm is probed under that name. On the tree of commit
642d1ac, after ``make layout`` and ``make extract``, ``signoff sim signoff/ambrate_vco.toml
vco_drawn --corner C --samples 0`` gave on the merged extraction:

==============================  =================  =================  =================
Figure                          Typical            Slow               Fast
==============================  =================  =================  =================
``cover_low_ghz``               4.798              4.865              4.725
``cover_high_ghz``              5.201              5.318              5.083
``overlap_min_mhz``             92.4               88.2               97.1
``window_low_ghz``              4.793              4.856              4.724
``window_high_ghz``             5.227              5.339              5.113
``window_margin_mhz``           5.00               8.81               1.09
``reach_min_mhz``               63.0               66.8               59.1
``nearest_band``                8                  12                 3
``kvco_low_mhz_per_v``          205.8              227.0              184.8
``kvco_mid_mhz_per_v``          226.7              278.9              230.6
``kvco_high_mhz_per_v``         273.1              260.7              273.2
``startup_gain``                3.97               3.24               4.77
``startup_tail_ma``             6.04               5.12               7.11
``cpu_s``                       148.3              127.7              152.8
==============================  =================  =================  =================

Every drawn band row is met at every corner: the calibrated range runs from 4.865 GHz at slow
to 5.083 GHz at fast, 35 and 33 MHz beyond 4.90 and 5.05 GHz. drawn_kvco_lock misses at
typical and fast at vmid - 0.22 V, where the varactors are close to full inversion, and stands
in ``signoff/pending`` (doc/failures/vco-drawn-kvco.md). A one-off 6 ns run of the typical gain points
kept kvco_low at 204 to 205 MHz/V but moved kvco_mid from 227 to 250 MHz/V, because
each point settles 3 to 4 MHz lower after 2.5 ns, so the 2.5 ns reading is a little
pessimistic in the middle of the range.

With the inner net labels, the bodies' split and the fingers' areas (tree of commit 4a262b0,
after ``make layout`` and ``make extract``), the same command with ``--out
build/signoff/h6_drawn`` at typical and ``--out build/signoff/h6_drawn_fast`` at fast gave:

==============================  =================  =================
Figure                          Typical            Fast
==============================  =================  =================
``cover_low_ghz``               4.798              4.724
``cover_high_ghz``              5.200              5.083
``overlap_min_mhz``             93.1               97.7
``window_margin_mhz``           5.02               1.12
``reach_min_mhz``               63.0               59.1
``kvco_low_mhz_per_v``          206.7              186.4
``kvco_mid_mhz_per_v``          221.7              226.1
``kvco_high_mhz_per_v``         273.0              269.6
``startup_gain``                3.97               4.77
``cpu_s``                       151.0              156.0
==============================  =================  =================

The bands, the window margin and the start-up gain agree with the table above within 1 MHz and
0.01. kvco_low moved by 0.9 and 1.6 MHz/V, about the run-to-run spread that the order of the
extracted capacitors gives, kvco_high by 0.1 and 3.6 MHz/V, and kvco_mid by 5.0 and 4.5 MHz/V
at typical and fast. Slow was not run again.

The same bench on the schematic (``--schematic``) took 123.9 s of CPU at typical, so the
merged extraction costs about 1.2 times the schematic. Its bands are not comparable with the
table, because the drawn deck carries no estimated wire load. In CI on commit 3e07246 the
drawn bench on the merged extraction took 111.6, 98.7 and 115.8 s at typical, slow and fast,
and ``--schematic --out build/signoff/ds_C`` on the same tree afterwards took 93.1,
87.5 and 90.0 s, ratios of 1.20, 1.13 and 1.29.

Until commit ff6d73e the schematic carried an estimated tank load (``spice/wires/vco.spice``)
taken from this extraction: 165 fF from each tank node to vss and 12 fF between them, set so
that band 0 at vmid on the schematic matched the extraction at typical. About 56 fF of the
differential total was wiring, and the rest was what the drawn pair, bank and varactors add
over the schematic's own junction estimates. The vco bench of ``signoff/ambrate.toml`` on that
schematic read, with ``--out build/signoff/v3_C``:

==============================  =================  =================  =================
Figure                          Typical            Slow               Fast
==============================  =================  =================  =================
``cover_low_ghz``               4.771              4.863              4.671
``cover_high_ghz``              5.253              5.409              5.095
``overlap_min_mhz``             88.9               83.7               93.8
``window_margin_mhz``           28.9               27.8               24.0
``kvco_min_mhz_per_v``          241.4              259.2              267.6
``startup_gain``                3.80               3.13               4.53
``cpu_s``                       254.2              229.2              254.8
==============================  =================  =================  =================

The schematic kept more of the bank's and the varactors' swing than the extraction, because
its estimated load sat on the tank nodes alone and not on the bank's plates or the varactor
gates. Its band 0 at fast and band 15 at slow, which set the two rows, agreed with the
extraction within 12 and 2 MHz.

The schematic no longer carries that load, and the file is gone. ``signoff/ambrate.toml`` now
names the layout and the merged extraction for the vco, so every bench that lists the cell
(vco, model, loop, spur, power, drift and settling_full) simulates the extraction with its own
wiring. The vco bench's start-up deck (``benches/vco_tb.sp``) probes the pair under the name
that its terminals find in the cell's netlist, as the drawn start-up deck does, and reads the
tail current at the coil's centre tap. ``signoff sim`` extracts the layout in Magic and
matches the merged netlist against the schematic in LVS before the bench runs, which takes
seconds.

Varactor bias
^^^^^^^^^^^^^

drawn_kvco_lock still missed at vmid - 0.22 V, so the varactors were centred on the
extraction in a fourth change, again tried first on a copy of the extracted netlist
(doc/failures/vco-drawn-kvco.md):

- The varactors' channel went from 0.13 to 0.14 um, which raises Kvco by 10 to 18 % at every
  lock point and corner and lowers the end bands by 20 to 26 MHz.
- MP1 and MP5 went from 2.2/2 um to 2.2/0.5 um. vb now sits 0.43 to 0.45 V above vmid instead
  of 0.50 to 0.52 V, which moves the step towards the bottom of the lock range and brings the
  end bands back up by about 20 MHz.

A lower vb alone was not enough, because the gain at slow falls off above vmid + 0.22 V as
quickly as the gain at fast falls off below vmid - 0.22 V. The layout changes only in the
varactor cells' length, with the stripe vias and the ring taps on the new pitch, and in the
nine PMOS of MP1 and MP5. On commit b3c649c, after ``make netlist layout extract``,
``signoff run signoff/ambrate_vco.toml -j 2 --out build/signoff/h9_vco`` passed DRC, LVS,
pex and the layout fault, and gave on the merged extraction:

==============================  =================  =================  =================
Figure                          Typical            Slow               Fast
==============================  =================  =================  =================
``cover_low_ghz``               4.793              4.864              4.719
``cover_high_ghz``              5.193              5.314              5.074
``overlap_min_mhz``             93.4               89.2               97.3
``window_low_ghz``              4.774              4.842              4.703
``window_high_ghz``             5.229              5.342              5.117
``window_margin_mhz``           18.70              22.11              15.57
``reach_min_mhz``               76.7               77.4               73.6
``nearest_band``                8                  12                 2
``kvco_low_mhz_per_v``          258.6              286.8              238.0
``kvco_mid_mhz_per_v``          279.1              315.7              272.2
``kvco_high_mhz_per_v``         302.6              259.7              321.7
``startup_gain``                3.94               3.22               4.73
``startup_tail_ma``             6.04               5.12               7.11
``cpu_s``                       133.8              111.7              142.0
==============================  =================  =================  =================

Every row of ``signoff/ambrate_vco.toml`` is met at every corner. The lowest gain, 238.0 MHz/V
at fast and vmid - 0.22 V, stands 23 MHz/V above the row. The calibrated range runs from 4.864
GHz at slow to 5.074 GHz at fast, 36 and 24 MHz beyond the band rows, and the window's ends now
lie 16 to 22 MHz outside it, against 1 to 9 MHz before. The longer channel costs a little loss,
so the start-up gain at slow fell from 3.24 to 3.22.

The cold start was checked in a one-off run on the schematic, in a deck of the bias cell and the
oscillator alone (no pump, dividers or wire loads) with vco_fast held high from the bias
enable, run to 2.1 us with a 1 ns largest step (``build/h9/cold``). vb reached 1.0489 V at 1.65
us and 1.0490 V at 2.06 us at typical against 1.0520 V with vco_fast low, 0.9897 and 0.9911 V
against 0.9956 V at slow, and 1.0752 and 1.0752 V against 1.0766 V at fast. The boosted vb thus
sits 1.4 to 4.5 mV low at the end of START, against 5.5 mV at typical in the same deck with the
sizes before.

The vco bench of ``signoff/ambrate.toml`` now reads the same extraction. On commit 2c7c25f,
``signoff sim signoff/ambrate.toml vco --corner C --samples 0`` with ``--out
build/signoff/h9_vco_typical``, ``build/signoff/h9_vco_wip_slow`` and
``build/signoff/h9_vco_fast`` gave:

==============================  =================  =================  =================
Figure                          Typical            Slow               Fast
==============================  =================  =================  =================
``cover_low_ghz``               4.804              4.870              4.738
``cover_high_ghz``              5.209              5.324              5.097
``overlap_min_mhz``             92.9               88.9               96.7
``window_margin_mhz``           21.11              21.85              19.46
``count_min``, ``count_max``    4, 4               4, 4               4, 4
``nearest_band``                9                  13                 4
``kvco_low_mhz_per_v``          269.6              298.4              251.4
``kvco_mid_mhz_per_v``          249.2              306.6              253.4
``kvco_high_mhz_per_v``         282.4              247.4              287.8
``startup_gain``                3.93               3.22               4.73
``cpu_s``                       185.6              166.9              191.5
==============================  =================  =================  =================

Every row of the bench is met at every corner, kvco_lock by 32 to 36 MHz/V. Its gain curve is
flatter than the drawn bench's. The two benches differ in their bias (iref from the bias cell
itself here, from a line fitted to it there) and in the drive of vctrl (through the loop filter
here, from an ideal source there).

Main configuration on the extraction
------------------------------------

Every bench that a row of ``signoff/ambrate.toml`` reads on the oscillator was run at typical
with ``signoff sim signoff/ambrate.toml BENCH --corner typical --samples 0 --out
build/signoff/h7_BENCH4``, one or two at a time, on the tree of commit adda685 after ``make
netlist layout extract`` (the cell of commit ee41908, with the tail cascode's gate filter).
The schematic column is the same command on an export of commit 1470d38
(``build/signoff/h7_base_BENCH`` under the export), whose cell predates the varactor change
and whose decks still place the estimated tank load. It gives the README's figures again. The
middle column is the extraction of commit 1470d38 read by the decks of commit ff6d73e
(``build/signoff/h7_BENCH``, since overwritten), which shows what the estimated load left out
on the same cell.

============================  ====================  ====================  ====================
Row                           Schematic, 1470d38    Extracted, 1470d38    Extracted, adda685
============================  ====================  ====================  ====================
band_cover_low (GHz)          4.771                 4.800                 4.804
band_cover_high (GHz)         5.253                 5.201                 5.210
band_overlap (MHz)            88.9                  91.7                  93.1
band_window (MHz)             28.9                  7.7                   21.1
kvco_lock (MHz/V)             241.4                 218.8                 252.8
vco_startup_gain              3.80                  3.96                  3.93
divider_count_low/high        4, 4                  4, 4                  4, 4
loop_bandwidth (MHz)          2.53                  2.05                  2.44
loop_peaking (dB)             1.14                  1.31                  1.17
cold_start (us)               31.9                  31.9                  31.9
lock_typical                  1 (-17.36 ps)         1 (-17.30 ps)         1 (-17.33 ps)
model_agreement (%)           6.88                  8.73                  7.76
ref_spur (dBc)                -67.6                 -68.1                 -67.3
pump_offset (ps)              8.25                  8.25                  8.25
power_1244 (mW)               13.03                 13.04                 13.04
power_saving_155 (mW)         2.77                  2.77                  2.77
============================  ====================  ====================  ====================

Every row is met on the extraction. On the cell of commit 1470d38 the extraction's searched
band had less gain than the schematic's (244 against 298 MHz/V at the model bench's lock
point), which lowered the bandwidth and raised the peaking, and its window margin fell from
28.9 to 7.7 MHz. The varactor change of commit b3c649c brought both back near the
schematic's. The lock rows' offsets are the settling run's, whose oscillator is the fitted
model, so they move only with the fit.

The vco, model, loop and spur benches at slow and fast (``--corner slow`` and ``--corner
fast``, ``--out build/signoff/h7_BENCH4_CORNER``) on the same tree met every row too:

============================  ====================  ====================
Row                           Slow                  Fast
============================  ====================  ====================
band_cover_low (GHz)          4.870                 4.738
band_cover_high (GHz)         5.324                 5.097
band_overlap (MHz)            89.0                  96.7
band_window (MHz)             23.1                  19.4
kvco_lock (MHz/V)             248.8                 251.4
vco_startup_gain              3.22                  4.73
divider_count_low/high        4, 4                  4, 4
loop_bandwidth (MHz)          2.48                  2.46
loop_peaking (dB)             1.01                  1.35
cold_start (us)               31.9                  31.9
lock_corners                  1 (-7.72 ps)          1 (-17.33 ps)
model_agreement (%)           11.86                 14.60
ref_spur (dBc)                -63.6                 -67.1
pump_offset (ps)              17.54                 16.60
============================  ====================  ====================

The CPU of each bench (``cpu_s``, one core) on the shared machine. Each pair of runs that
shared the machine (the two vco runs, model with loop on each side) ran at the same time:

========  ==========================  ==========================  =====
Bench     Schematic, 1470d38 (s)      Extracted, adda685 (s)      Ratio
========  ==========================  ==========================  =====
vco       177.4                       201.2                       1.13
model     147.1                       150.5                       1.02
loop      528.1 (settling 185.1,      557.7 (settling 179.9,      1.06
          cycles 252.0)               cycles 285.2)
spur      70.1                        73.7                        1.05
power     160.9                       161.3                       1.00
========  ==========================  ==========================  =====

The ten transistor cycles, which hold the oscillator, cost 13 % more and the vco bench 13 %
more, and the rest is within the machine's spread. Over three corners, with the faults' model
runs, that adds about 200 s to the 5,400 s of the CI run on commit 9a8eee9. The runs of the middle column took 1.6 to 1.8
times the schematic's CPU while four sets of simulations shared the machine. Their settling
run, which holds no oscillator, took 1.4 times, so most of that was the machine's load, and
those figures are not a measure of the extraction's cost. The drift and settling_full benches
list the cell too and were not run.

Sign-off in CI
--------------

``.ci/run`` on commit eb13f4c (clean clone, empty HOME) ran ``signoff/ambrate_vco.toml`` after
``make netlist layout extract``. It ended in SIGNOFF PASS with DRC, LVS, pex, the six drawn rows
at three corners and the layout fault, which LVS caught with 44 nets in the layout against 40
in the schematic. The drawn bench (``benches/vco_drawn.py``) read the merged extraction that
``make extract`` wrote in the clone, so these are extracted figures. From
``build/signoff/ambrate_vco/spec/vco_drawn/CORNER/command.log`` of that run:

==============================  =================  =================  =================
Figure                          Typical            Slow               Fast
==============================  =================  =================  =================
``cover_low_ghz``               4.793              4.864              4.718
``cover_high_ghz``              5.193              5.314              5.074
``overlap_min_mhz``             93.6               89.3               96.9
``window_margin_mhz``           18.58              22.10              15.58
``kvco_low_mhz_per_v``          256.9              288.6              239.4
``kvco_mid_mhz_per_v``          285.6              317.5              271.3
``kvco_high_mhz_per_v``         300.4              273.3              317.7
``startup_gain``                3.93               3.22               4.73
``cpu_s``                       114.8              100.6              117.7
==============================  =================  =================  =================

Every drawn row is met at every corner. The tightest are drawn_band_cover_high at 5.074 GHz
(fast, 24 MHz above the row), drawn_kvco_lock at 239.4 MHz/V (fast, vmid - 0.22 V) and
drawn_startup_gain at 3.22 (slow). The bands, the window margin and the start-up gain agree
with the run on commit b3c649c above within 1 MHz and 0.01. kvco_high at slow reads
273.3 MHz/V against 259.7 MHz/V on commit b3c649c and 271.0 MHz/V on commit ee41908
(doc/failures/vco-cascode-gate-noise.md). kvco_mid at typical has read 279.1, 261.0 and
285.6 MHz/V on the extractions of commits b3c649c, ee41908 and eb13f4c, which is the spread
between extractions that the same note traced.

Not done
--------

- signoff's own flat extraction still has one device a finger (866 sg13_lv_nmos in the CI run
  on commit eb13f4c, of which the pair has 112 and the tail 600). The benches read the merged
  one.
- Wire resistance, density and antenna checks, the coil and its attachment at the top edge.
- The layout is loosely packed. The filter capacitors fill 145 um below the tracks, the vb
  drive row another 28 um below them, and the bias row sits 10 um below the tail.

Layout fault
------------

The fault ``fault_layout`` of ``signoff/ambrate_vco.toml`` leaves out the Via4 that joins each
bank switch's upper source/drain bar to its bit's right-hand plate, so the four switches no
longer reach bank0n to bank3n (``tests/cases/faults/fault_layout.patch``). Its build is ``make
layout extract``, which still completes, and LVS catches it. On the tree of commit 7f422f9,
``signoff run signoff/ambrate_vco.toml --only faults,lvs --out build/signoff/h10_fault_7f422f9``
passed LVS on the clean drawing and caught the fault with 43 nets in the layout against 39 in
the schematic, because each switch's upper bar is a net of its own. The fault took 19 s of
wall time in that run. Run alone (``--only faults``, timed by ``/usr/bin/time``), it took 28 s
of CPU.
