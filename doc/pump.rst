Detector inputs, pump off state and window comparator
=====================================================

The detector (``cells/pfd.sch``) buffers each clock input, so that ref and fb reach its
flip-flops with edges of their own. The pump (``cells/cp.sch``) keeps every pulse away from
vctrl while cp_en is low, and compares vctrl with the edges of its window for the logic. The
detector's buffers landed in commit a86737a and the pump's changes in commit aab52ab, and the
window comparator's present reference in commit 0d65459. Every figure below comes from the
schematic netlists and names its run.

Detector input buffers
----------------------

ref, fb and ext_clk each pass through their own two-inverter buffer ahead of the bypass select,
so the flip-flops see an edge that the buffer makes, whatever drives the pin. The first inverter
has 7 um of gate (1u PMOS, 6u NMOS), about the clock input of the ``tspc_div2`` counting stage
that sits on the same pin, and the second is 1u/0.5u. The first stage is NMOS-heavy on purpose.
Only rising edges clock the flip-flops, and a slow rising edge reaches a low threshold early,
which cancels most of the extra lag that the slow edge gives the inverter itself. ext_clk is
buffered the same way, so that bypass measures the detector through the same path as fb.

``benches/pfd_tb.sp`` drives two extra detectors as the loop does: ref through 200 Ohm with a
40 ps ramp and fb through 600 Ohm with a tanh edge of 60 ps (detector d) or 30 ps (detector e)
from 20 to 80 %, each pin loaded by its counting stage. The skew is the delay from fb's pin to
its flip-flop clock less the same delay for ref, each from the pin's mid-rail crossing.

.. list-table:: Input skew, fb path less ref path (ps)
   :header-rows: 1

   * - corner
     - 60 ps edge, before
     - 60 ps edge, after
     - 30 ps edge, before
     - 30 ps edge, after
   * - typical
     - 20.5
     - 7.6
     - 8.4
     - 4.6
   * - slow
     - 20.5
     - 10.3
     - 8.2
     - 5.9
   * - fast
     - 19.1
     - 4.2
     - 7.9
     - 3.0

The "before" columns are the detector of commit 9a6cb4c in the same testbench with a 10 ps
maximum step, and the "after" columns commit a86737a with the testbench's present 2 ps step.
At 10 ps the buffered detector read 8.7, 10.9 and 5.5 ps with the 60 ps edge, so the step
accounts for about 1 ps. The pins' own edges were 28 ps (ref) and 74 and 47 ps (fb), 20 to 80 %.
All runs were one-off runs of the deck with the corner's models, as ``benches/crossings.py``
runs it.

The buffers add about 45 ps to the delay from ref's pin to its flip-flop (162.9 ps at typical,
226 ps at slow, 121.7 ps at fast). The reset pulse is unchanged: 199.6 ps at typical,
236.6 ps at slow and 167.4 ps at fast.

Pump off state
--------------

The vctrl-side cascodes of every unit drive a node of their own, pump_out, which reaches vctrl
through a transmission gate (8u NMOS, 16u PMOS) held closed while cp_en is high. With cp_en low
it opens. The steering switches still follow the detector, but a pulse on the vctrl side now
finds no path, and each unit's current flows through its dump-side switch to the dump node,
which the replica buffer keeps at vctrl. The mirrors and the buffer stay biased, so the pump
restarts with its dump node already in place. The cp_en pull-downs of the mirror gates are gone.

The switch is static, so it adds nothing to the pulse path, and the steering switches and the
cascode gates are as before. A pulse drops under 15 mV across it at mid-rail, and less towards
the window's ends where the cascodes need the headroom. Two other forms were tried first and
moved the detector's offset by 10 to 18 ps (``doc/failures/cp-enable-gate-offset.md``).

``benches/pump_hold.sp`` holds the band search's state: hold high, cp_en low, trim 3, the bias
cell, detector, pump and filter as in the loop, with ref at 155.52 MHz through 200 Ohm and fb at
150 MHz through 600 Ohm (a 50 ps tanh edge), each loaded by its counting stage. It runs for
2 us, about 20 time constants of the hold switch on the filter, and prints the largest
excursion of vctrl from vmid's starting value and the mean current through the hold switch.

.. list-table:: pump_hold, ``signoff sim signoff/ambrate.toml pump_hold --corner slow,fast --samples 0 --out build/signoff/h14_hold`` on commit aab52ab
   :header-rows: 1

   * - corner
     - excursion (mV)
     - hold switch current (nA)
   * - slow
     - 0.99
     - -2.1
   * - fast
     - 1.53
     - 0.06

``make pump-hold-search`` runs the same deck through a whole band search (24 us, about
an hour of one core a corner). On commit 7097500 (``signoff sim signoff/ambrate.toml
pump_hold --corner slow|fast --samples 0 --at stop=24u``, folders
``build/signoff/hold_search_slow`` and ``_fast``) vctrl stayed within 1.02 mV of vmid
at slow and 1.55 mV at fast, with -2.4 nA and -0.01 nA through the hold switch. At the five
crossings of ``doc/crossings.rst`` (2 us, ``signoff sim
signoff/crossings/ambrate_crossings.toml pump_hold`` on commit 0b39ce7, the same pump) it read 1.19 mV at
typical, 0.75 mV at slow and cold, 3.72 mV at fast, hot and low supply (-24.8 nA, the
largest leakage), 1.25 mV at slow with fast passives and 1.19 mV at fast with slow
passives.

The pump of commit a86737a in the same deck, run for 1 us at slow in a one-off run, moved vctrl
by 20.3 mV and drew 156 nA through the hold switch. Through the bias divider's 67 kOhm that
current alone would move vmid by about 10 mV more over the next few us. The row is
``pump_hold`` (at most 10 mV, at slow and fast).

The pump's currents are as before. The spur bench (``signoff sim signoff/ambrate.toml spur
--corner CORNER --samples 0``) read the following on the cells of commit 9a6cb4c at typical
(``build/signoff/h14_spur_before``) and on commit aab52ab at each corner (``build/signoff/h14_spur``,
``h14_spur_slow``, ``h14_spur_fast``). The runs used the offset deck of the working tree at the
time, which drives fb with the chain's own edge.

.. list-table:: Spur bench, pump and offset figures
   :header-rows: 1

   * - run
     - up (uA)
     - down (uA)
     - mismatch (%)
     - offset at vmid - 0.22 V, vmid, vmid + 0.22 V (ps)
   * - typical, before
     - 84.12 to 84.69
     - 83.10 to 84.93
     - 1.89
     - -19.8, -19.1, -21.9
   * - typical
     - 83.97 to 84.69
     - 83.02 to 84.89
     - 1.99
     - -11.5, -11.2, -13.8
   * - slow
     - 71.25 to 72.68
     - 70.63 to 72.82
     - 2.85
     - -6.6, +0.7, +9.2
   * - fast
     - 99.16 to 99.84
     - 97.79 to 99.90
     - 2.07
     - -11.7, -13.1, -17.2

Nearly all of the change in offset comes from the input buffers. With the buffered detector
and the pump of commit 9a6cb4c, the same deck read -10.7, -10.2 and -12.8 ps at typical,
-6.0, +1.8 and +10.2 ps at slow and -10.6, -11.7 and -15.4 ps at fast (one-off spur bench
runs on the working tree between the two commits), so the output switch moves the offset by
1 to 2 ps. Before the buffers, fast read -18.4, -19.3 and -23.9 ps.

When cp_en rises, pump_out joins vctrl with whatever charge it took while floating. Its
capacitance is that of the vctrl-side cascodes' drains and the switch, estimated at 0.2 pF, so
the step on the filter's 42 pF is at most about 3 mV. This case was not simulated.

Window comparator
-----------------

vwin, the pump cell's last pin, is high while vctrl lies between 0.28 V and vdd - 0.28 V. The
logic synchronises it into clk_log, so the comparator runs continuously and slowly, on about
5.9 uA. The first comparator took 5.2 uA (the cell's supply went from 180.2 to 185.4 uA in a
one-off operating point), and the window bench's idle supply at typical rose from 303.40 uA with
that comparator (``build/signoff/cross_pump_window``) to 304.05 uA with this one.

Neither a ratio of vdd nor a MOS reference holds the thresholds alone. A ladder across vdd moves
them by 14 mV over the supply range. The bias cell's iref is itself a supply ratio over an rppd
resistor, and an NMOS diode fed from it moves by 25 mV or more over the crossings of process and
temperature (``doc/failures/cp-window-crossings.md``). Each tap therefore mixes the two, in the
proportion where their shifts cancel:

- an NMOS diode (1u/12u) fed with 1 uA from pbias, about 12 uA per square and 0.51 V at
  typical, lies above its zero temperature coefficient, so it rises with heat, with the slow
  process and with its bias current
- a follower (PMOS pair of 16u/2u, PMOS pass device) copies it onto string_low
- one rppd string of 33 kOhm units runs from vdd through 11 units to thr_high, the pass device,
  41 units to thr_low and 11 units to vss, and an arm of 46 units ties thr_low to vdd and
  thr_high to vss, so both taps sit the same distance from their rails
- each threshold is then about 0.16 vdd plus 0.18 of the follower's output from its rail, and
  the follower's own offset (about +7 mV at typical) reaches it at that fraction
- two two-stage comparators (a PMOS pair for the lower threshold and an NMOS pair for the
  upper one), whose second stages copy their first stages' current density, so that neither
  has a systematic offset, with 16u/2u pairs and 1u/8u (NMOS) and 8u/4u (PMOS) load mirrors
- a NOR of the two outputs drives vwin

The lower comparator's NMOS load mirror is long and narrow so that it keeps about 0.24 V on its
drains at fast_hot_low, where a 4u/4u mirror fell to 0.10 V and left the saturated second stage
at another current density. The unit counts come from a minimax fit of the DC thresholds over
the seven corners below, so the reference is only as flat as those corners. A process corner
that skews NMOS against PMOS was not run. vwin has no defined level while the bias cell is off.

``benches/pump_window.sp`` sweeps vctrl from 0.25 V up through both thresholds to
vdd - 0.265 V and back, at 0.5 mV/us within 15 mV of each threshold, with an inverter and 5 fF
(a synchroniser flip-flop's input and its wire) on vwin. It prints the four switching points and
their errors. The comparator has no hysteresis of its own. The difference between the rising
and falling sweeps (0.6 to 2.0 mV) is its delay at that rate, and each row takes the larger of
the two errors, so the delay is counted inside the 10 mV.

The figures below come from the schematic netlists of commit 0d65459. Typical, slow and fast
are from ``signoff sim signoff/ambrate.toml pump_window --corner typical,slow,fast --samples 0
--out build/signoff/h22_window``, and the crossings from ``signoff sim
signoff/crossings/ambrate_crossings.toml pump_window -j 2 --out
build/signoff/h22_cross_pump_window``, whose typical run gives the same figures.

.. list-table:: pump_window errors (mV)
   :header-rows: 1

   * - corner
     - lower, rising
     - lower, falling
     - upper, rising
     - upper, falling
   * - typical (tt, 1.2 V, 27 C)
     - +2.3
     - +0.5
     - -1.1
     - -2.3
   * - slow (ss, 1.14 V, 125 C, wcs)
     - -0.7
     - -2.7
     - +1.9
     - +1.3
   * - fast (ff, 1.26 V, -40 C, bcs)
     - +6.3
     - +4.9
     - -5.0
     - -6.3
   * - slow_cold (ss, 1.14 V, -40 C, wcs)
     - -5.8
     - -7.6
     - +7.2
     - +5.5
   * - fast_hot_low (ff, 1.14 V, 125 C, bcs)
     - -6.1
     - -7.7
     - +7.3
     - +6.6
   * - slow_fast_passives (ss, 1.14 V, 125 C, bcs)
     - +6.9
     - +5.1
     - -5.8
     - -6.4
   * - fast_slow_passives (ff, 1.26 V, -40 C, wcs)
     - +2.0
     - +0.4
     - -0.5
     - -2.1

The comparator of commit aab52ab read within 4 mV at typical, slow and fast, but at the
crossings two thresholds fell outside the sweep's slow parts and fast_slow_passives read 13.3
and 13.6 mV (``build/signoff/cross_pump_window``, on the tree of commit 0b39ce7).

Over 30 mismatch samples at typical (``signoff sim signoff/ambrate.toml pump_window --corner
typical --samples 30 -j 2 --out build/signoff/h22_mc``, commit 0d65459) the worst errors were
4.3 mV on the lower threshold (sample 22) and 5.4 mV on the upper one (sample 27), with a sigma
of 1.4 mV on each switching point. The rows are ``window_low`` and ``window_high``, each at most
10 mV at every corner and over 30 samples. No mismatch samples were drawn at the other corners
or at the crossings, where the nominal errors reach 7.7 mV and leave 2.3 mV for mismatch.

The comparator shares only pbias and nbias with the pump. On commit 0d65459, ``pump_hold`` at
slow read an excursion of 1.01 mV and -2.1 nA through the hold switch
(``build/signoff/h22_hold``), and the spur bench at typical (``build/signoff/h22_spur``) read
up 83.97 to 84.69 uA, down 83.02 to 84.89 uA, a mismatch of 1.99 % and offsets of -11.5, -11.3
and -13.8 ps, the typical row of the spur table above within 0.1 ps.

Covered review items
--------------------

- R21, its detector part: the matched input buffers, ``benches/pfd_tb.sp`` (input skew) and the
  spur bench's offset rows.
- R25 and R34, their comparator part: thresholds 20 mV beyond the pump's window and within
  10 mV, rows ``window_low`` and ``window_high`` of ``benches/pump_window.sp``. The logic's use
  of vwin is not part of these cells.
- The pump's off state with the detector running: row ``pump_hold`` of ``benches/pump_hold.sp``.
