Logic and calibration
=====================

The logic is not built yet. This note holds the rules that it must keep beyond the
sequencer, band search and register map of the plan, so that the cases below are
built in from the start. Each has a row in ``signoff/pending`` until its cocotb case
passes.

Lock and alarm
--------------

* The accumulated count difference starts at zero on entry to ACQUIRE.
* In LOCKED, when the accumulated difference reaches 2 counts the logic latches the
  alarm, drops lock, zeroes the accumulator and re-enters ACQUIRE. Lock is low from
  that cycle until ACQUIRE declares lock again.
* Leaving bypass and the return of a stopped reference do the same, because the
  count ran unchecked while the alarm was masked or clk_log was stopped.
* ALARM_CLR clears only the latch. The alarm does not return on the next clk_log
  cycle after a real relock.

Slip resolution in ACQUIRE
--------------------------

A loop pinned 20 MHz short slips only 0.77 count in 192 cycles, so the 2-count rule
alone can declare lock on it. ACQUIRE therefore also samples the two bits of the
feedback counting divider, which resolves a slip to one reference cycle, and goes to
FAIL when the slip keeps growing over the 192 cycles. A reference beyond the reach of
every band then reports cal_fail and never lock.

Rate changes
------------

The sequencer latches the target rate when a change starts. When the change ends and
RATE differs from the latched target, a new change starts. A RATE write during a change
therefore never selects a tap whose buffer is off, and the output ends at the last rate
written. STATUS gets a busy bit for software that wants to wait.

Cases for the cocotb bench
--------------------------

* One recovered slip of 8 reference cycles, then ALARM_CLR: alarm stays clear, lock
  returns only after ACQUIRE.
* Bypass on, count runs away, bypass off: ACQUIRE again, no permanent alarm.
* vctrl pinned with the oscillator 20 MHz short, and a reference 70 MHz above the top
  band at 1.14 V: FAIL and cal_fail, never lock.
* RATE written during each step of a rate change: output ends cleanly at the last
  rate written, with no runt pulse.
