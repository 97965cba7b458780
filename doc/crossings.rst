Crossing runs
=============

The three sign-off corners pair slow transistors with 125 C, 1.14 V and worst-case
passives, and fast transistors with -40 C, 1.26 V and best-case passives. The
specification's ranges also allow the crossings below, which CI does not run. ``make
crossings`` runs each block's own testbench once at each of them through
``signoff/crossings/ambrate_crossings.toml``, which lies outside ``signoff/*.toml`` so
that CI does not pick it up. The testbenches of the detector and the pump and the
oscillator's start-up deck take ``corner.spice``, so ``benches/crossings.py`` runs those
three as one bench (``plain``). The loop filter has no testbench of its own, and its
resistor and capacitor corners act through every other block.

.. list-table:: Corners
   :header-rows: 1

   * - Name
     - Transistors
     - Supply
     - Temperature
     - Passives (res, cap, hbt)
   * - ``typical``
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - ``slow_cold``
     - ss
     - 1.14 V
     - -40 C
     - wcs
   * - ``fast_hot_low``
     - ff
     - 1.14 V
     - 125 C
     - bcs
   * - ``slow_fast_passives``
     - ss
     - 1.14 V
     - 125 C
     - bcs
   * - ``fast_slow_passives``
     - ff
     - 1.26 V
     - -40 C
     - wcs

Record
------

We ran every testbench at each corner on 2026-12-20, on the schematic netlists with
estimated wire loads, with the cells of commit a326a84. The run took about 50 minutes of
one core. No figure comes from an extracted layout or from the model.

.. list-table:: Figures
   :header-rows: 1

   * - Block
     - Figure
     - typical
     - slow_cold
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
   * - tspc_div2
     - delay to rising output (ps)
     - 145.5
     - 189.7
     - 135.2
     - 198.4
     - 109.8
   * - tspc_div2
     - delay to falling output (ps)
     - 137.7
     - 180.8
     - 130.4
     - 188.0
     - 104.2
   * - tspc_div2
     - output duty (%)
     - 48.9
     - 48.8
     - 49.3
     - 48.6
     - 49.2
   * - bias
     - pump reference (uA)
     - 20.0
     - 17.4
     - 20.7
     - 20.7
     - 19.4
   * - bias
     - settling after a 10 ns supply ramp (ns)
     - 224
     - 266
     - 267
     - 400
     - 114
   * - pfd
     - reset pulse (ps)
     - 199.9
     - 234.8
     - 179.4
     - 214.3
     - 188.1
   * - pfd
     - static offset (ps)
     - 0.0
     - -17.7
     - -14.6
     - -12.2
     - -1.0
   * - cp
     - least up current, vctrl 0.3 V to vdd - 0.3 V (uA)
     - 84.1
     - 72.5
     - 92.7
     - 87.0
     - 81.4
   * - cp
     - least down current, same window (uA)
     - 83.1
     - 71.8
     - 91.9
     - 86.2
     - 80.3
   * - cp
     - largest up and down mismatch (%)
     - 1.9
     - 1.4
     - 2.4
     - 3.0
     - 1.9
   * - vco
     - start-up gain
     - 3.98
     - 4.34
     - 3.48
     - 3.77
     - 4.10
   * - vco
     - resonance at the start-up deck's bias (MHz)
     - 4829
     - 4781
     - 4886
     - 4993
     - 4670
   * - cml_div2
     - division ratio at 4976.64 MHz
     - 2.001
     - 2.001
     - 2.001
     - 2.000
     - 2.001
   * - cml_div2
     - supply current (uA)
     - 1427
     - 1321
     - 1465
     - 1350
     - 1487
   * - tapbuf
     - settled duty at 1244.16 MHz, 40 % input (%)
     - 50.1
     - none
     - 50.2
     - 50.3
     - 50.1
   * - tapbuf
     - settling from enable to within 1 % (ns)
     - 27.8
     - none
     - 47.0
     - 35.2
     - 29.2
   * - ratemux
     - shortest high time over six rate switches (ps)
     - 392.5
     - 387.4
     - 393.4
     - 383.3
     - 396.2
   * - ratemux
     - shortest low time (ps)
     - 408.3
     - 408.2
     - 408.5
     - 412.0
     - 407.1
   * - outbuf
     - pad duty at 1244.16 MHz (%)
     - 51.7
     - 52.8
     - 50.8
     - 52.4
     - 50.8
   * - outbuf
     - pad rise time (ps)
     - 82.1
     - 101.2
     - 76.5
     - 113.5
     - 59.8

Findings
--------

- The tap buffer loses pulses at ``slow_cold``. Its output made 57 rising edges in
  196 ns instead of about 240, and the testbench's count of edges ran out, so that run
  gives no figure. ``doc/failures/tapbuf-cold-pulse-loss.md`` has the traces. This case
  must become a row of the buffer bench once mended.
- At ``slow_fast_passives`` the tap buffer's testbench also stopped on its count of
  edges, at the 234th, because the output started later than at typical. The duty and
  settling figures of that run were printed before the count ran out and stand in the
  table, but signoff voids the run.
- The detector's static offset reaches -17.7 ps at ``slow_cold``, close to the 20 ps
  that ``loop.locked`` allows for the loop's static offset.
- The bias cell takes 400 ns to settle after a 10 ns supply ramp at
  ``slow_fast_passives``, against 224 ns at typical.
- Every other figure stays within its block's rows and targets at every crossing. The
  TSPC delays stay at or under 198 ps against 345 ps, the CML divider divides by 2 from
  4.3 to 5.8 GHz, and the oscillator's start-up gain stays at or above 3.48.
- An earlier pass found no operating point for the pump testbench's upward dc sweep at
  ``slow_cold`` (at vctrl = 0.82 V, with ngspice naming the bias cell's ``fb`` node). The
  testbench now sweeps downward, which converges, and the figures above come from it.

Extracted oscillator
--------------------

The record above reads the oscillator's schematic with its estimated tank load. Since then
the oscillator has been drawn, and ``signoff/crossings/ambrate_crossings.toml`` names
the same layout and merged extraction for the vco as ``signoff/ambrate.toml``, so every
crossing bench that lists the cell simulates the extraction with its own wiring (the layout
notes). The configuration also holds the drawn oscillator's bench of
``signoff/ambrate_vco.toml`` (``vco_drawn``), unchanged, so that the drawn bands, the window,
Kvco at the lock points and the start-up gain are read at each crossing.

We ran the two benches that contain the oscillator at each of the five corners, on the
tree of commit 0ed4660 after ``make netlist layout extract``:

.. code-block:: sh

   signoff sim signoff/crossings/ambrate_crossings.toml plain --corner C --samples 0 --out build/signoff/h11_plain_C
   signoff sim signoff/crossings/ambrate_crossings.toml vco_drawn --corner C --samples 0 --out build/signoff/h11_vco_drawn_C

These runs were started one by one, before ``make crossings`` built the layout and ran
``vco_drawn`` (commit 5ea29e3). The other block testbenches (tspc, bias, cml_div2, tapbuf, ratemux, outbuf)
contain no oscillator and were not run again, so their figures above still stand. Every
figure in the table below comes from the merged extraction of the oscillator, with the
bias cell and the divider's input stage from their schematics and the coil from its model.
None comes from the edge model.

The limits are the rows of ``signoff/ambrate_vco.limits.toml`` and the project rows of
``signoff/ambrate_vco.toml``. signoff judges no row in a crossing run, so each figure was
compared with its limit in the table below. Kvco is read in the band nearest 4976.64 MHz at vmid - 0.22
V, vmid and vmid + 0.22 V, and the start-up gain at code 15 and vctrl 0.3 V.

.. list-table:: Drawn oscillator at the crossings (merged extraction, commit 0ed4660)
   :header-rows: 1

   * - Figure
     - Limit
     - typical
     - slow_cold
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
   * - drawn_band_cover_low (GHz)
     - at most 4.90
     - 4.793
     - 4.847
     - 4.759
     - 4.884
     - 4.702
   * - drawn_band_cover_high (GHz)
     - at least 5.05
     - 5.193
     - 5.292
     - 5.118
     - 5.256
     - 5.129
   * - drawn_band_overlap (MHz)
     - at least 1
     - 93.4
     - 89.8
     - 96.6
     - 95.4
     - 91.2
   * - drawn_band_window (MHz)
     - at least 0
     - 18.71
     - 18.16
     - 13.48
     - 12.14
     - 25.94
   * - window ends (GHz)
     -
     - 4.774, 5.229
     - 4.828, 5.323
     - 4.746, 5.146
     - 4.872, 5.278
     - 4.676, 5.179
   * - nearest band
     -
     - 8
     - 11
     - 5
     - 13
     - 4
   * - Kvco at vmid - 0.22 V, vmid, vmid + 0.22 V (MHz/V)
     -
     - 259.4, 258.3, 307.5
     - 274.5, 289.8, 299.3
     - 258.2, 274.0, 302.4
     - 248.1, 245.9, 273.2
     - 276.1, 305.5, 332.0
   * - drawn_kvco_lock (MHz/V)
     - at least 215
     - 258.3
     - 274.5
     - 258.2
     - 245.9
     - 276.1
   * - drawn_startup_gain
     - at least 3
     - 3.93
     - 4.28
     - 3.45
     - 3.69
     - 4.09
   * - tail current at start-up (mA)
     -
     - 6.04
     - 5.22
     - 6.39
     - 6.24
     - 5.82
   * - resonance at start-up (MHz)
     -
     - 4823
     - 4770
     - 4889
     - 4952
     - 4700
   * - ``vco_drawn`` CPU (s)
     -
     - 108.0
     - 107.1
     - 91.0
     - 104.6
     - 110.3

Every row is met at every crossing. The oscillator's start-up deck in ``plain`` (the
oscillator with the bias cell itself and the divider's input stage) gives the same start-up
gain, tail current and resonance as the drawn bench's start-up deck within 0.001, 0.002 mA
and 0.1 MHz at each crossing. On the schematic with its estimated tank load (the first table) the same
deck gave 3.98, 4.34, 3.48, 3.77 and 4.10, resonating at 4829, 4781, 4886, 4993 and 4670
MHz. The detector's and pump's figures of ``plain`` repeat the first table to its last digit.
The start-up deck took under 1 s of CPU at each corner, and the whole of ``plain`` 22 to 27 s.

Findings on the extraction
^^^^^^^^^^^^^^^^^^^^^^^^^^

- The crossings set three of the drawn rows more tightly than the sign-off corners. At
  ``slow_fast_passives`` (slow transistors at 125 C with best-case passives)
  drawn_band_cover_low reads 4.884 GHz, 16 MHz inside its limit against 36 MHz at the slow
  corner (4.864 GHz on commit b3c649c in the layout notes), and the window margin is 12.1 MHz
  against 15.6 MHz at fast. The same crossing gives the lowest Kvco, 245.9 MHz/V at vmid,
  which still stands 31 MHz/V above the row. This crossing differs from the slow corner only
  in its best-case passives, so the 20 MHz rise of the lowest band comes from the MIM
  capacitors and the rppd resistors.
- drawn_band_cover_high is least at the fast sign-off corner (5.074 GHz in the layout
  notes), and no crossing comes closer than 5.118 GHz (``fast_hot_low``). The start-up gain
  is least at the slow sign-off corner (3.22), and no crossing comes closer than 3.45
  (``fast_hot_low``, where the pair's gm is 36.3 mS against 38.9 mS at typical and the
  tank's loss 5.26 mS against 4.94 mS).
- The drawn bench fits the bias cell's output as a line at 0.47 V on the oscillator's iref
  node. At the crossings that node sits at 0.39 V (``fast_hot_low``) to 0.53 V
  (``slow_cold``), against 0.45 to 0.47 V at the sign-off corners, where temperature and
  process partly cancel. This stays inside the bench's 0.1 V check, and the tail current
  agrees with ``plain``, which uses the bias cell itself, within 0.002 mA, so the line still
  holds there.
- At typical kvco_mid reads 258.3 MHz/V against 279.1 MHz/V on commit b3c649c.
  Extractions of one drawing have differed by as much at vmid (the failure note on the
  tail cascode gate), and the least margin on drawn_kvco_lock, 31 MHz/V, stays above that
  spread.

Detector and pump after the input buffers and the window comparator
-------------------------------------------------------------------

The detector gained its matched input buffers (commit a86737a) and the pump its off-state
switch and window comparator (commits aab52ab and 0d65459), so ``plain`` was run again at
the five corners, and the pump's two new decks joined the crossings as the benches
``pump_hold`` and ``pump_window``. Every figure here is from the schematics of the detector,
pump and bias cell, and the oscillator's start-up deck reads the merged extraction.

.. code-block:: sh

   signoff sim signoff/crossings/ambrate_crossings.toml plain -j 2 --out build/signoff/cross_plain
   signoff sim signoff/crossings/ambrate_crossings.toml plain --corner slow_cold --samples 0 --out build/signoff/cross_plain_sc
   signoff sim signoff/crossings/ambrate_crossings.toml pump_hold -j 1 --out build/signoff/cross_pump_hold
   signoff sim signoff/crossings/ambrate_crossings.toml pump_window -j 2 --out build/signoff/h22_cross_pump_window

``plain`` ran on commit 2f93154, and at ``slow_cold`` again on commit 7f39328, whose pump
testbench sweeps vctrl in 1 mV steps. With 5 mV steps its dc sweep lost the operating point
near 0.8 V there, where the window comparator's upper half swings. ``pump_hold`` ran on
commit 0b39ce7 (the same pump, with the first window comparator) and ``pump_window`` on
commit 0d65459. The comparator's first form missed its 10 mV at every crossing but typical
(``doc/failures/cp-window-crossings.md``).

.. list-table:: Detector and pump at the crossings
   :header-rows: 1

   * - Block
     - Figure
     - typical
     - slow_cold
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
   * - pfd
     - reset pulse (ps)
     - 199.6
     - 234.6
     - 178.9
     - 214.1
     - 187.8
   * - pfd
     - static offset (ps)
     - 0.9
     - -16.0
     - -14.2
     - -11.3
     - -0.5
   * - pfd
     - input skew, fb with a 60 ps edge (ps)
     - 7.6
     - 17.0
     - 1.2
     - 10.3
     - 4.2
   * - pfd
     - input skew, fb with a 30 ps edge (ps)
     - 4.6
     - 8.6
     - 2.0
     - 5.9
     - 3.0
   * - cp
     - least up current, window (uA)
     - 84.0
     - 72.2
     - 92.3
     - 86.1
     - 81.4
   * - cp
     - least down current, window (uA)
     - 83.0
     - 71.7
     - 91.7
     - 85.9
     - 80.2
   * - cp
     - largest up and down mismatch (%)
     - 2.0
     - 1.5
     - 2.8
     - 3.4
     - 2.0
   * - cp
     - vctrl held with cp_en low, largest excursion over 2 us (mV, at most 10)
     - 1.19
     - 0.75
     - 3.72
     - 1.25
     - 1.19
   * - cp
     - vwin's lower threshold, worst error (mV, at most 10)
     - 2.3
     - 7.6
     - 7.7
     - 6.9
     - 2.0
   * - cp
     - vwin's upper threshold, worst error (mV, at most 10)
     - 2.3
     - 7.2
     - 7.3
     - 6.4
     - 2.1
   * - vco
     - start-up gain
     - 3.93
     - 4.28
     - 3.45
     - 3.69
     - 4.09

Findings:

- Every row of the pump's two new decks holds at every crossing. The least margin is the
  window comparator's, 2.3 mV at ``fast_hot_low``. No mismatch samples were drawn at the
  crossings.
- The buffers leave 17 ps of input skew at ``slow_cold`` with the slowest fb edge, against
  10.3 ps at the slow corner. The detector's static offset there is -16.0 ps (it was
  -17.7 ps before the buffers). The spur bench's pump_offset, which reads the offset that
  the loop settles to, was not run at the crossings.
- The largest hold-switch current, 24.8 nA, is at ``fast_hot_low``, and it moves vctrl by
  3.7 mV.
