Whole transistor settling run
=============================

``make transistor-settling`` runs the whole transistor deck (``benches/whole.sp``: every
leaf cell, the coil and the wire loads) from 100 ps off lock at typical, through
``benches/transistor_settling.py``. The script first measures the blocks as the model
bench does, which gives the band from the band search, the lock voltage of that band and
the time of the first fb edge in the oscillator deck with the whole chain. The whole deck
starts from the same preset chain and tank state, so its first fb edge comes at that
time, scaled by the ratio of the chain run's oscillator frequency to 4976.64 MHz. The
reference's first edge is placed 100 ps ahead of it. The filter's inner node starts at
the lock voltage, and vctrl below it by the rise that the tank's start gives it, so
that vctrl lands on the lock voltage. The varactor gates, vb, the tail's cascode bias
and iref_vco are preset where the running oscillator holds them, as the loop bench's
ten cycles do (see the failure note on the current into vctrl). The first measured
phase error is printed (``whole_start_error_ps``), because the prediction is good to a
few ps only.

Settling run against the whole deck
-----------------------------------

The loop bench's settling run keeps the detector, pump, filter and bias as transistors
and replaces the oscillator and divider chain by a fitted phase integrator. Besides those
blocks it carries the loads that the whole deck puts on the detector's inputs and on
vctrl, because both move the static offset and the filter:

- the first stage of each counting clock (tspc_div2 with its wiring) on ref_clk and on fb
- the oscillator's varactor branch on vctrl

The branch is the subcircuit ``spice/varactors.spice``, which both decks include. It holds
the two varactors of the drawn oscillator's merged extraction with their junction areas,
coupling capacitors and gate resistors. Before its first run the bench compares it with
the oscillator of the netlist under test (model, sizes, junctions, multipliers, gate nodes,
coupling capacitors and gate resistors) and stops with the difference named, so a changed
oscillator needs a changed branch. vbq is held at vb's running mean and the tank nodes at
their running mean. The tank's swing on the varactor gates (0.45 V at slow, 0.53 V at
typical and 0.60 V at fast, from the fit's oscillator runs) is passed to the branch as a
parameter. Each varactor is split into three devices whose gates sit offset by the swing
at six Gauss-Chebyshev nodes, so vctrl sees the capacitance averaged over a cycle. The
filter fit charges the filter with the same branch across the lock point, so the fitted
C2 holds it. The oscillator cell's own wiring on vctrl is in the branch as one capacitor
of 250 fF. In the extraction of the layout of commit ee41908 (``make extract``, its
capacitors summed by node) it is 207 fF from vctrl to ground and 43 fF from the gates to
vctrl, and the coupling capacitors tie the gates to the tank. The branch leaves out the
tank's ripple on vctrl, the change of the swing with vctrl, and the 119 fF from the gates
to ground. The whole deck has all of them.

The model and loop benches at typical on commit 05c0a52 (``signoff sim`` with
``--samples 0``), the first with the branch as a file, printed every figure but the CPU
time to the same digits as runs of the same cells an hour earlier with the branch written
by the bench, and the filter and settling waves were identical.

At slow, the branch alone on an AC source read 0.86 pF at vctrl 0.62 V and 1.01 pF at
0.35 V (5 MHz, swing 0.45 V). With the gates held at vb and no swing it read 0.72 and
1.11 pF. C2 went from 1.89 pF without the branch to 2.75 pF at slow, 2.58 pF at typical
and 2.40 pF at fast, before the wiring was added. These are one-off runs of the branch and fit decks on the netlists of
the loop bench at slow, outside the benches, and model bench runs (signoff sim, commit
f129e69).

Cost
----

The whole deck has 867 devices and costs about 12 s of one core for each ns at a 4 ps
maximum step. The 2.5 us run of the make target would take about eight hours, against the
hour that the plan estimated for a 350-device deck. The make target therefore takes
``STOP_US`` for a shorter run.

The loop bench's ten cycles run the same deck with ``outputs=0``, which leaves out the
rate mux and the output buffer (326 devices). Every tap buffer stays on the divider
chain, held off, so the chain keeps its load. In the loop bench's two runs at typical on
2026-12-21 (commits 8d8efd1 and c0404d5) that cost 8 to 13 s of one core a ns, as the
machine's load varied.

Record
------

.. list-table::
   :header-rows: 1

   * - Run
     - Length
     - Result
     - CPU
   * - typical, on the working tree of commit 50e9d08 before commit 2272751 existed, started
       no later than 17:52 on 2026-12-20
     - 0.4 us (``STOP_US=0.4``)
     - not locked at 0.4 us: fb 97 ps late at the first edge, 155 ps at the peak (0.11 us), 82 ps at the end
     - 4814 s, fit included

That run was recorded at 19:12 after 4814 s of one core, so it cannot have started after
17:52, and commit 2272751 was made at 18:03. The exact state of its working tree was not
kept. The deck of that time found its first fb edge with a prerun of 14 ns that had no
reference edge, and placed the reference's first edge 100 ps ahead of it. The loop bench
of that time placed it 30 ps ahead for its ten transistor cycles.

The settling run of the loop bench of that time reached lock at typical in 1.49 us, so a
0.4 us run can show only the first part of the step response. It showed a slower one
than the behavioural settling run, whose error peaked at 143 ps after 0.03 us and crossed
zero near 0.2 us. The whole deck started with vctrl at the fitted lock voltage, where its
oscillator ran about 6 MHz below 4976.64 MHz, so the loop had a frequency step to pull in
besides the 100 ps phase step. The fit of that time read its frequencies with a different
maximum step and before the tank amplitude had settled, which the fit no longer does.

No whole transistor settling run has been made on the present benches.
