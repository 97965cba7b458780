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
