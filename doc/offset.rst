Pump offset
===========

The loop settles where the detector and pump put no net charge on the filter in a reference
cycle. The delay of fb behind the reference at the detector's pins at that point is the static
offset. The lock rule allows 20 ps of it, and lock may land anywhere within vmid +- 0.22 V
after the band search, so the pump_offset row of the spur bench reads it at vmid and at
vmid +- 0.22 V and takes the largest magnitude.

The offset deck
---------------

``benches/spur_offset.sp`` drives the detector as the settling run of the loop bench does:

- the reference from a 40 ps pulse through 200 Ohm
- fb from a tanh-shaped source through 600 Ohm, the output resistance of the last TSPC stage,
  with its wire load, and with the slope that gives the chain's own 20 to 80 % rise
- a counting stage (``tspc_div2`` with its wire load) on each clock, as in the analog top
- the pump at trim 3 with its own bias cell, and vctrl held by a voltage source at the point

The chain's rise comes from one chain run of the oscillator deck at vmid in the searched band
(``tuning.rise_time`` on ``tuning.measure_points(..., chain=True)``), as in the loop bench. It
was 42.1 ps at typical, 58.4 ps at slow and 30.2 ps at fast.

fb is held 30 ps ahead of the reference at its source for 12 reference cycles, and then slides
later by 5 ps a cycle for four more cycles. For each of the four cycles we take the delay at
the pins (mid-rail crossings) and the net charge into vctrl over the cycle, from half a period
before the reference edge to half a period after it. A straight line through the four points
gives the offset where it crosses zero charge, and its slope is the pump's gain, which must be
positive. A point more than 1 ps off the line fails the reading. The fb source delay at zero
charge is passed to the ripple deck (``benches/spur_lock.sp``), which takes the same fb edge.
``ambrate.offset.settled_offset`` runs the same deck for the loop bench at its own lock point.

Why 12 cycles
-------------

The pump's inner nodes start from the operating point with the switches idle and move to
their switching state over about ten cycles. One run of the deck for 30 cycles with fb held 30 ps
ahead at its source (no slide) at typical and vmid, with the cells of commit aab52ab, shows the
offset that each cycle would give (its delay at the pins less its charge over 76.9 uA, the
bench's gain there):

.. list-table::
   :header-rows: 1

   * - Reference edges
     - Offset, mean of the pair
   * - 2 and 3
     - -6.24 ps
   * - 4 and 5
     - -8.78 ps
   * - 6 and 7
     - -10.39 ps
   * - 8 and 9
     - -11.04 ps
   * - 10 and 11
     - -11.29 ps
   * - 12 and 13
     - -11.39 ps
   * - 14 and 15
     - -11.43 ps
   * - 16 to 30
     - -11.42 to -11.44 ps

The two cycles of a pair differ by about 0.26 ps, because each counting stage loads its clock
differently on alternate edges, so the deck reads an even number of cycles. The first spur
bench read cycles 3 to 6, which lie 1.3 to 5.2 ps short of the settled value.

Step size
---------

The deck runs with reltol at 2e-4, a fifth of ngspice's default, and a 10 ps maximum step. We
compared maximum steps in one-off runs of the deck (reltol 2e-4) at vmid + 0.22 V, the worst
point at every corner, with the cells of commit a86737a:

.. list-table::
   :header-rows: 1

   * - Corner
     - 20 ps
     - 10 ps
     - 5 ps
   * - typical
     - -12.81 ps
     - -13.07 ps
     - -12.77 ps
   * - slow
     - +10.21 ps
     - not run
     - +10.09 ps
   * - fast
     - -15.44 ps
     - -16.42 ps
     - -16.76 ps

The 20 ps step was 1.3 ps short at fast, where fb rises in 30 ps. At 10 ps the deck reads
within 0.35 ps of the 5 ps runs for about half their CPU. At ngspice's default reltol the 5 ps
run at fast read -16.80 ps.

The slide was checked against two runs with fb held at -30 and -5 ps at its source for 16
cycles, each read over its last four. At typical and vmid + 0.22 V (20 ps step, cells of commit
a86737a) the line through the two gave -12.80 ps, and the slide -12.81 ps.

Results
-------

``signoff sim signoff/ambrate.toml spur --corner C --samples 0`` on commit f0e9bc1, with the
detector's matched input buffers (commit a86737a) and the pump with its window comparator
(commit aab52ab). The detector, pump, bias cell and counting stages are schematics with
estimated wire loads, and the fb edge and Kvco come from the extracted oscillator.

.. list-table::
   :header-rows: 1

   * - Corner
     - fb rise
     - vmid - 0.22 V
     - vmid
     - vmid + 0.22 V
     - pump_offset
     - ref_spur
   * - typical
     - 42.1 ps
     - -11.46 ps
     - -11.25 ps
     - -13.83 ps
     - 13.8 ps
     - -68.3 dBc
   * - slow
     - 58.4 ps
     - -6.64 ps
     - +0.71 ps
     - +9.17 ps
     - 9.2 ps
     - -64.4 dBc
   * - fast
     - 30.2 ps
     - -11.73 ps
     - -13.11 ps
     - -17.18 ps
     - 17.2 ps
     - -68.4 dBc

Each offset carries the step error above, up to 0.35 ps. Before the detector's buffers the same
deck read 21.9 ps at typical and 23.9 ps at fast (doc/failures/pump-offset-fb-load.md).

The bench took 253, 273 and 259 s of one core at typical, slow and fast, on a machine shared
with other runs. The offset deck took 155 to 179 s of that, 52 to 60 s a point, and the chain
run for the fb edge 15 to 17 s.
