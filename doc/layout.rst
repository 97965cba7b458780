Oscillator core layout
======================

The oscillator core, its bias and the 4-bit bank (cell ``vco``) are drawn in Magic from the
kit's device generators by ``layout/vco.tcl``. ``make layout`` writes
``build/layout/vco.gds``, adds EXTBlock (111/0) over the salicide block of every rppd cell with
``layout/extblock.py`` (Magic leaves that layer out, and without it the deck sees no resistor),
and draws the plot below. Every device of the schematic is drawn, the layout is DRC clean and
it matches the schematic in LVS.

.. image:: plots/vco_layout.png

Floorplan
---------

The tank's axis is the vertical centre line (x = 0). Everything on tankp lies to its left and
its mirror image on tankn to its right, so the two tank nodes see the same load.

- The cross-coupled pair sits at y = 0 to 6.6 um. XM1 (left) and XM2 (right) each have
  167 fingers of 2u/0.13u in two rows of 84 and 83. Every drain bar is stacked from Metal3
  up to a TopMetal1 plate along its full length, and a TopMetal2 plate lies over it. Each
  gate crosses the axis in Metal4 to the other device's drain bar, next to the axis.
- The sources meet in a Metal3 trunk on the axis, which turns into Metal4 and runs down over
  the cascoded tail. XM13 (vcasc) lies above XM14 (iref), each with 300 fingers of 2u/0.5u in
  six rows of 50 with its own ring. Metal4 straps tie the rows, and XM14's sources reach a
  Metal4 vss bus along its bottom edge.
- The coupling capacitors XCC1 and XCC2 (48u x 48u cap_cmim) sit at the top, one on each side.
  Under each lie its 27 varactors as separate two-finger cells of 5u/0.13u, nine columns by
  three rows, each in its own ring. Their gates rise straight to the bottom plate, and their
  drains and sources reach the vctrl line below them through one Metal4 strap per column.
- TopMetal2 rails, 22.5 um wide, run from the pair plates up over the coupling capacitors and
  end at the top edge, where the coil is to be attached.
- The bank fills the band between the pair and the coupling capacitors (y = 10 to 46 um). Its
  capacitors are cap_cmim squares of 3.92 um under the rails, hung from TopMetal2 by TopVia2:
  8 units a side for bit 3 in two rows, then 4 for bit 2, 2 for bit 1 and 1 for bit 0. The
  units of one bit share a Metal5 bottom plate, and plates of different bits keep 0.6 um
  apart. The four switches are stacked on the axis (bit 3 lowest), with the left bottom plate
  of each bit on the lower source/drain bar and the right one on the upper bar, both in
  Metal4. The bias resistors (rppd, 0.5u x 38u) stand beside the rails, four a side, with
  their top end on the bit's plate in Metal5. Their bottom ends meet the band0_n to band3_n
  lines, which run in Metal3 across the whole width just above the pair.
- XRB1 and XRB2 (rppd, 0.5u x 96u) stand at the outer edges, their top ends on the bottom
  plates of XCC1 and XCC2.
- The bias devices (XM3 to XM9, XM15, XM16, XMP1, XMP2) and the start-up switch XM17 form
  one row at y = -52 um, below the tail. Each device is a single generator cell with its own
  ring (XM17 has 16 fingers). Every terminal, ring included, drops in Metal4 to one of 11
  Metal5 tracks under the row, one per net. vcasc, iref and tail come down from the core to
  the row in Metal5, and vss from the tail's bus.
- XCV (45u x 45u, on vcasc) and XCB (20u x 20u, on vb) sit below the tracks. Their top
  plates leave in TopMetal1 past the bottom plate and come down to Metal4.
- The four bank inverters stand left of the bank resistors, one block a bit, each with its
  own Metal5 tracks for band, band_n, vdd and vss under it. Their vss tracks meet the Metal4
  spine at the left edge, and their vdd tracks a Metal4 line beside it that rises from the
  vdd track under the bias row. The band and band_n nets cross to the switches' gates and to
  the resistors in Metal3.

Every device has its own ring from the generator. Every NMOS and resistor ring is tied to vss
in metal, and every PMOS ring to its source net (vdd, or vb for XMP1). The rings of the bias
row and the inverters reach their tracks like any other terminal. The varactor rings are tied
in Metal3 in every gap between columns, down to a vss line at y = 60 um. The switch rings are
chained in Metal1 on the axis up to that line, and so are the bank resistors' rings. The pair's
outer ring sides, XRB1 and XRB2 reach two Metal4 spines at x = -58.5 and 58.5 um, which run
down to the vss track. XM13's ring reaches XM14's tie in Metal3. A KLayout connectivity probe
of the metal and via layers (substrate left out) found the rings of the pair, XM13, the
varactors, the switches and the resistors on the net of the vss bus.

Ports
-----

========  =========  ===============================================
Port      Layer      Where
========  =========  ===============================================
tankp     TopMetal2  top edge, left rail
tankn     TopMetal2  top edge, right rail
vss       Metal4     bus along the bottom of XM14
vctrl     Metal4     left end of the line under the varactors
iref      Metal4     right gate strap of XM14
vdd       Metal5     left end of its track under the bias row
en        Metal5     left end of its track under the bias row
vmid      Metal5     left end of its track under the bias row
band0-3   Metal5     left ends of the inverters' input tracks
========  =========  ===============================================

Status
------

The bounding box is 118.8 um x 221.7 um, 26338 um2 (``vco.area_um2``). DRC and LVS come from
``signoff run build/layout/ambrate_vco.toml --only drc,lvs -j 2 --out build/signoff/h8_vco``
on the GDS of ``make layout`` from commit 5854e43, with the trial configuration's schematic set
to ``build/layout/vco_units.spice``. That netlist is ``build/netlist/vco.spice`` with the bank
capacitors given as units (below).

- DRC: zero errors in the kit's KLayout deck. Density and antenna rules were not run.
- LVS: 52 devices and 12 ports match.

The same GDS also matches ``build/netlist/vco.spice`` itself (52 devices and 12 ports), from
``signoff run build/layout/ambrate_vco_sch.toml --only lvs -j 2 --out build/signoff/h8_vco_sch``,
a copy of the trial configuration that points at the schematic's netlist.

``signoff run build/layout/ambrate_vco.toml --only pex -j 2 --out build/signoff/h8_vco_pex``
gives 2091 fF of wiring capacitance (``vco.wiring_fF``, capacitance only, no wire
resistance). Summed over the capacitors of each net in that netlist, the largest loads are:

=======  ==========
Net      Wiring (fF)
=======  ==========
tail     502
ytail    407
tankp    271
tankn    270
vctrl    263
vcasc    223
iref     206
vgp      110
vgn      109
=======  ==========

The tank nodes carry the pair's drain plates, the rails and the bank's top plates. Their
effect on the bands is given below. ``signoff extract build/layout/ambrate_vco.toml vco``
writes the flat netlist in about 10 s.

Bands on the extracted netlist
------------------------------

The testbench ``benches/vco_drawn.sp`` holds the cell ``vco`` with the coil of
``spice/coil.spice`` (centre tap on vdd) and the divider's input stage as kit devices: the two
coupling capacitors, the clock bias, both latches and their tails, sized as in the cml_div2
schematic. The level shifter and output inverters of that cell load only the slave latch and
are left out. vctrl and vmid come from ideal sources. The oscillator's iref is fed by a
current source and a resistor to vdd, which give the bias cell's iref_vco current and its
slope at the node's own voltage (0.47 V). ``benches/vco_drawn.py`` reads that line from the
bias cell's schematic at the same corner, in a DC sweep of the same deck, and the divider's
tail mirror takes the bias cell's iref_div directly. Every band runs at vctrl = 0.3 V and
vdd - 0.3 V for 2.5 ns with a 4 ps largest step, and the frequency is read on the settled
cycles after 1 ns, as in the oscillator bench. ``vco_drawn.cover_high_ghz`` is the highest
frequency of all bands at both ends, always band 0 at the top of vctrl.

The bias line at each corner:

========  ================  ===================  ========
Corner    iref_vco (uA)     Output resistance    vmid (V)
========  ================  ===================  ========
typical   20.04             1.49 MOhm            0.600
slow      16.96             1.83 MOhm            0.570
fast      23.61             1.24 MOhm            0.630
========  ================  ===================  ========

The row drawn_band_cover_high (at least 5.05 GHz) and band 15 at the bottom of vctrl:

========  ===============  ===============  =================  ==================
Corner    Schematic (GHz)  Extracted (GHz)  Drop               Band 15 at 0.3 V
========  ===============  ===============  =================  ==================
typical   5.347            4.739            608 MHz, 11.4 %    4.799 / 4.410 GHz
slow      5.526            4.834            691 MHz, 12.5 %    4.905 / 4.468 GHz
fast      5.168            4.635            533 MHz, 10.3 %    4.688 / 4.344 GHz
========  ===============  ===============  =================  ==================

The band 15 column gives the schematic and then the extracted figure. The schematic figures
come from ``signoff sim build/layout/ambrate_vco_bench.toml vco_drawn --corner
typical,slow,fast --schematic -j 3 --out build/signoff/h10_vco_sch``. That configuration is
``build/layout/ambrate_vco_sch.toml`` with the bench added. The extracted figures come from
``signoff run build/layout/ambrate_vco_bench.toml -j 3 --out build/signoff/h10_vco`` on
``build/layout/vco.gds`` with the tree at commit 892eb2b, where drc, lvs and pex passed. Its spec check stopped at run_deck's 1800 s
time-out, because the 32 points of a corner then ran in one ngspice run at about 70 s each.
The bands that had finished (0 to 11 at typical and fast, 0 to 12 at slow) were read from the
run's waveform files with ``tuning.oscillator_frequency``, and the rest came from the same
deck with the same settings, run by hand in ``build/signoff/h10_vco_rest``. The bench now
splits the bands four to a run. It has not been run through signoff on the extracted
netlist since.

The row misses at every corner, by 416 MHz at fast (4.635 against 5.05 GHz). The wiring also
narrows the tuning. At typical one code step near band 0 falls from 25 MHz to 14 MHz and the
vctrl span of band 0 from 200 MHz to 125 MHz. Two extracted loads explain most of this:

- tankp and tankn each carry 128 fF to tail, 82 fF to vss and 45 fF to each other. By a hand
  estimate that adds about 160 fF to the differential tank capacitance, against the 200 fF
  that the drop at typical implies.
- The two bottom plates of bit 3 couple by 28 fF across their switch, and vgp and vgn each
  carry 64 fF to vss and 41 fF to vctrl. Both shrink the share of the bank and the varactors
  in the tank.

Band 0 has every bank bit off, so no change of codes can raise it. To bring band 0's top at
fast to 5.05 GHz, the differential tank capacitance there (982 fF) must fall by 155 fF, which
is about the whole extracted wiring of the tank nodes. A coil of 1.01 nH instead of 1.2 nH
gives the same shift. With 155 fF less, band 0's top would sit at 5.185 GHz at typical and
5.310 GHz at slow, and the bottom of band 15 at 4.836 GHz at slow, still under the 4.90 GHz
of band_cover_low. These come from a 1/sqrt(LC) estimate on the extracted figures, not from a
run, so the bank's range must be checked again on the extracted netlist once the tank is
re-centred. The extracted bands keep at least 99 MHz of overlap at every corner.

Bank capacitors in the schematic
--------------------------------

The bank is drawn as unit squares, so that the binary ratio holds for both the area and the
edge of the capacitors. The schematic still gives each bit as one rectangle. The match above
holds because the LVS setup merges parallel MIMs and compares their total area, which is the
same. The schematic must change to the drawn units, so that the simulation sees the drawn
perimeter:

========  ==========================================  ==========================================
Devices   Now in cells/vco.sch                        Drawn, to be entered
========  ==========================================  ==========================================
XC0, XC1  w=3.92e-6 l=3.92e-6 m=1                     unchanged
XC2, XC3  w=3.92e-6 l=7.84e-6 m=1                     w=3.92e-6 l=3.92e-6 m=2
XC4, XC5  w=7.84e-6 l=7.84e-6 m=1                     w=3.92e-6 l=3.92e-6 m=4
XC6, XC7  w=7.84e-6 l=15.68e-6 m=1                    w=3.92e-6 l=3.92e-6 m=8
========  ==========================================  ==========================================

The kit's MIM model (cmim_core) has 1.5 fF/um2 of area and 0.04 fF/um of perimeter at the
typical corner, so the units add capacitance through their larger edge. Per side:

=====  =================  =============  =======
Bit    Rectangle (fF)     Units (fF)     Change
=====  =================  =============  =======
0      23.68              23.68          0
1      47.04              47.35          +0.67 %
2      93.45              94.71          +1.34 %
3      186.28             189.41         +1.68 %
=====  =================  =============  =======

With every bit on, the bank grows by 4.70 fF a side, and the steps become exactly 1:2:4:8
instead of 1:1.987:3.947:7.868. The switches and the coupling of the bank to the tank are not
changed. The band search and the drift run have to be repeated once the schematic carries the
units.

Not done
--------

- The schematic change above, which needs a CI run.
- The tank re-centring above, and Kvco and start-up on the extracted netlist. The bias row
  lies about 50 um below the tail, which adds to the load of vcasc, iref and tail. Wire
  resistance has not been extracted.
- The layout is loosely packed. XCV and XCB take 50 um below the bias tracks, and the bias
  row sits 10 um below the tail.
- Density and antenna checks, the coil and its attachment at the top edge, and a layout key
  for the cell in the project's sign-off configuration.
