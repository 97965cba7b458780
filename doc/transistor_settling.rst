Whole transistor settling run
=============================

``make transistor-settling`` runs the whole transistor deck (every leaf cell, the coil
and the wire loads) from 100 ps off lock at typical, through ``benches/transistor_settling.py``.
It first fits the preset band's tuning curve for the lock voltage, then places the
reference 100 ps ahead of the first fb edge of a prerun, as the loop bench does.

Cost
----

The whole deck has 867 devices. Its prerun of 14 ns took about 2.5 minutes of one core,
and the 75 ns of the ten transistor cycles about 15 minutes, so the deck costs about 12 s
of one core for each ns at a 4 ps maximum step. The 2.5 us of the settling run would take
about eight hours, against the hour that the plan estimated for a 350-device deck. The
make target therefore takes ``STOP_US`` for a shorter run.

Record
------

.. list-table::
   :header-rows: 1

   * - Run
     - Length
     - Result
     - CPU
   * - commit 2272751, typical, started 17:45 on 2026-12-20
     - 0.4 us (``STOP_US=0.4``)
     - not locked at 0.4 us: fb 97 ps late at the first edge, 155 ps at the peak (0.11 us), 82 ps at the end
     - 4814 s, fit included

The settling run of the loop bench reaches lock at typical in 1.49 us, so a 0.4 us run
can show only the first part of the step response. It shows a slower one than the
behavioural settling run, whose error peaks at 143 ps after 0.03 us and crosses zero
near 0.2 us. The whole deck starts with vctrl at the fitted lock voltage, where its
oscillator runs about 6 MHz below 4976.64 MHz (the ten transistor cycles of the loop bench
show the same), so the loop has a frequency step to pull in besides the 100 ps phase
step. The fit takes its points with vctrl held by a source, and the gap between the two is
a case for the model's agreement row.

The figures are from ``signoff sim signoff/ambrate.toml settling_full --corner typical``
with ``SETTLING_STOP_US=0.4``, on the schematic netlists.
