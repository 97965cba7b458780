Logic and calibration
=====================

The logic is synthesisable SystemVerilog in ``rtl/``, one module a file, with
``ambrate_logic`` as its top. It runs on clk_log (ref_clk divided by 4, 38.88 MHz),
which is also the register bus clock, and on clk_fbc (fb divided by 4) for the
feedback counters alone. Reset is rst_n, asserted asynchronously and released
through two flip-flops in each clock domain. The pump's window comparator gives vwin,
high while vctrl lies between 0.28 V and vdd - 0.28 V. It is asynchronous and passes
through two flip-flops into clk_log.

.. list-table::
   :header-rows: 1

   * - Module
     - Contents
   * - ambrate_logic
     - top, reset release, watchdog heartbeat, pins
   * - ambrate_feedback_counter
     - clk_fbc domain: Gray counters and the reference watchdog
   * - ambrate_feedback_phase
     - sampling into clk_log and the quarter decode
   * - ambrate_sequencer
     - states, band search, lock detector, alarm latch, BAND register
   * - ambrate_rate
     - the three-step rate change
   * - ambrate_registers
     - register block
   * - ambrate_sync, ambrate_reset_sync
     - two-flop synchronisers (Gray counts, divider bits, ref_lost, vwin)

Counting the feedback clock
---------------------------

At lock clk_fbc runs at the rate of clk_log, so a window of W clk_log cycles
expects W clk_fbc cycles, and one count of difference is 4976.64/W MHz at the
oscillator. We count in quarters of a count, which the feedback counting divider
gives us. One quarter is one fb period, so in lock it is also one reference cycle
of slip.

* A 10-bit Gray counter counts rising edges of clk_fbc. A second register copies
  it on every falling edge of clk_fbc.
* Both words and the divider bits {clk_fbc, fb2} pass through two flip-flops into
  clk_log, all sampled on the same edge.
* The divider is a ripple counter, so the pair steps 11, 10, 01, 00 with each rising
  fb edge and is not Gray-coded. It gives the quarter, and the quarter picks which
  word is stable at that moment.

.. list-table::
   :header-rows: 1

   * - {clk_fbc, fb2}
     - Quarter
     - Position
   * - 11
     - 0
     - 4 (falling copy + 1)
   * - 10
     - 1
     - 4 rising count + 1
   * - 01
     - 2
     - 4 rising count + 2
   * - 00
     - 3
     - 4 falling copy + 3

The rising count changes just after the 00 to 11 step and the falling copy just
after the 10 to 01 step, and each is read only in the two quarters away from its
own change. A sample inside a ripple transition (01 on the way from 00 to 11, or 11
on the way from 10 to 01) reads one quarter behind the position before the
transition, never more. The quarter test in Icarus checks this against a count of
fb2 toggles, with ripple delays from 30 ps to 2.5 ns and the counters clocked 150 ps
late to stand in for their clock-to-q delay.

Every clk_log cycle the position less four is added to an accumulator, so a
sampling error never builds up. The accumulator saturates at +-2047 quarters.

Note that at lock the clk_log edge lies close to an fb2 edge, because both clocks
come from divide-by-4 ripple dividers of edge-aligned clocks. The reading of a
steady loop can therefore move between two adjacent quarters, and the lock rule
below allows for it.

Sequencer
---------

.. list-table::
   :header-rows: 1

   * - State
     - bias_en
     - vco_en
     - vco_fast
     - hold
     - cp_en
     - Length in clk_log cycles
   * - OFF
     - 0
     - 0
     - 0
     - 1
     - 0
     - until CTRL.enable
   * - BIAS
     - 1
     - 0
     - 1
     - 1
     - 0
     - 64
   * - START
     - 1
     - 1
     - 1
     - 1
     - 0
     - 16
   * - SEARCH
     - 1
     - 1
     - 0
     - 1
     - 0
     - 936
   * - CHECK
     - 1
     - 1
     - 0
     - 1
     - 0
     - 1
   * - ACQUIRE
     - 1
     - 1
     - 0
     - 0
     - 1
     - 224 nominal, at most 1056
   * - LOCKED
     - 1
     - 1
     - 0
     - 0
     - 1
     -
   * - FAIL
     - 1
     - 1
     - 0
     - 1
     - 0
     - until restart

These controls are registered one cycle after the state, so no decode glitch reaches
the pump or the hold switch. START goes to SEARCH in auto mode and straight to
ACQUIRE in manual mode. Cold start to lock is 1242 cycles (31.9 us) with the nominal
ACQUIRE.

vco_fast closes the switches across the resistors of the oscillator's two bias
filters (the tail mirror's gate and the varactor bias, 200 kOhm and 10 pF each). It is high
through BIAS and START, so the filtered nodes follow the bias cell as it starts and
the oscillator starts on them, and it falls one cycle after START ends. A restart
raises it again for the new START. With the resistors in from the bias enable, the
varactor bias would take about 19 us to settle.

Band search
-----------

SEARCH holds vctrl at vmid and finds band[3:0] by successive approximation from
code 8, with code 0 the highest band.

* Each step sets its bit, waits 8 cycles and counts one window. A window at or above
  the target (difference of zero or more) keeps the bit.
* The windows are 128, 128, 128 and 256 cycles for bits 3 to 0.
* The last trial and its neighbour on the other side of the target form the final
  pair, and the neighbour gets a second 256-cycle window. Where the last trial is
  code 15 and still fast, the neighbour is code 14.
* The code with the smaller magnitude of difference wins, and on a tie the last
  trial.

The search takes 936 cycles (24.1 us). Each search window's difference, in quarters,
goes to the COUNT register.

CHECK fails when the chosen code's 256-cycle difference exceeds 12 quarters. That is
58 MHz, the guaranteed reach of vctrl from vmid. A failed CHECK goes to FAIL.

Acquisition and lock
--------------------

ACQUIRE releases hold, turns the pump on and waits 32 cycles. It then accumulates
the count difference from zero, in quarters.

* Lock is declared after 192 consecutive cycles in which the accumulated difference
  stays within 4 quarters (one count), takes at most two adjacent values since the
  count of 192 last restarted, and vwin is high. A third value means that the slip
  is still growing, and a third value or a low vwin restarts the count.
* ACQUIRE fails at 8 quarters (two counts), or when its window of 1024 cycles after
  the wait ends without lock. A vwin still low at the end of the window therefore
  fails it.

A steady slip of more than about 13 MHz at the oscillator (two quarters in 192
cycles) therefore never reaches lock. A loop pinned 20 MHz short slips a quarter
every 62 cycles, restarts its count within 125 cycles and fails at 8 quarters after
about 500 cycles. A slower slip drives vctrl to a rail, so vwin keeps it out of lock
instead.

In the model the vctrl overshoot of acquisition crosses a threshold for a few ns per
reference cycle at most, and only within the 32-cycle wait, so it never restarts the
count.

Loss of lock and alarm
----------------------

In LOCKED the accumulated difference is never cleared. Lock is lost when it reaches
8 quarters (a slip of 8 reference cycles), or when vwin has been low for 4 cycles in
a row. Then:

* the alarm latch is set and lock falls in the same cycle;
* the accumulator is zeroed and ACQUIRE starts again with its wait.

Lock stays high through up to 3 cycles of low vwin, so a single crossing of a
threshold by the pump's ripple does not pulse the lock pin.

Leaving bypass and the return of a stopped reference also zero the accumulator and
restart ACQUIRE, because the count ran unchecked in both cases. A reference that
returns sets the alarm latch and STATUS.ref_lost. Leaving bypass sets neither,
since the count ran away by design. ALARM_CLR clears the latch and STATUS.ref_lost
and nothing else.

The alarm pin is the latch, or STATUS.cal_fail, or the watchdog's ref_lost, and it
is held low in bypass. The lock pin is LOCKED gated by ref_lost.

Relock and the search credit
----------------------------

Every ACQUIRE except the first after a search (or after START in manual mode) is a
relock. A loop beyond the reach of its band either slips or drives vctrl out of the
window, and the window catches it first. We count losses of lock as follows.

* A loss counts only when the accumulated difference or vwin raised it. The return
  of a stopped reference, a bypass exit and a restart also send the part to ACQUIRE,
  but they never count.
* A counted loss goes to ACQUIRE and leaves a relock pending. A second counted loss
  while one is pending is a failed relock.
* A relock also fails when its ACQUIRE fails. With vwin low to the end of the window
  it always does.
* The pending relock is dropped after 2^16 cycles (1.7 ms) in LOCKED with no counted
  loss, so a loss after that counts as the first one again.
* In auto mode a failed relock runs SEARCH, CHECK and ACQUIRE once more. This search
  credit is used up by that search and comes back after 2^16 cycles in LOCKED with no
  counted loss. A failed relock with no credit goes to FAIL, and so does the first
  ACQUIRE after a search when it fails.
* In manual mode a failed relock goes to FAIL.

The cycles in LOCKED are counted by a 16-bit counter that is cleared by a counted
loss, a search, a restart and OFF. It stops while the part is out of LOCKED and
saturates at its end. Only a restart or a new enable gives back a credit sooner.

A band whose curve ends at the edge of the window and a target a few MHz beyond it
lose lock within a few us of the loop reaching the edge, when vctrl crosses the
threshold. The relock's ACQUIRE then ends with vwin low and uses the credit. A loop
that has drifted in lock past a threshold on a curve that still tunes keeps its
count, and vwin alone takes it to the search. A part that drifts once in a while
recalibrates each time, as long as its drifts are more than 1.7 ms of lock apart.

FAIL sets STATUS.cal_fail and the alarm latch, turns the pump off and holds vctrl at
vmid. The oscillator and the output path stay on.

Note that the sequencer reads vwin only in ACQUIRE and LOCKED, where the pump runs.
The comparator's output while the bias is off does not matter.

Reference watchdog
------------------

clk_log stops with the reference, so the watchdog runs on clk_fbc. A heartbeat
toggles every second clk_log cycle and is sampled through two flip-flops into
clk_fbc. Toggling at every cycle would put it at the sampling limit of a clock of
the same nominal rate.

* ref_lost rises after 16 clk_fbc cycles with no heartbeat edge (0.41 us).
* It falls on the second heartbeat edge after the reference returns. By then the
  clk_log side has seen it and left LOCKED, so the lock pin cannot pulse high.

The watchdog needs the oscillator running, so it is inactive in OFF and BIAS.

Bypass
------

CTRL.bypass drives the bypass pin, which puts ext_clk on the detector's feedback
input. The sequencer holds its state, timers and accumulator, the alarm pin is held
low and no alarm is latched, and lock is low. CTRL.enable and CTRL.restart still act.
Leaving bypass in ACQUIRE or LOCKED restarts ACQUIRE. Leaving it in SEARCH repeats
the settling and window of the current step.

Rate changes
------------

The output path is off in OFF and BIAS (tap_en, sel, seg_en and obias all zero). It
comes up when the oscillator is turned on, through the same three steps from no
rate, and it goes down at once with CTRL.enable.

.. list-table::
   :header-rows: 1

   * - RATE
     - Output
     - tap_en, sel
     - seg_en
     - obias
     - Step 1 wait
   * - 0
     - 1244.16 MHz
     - 001
     - 1111
     - 11
     - 4 cycles
   * - 1
     - 622.08 MHz
     - 010
     - 0011
     - 01
     - 4 cycles
   * - 2
     - 155.52 MHz
     - 100
     - 0001
     - 00
     - 8 cycles

When RATE differs from the rate in use, the target is latched and the change runs:

1. The new tap is turned on. For a higher rate seg_en and obias move to the new
   setting now. Then the step waits for the new tap's corrector (module parameters
   SETTLE_FAST and SETTLE_SLOW).
2. sel changes to the new tap, then 4 cycles of wait.
3. The old tap is turned off, and for a lower rate seg_en and obias move to the new
   setting. This step lasts one cycle.

STATUS.busy is high and STATUS[7:6] shows the step during a change. A RATE write
during a change waits for it to end, then starts a new change if RATE still differs
from the latched target. The rate change never touches the loop.

Registers
---------

Writes are sampled on the rising edge of clk_log when cfg_we is high. cfg_rdata is
the register at cfg_addr, without a clock.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Reset
   * - 0
     - CTRL
     - 0 enable, 1 auto, 2 bypass, 3 restart (writes only, reads 0)
     - enable 0, auto 1, bypass 0
   * - 1
     - RATE
     - rate[1:0]; a write of 3 is ignored
     - 0
   * - 2
     - BAND
     - band[3:0]
     - 8
   * - 3
     - TRIM
     - trim[2:0]
     - 3
   * - 4
     - STATUS
     - 0 locked, 1 alarm latch, 2 cal_done, 3 cal_fail, 4 ref_lost, 5 busy,
       7:6 rate step
     - 0
   * - 5
     - COUNT
     - signed difference in quarters, saturated to -128 and 127
     - 0
   * - 6
     - ALARM_CLR
     - write 1 to bit 0, reads 0
     -
   * - 7
     - LOOP (read only)
     - 0 vwin after its synchroniser, 1 search credit, 2 relock pending
     - 0

* CTRL.restart in START to FAIL goes to START with cal_done, cal_fail and the
  second-search allowance cleared. It has no effect in OFF and BIAS.
* Clearing CTRL.enable goes to OFF from any state and clears the same flags. The
  alarm latch is kept.
* BAND is written by the search in auto mode, and software writes are then ignored.
  In manual mode software writes it outside SEARCH and CHECK.
* COUNT shows the last search window's difference, and in ACQUIRE and LOCKED the
  live accumulated difference.
* STATUS.cal_done is set when CHECK passes and stays low in manual mode.
* STATUS.ref_lost is sticky and is cleared with the alarm latch, because software
  can only read STATUS after the reference has returned.
* LOOP is there for bring-up. Its credit bit reads 1 in auto mode while a failed
  relock would search again, and 0 in manual mode.

Reset leaves OFF: bias_en, vco_en, vco_fast, cp_en, bypass, tap_en, sel, seg_en and
obias low, hold high, lock and alarm low, band 8 and trim 3.

Checks
------

The reset test (row logic_reset) builds the logic with ``tests/logic/reset_tb.sv``
in Icarus, runs both clocks, holds and releases rst_n with vwin low and raises vwin
after the release, reads every address and prints the number of output bits ever
seen as X or Z:

.. code-block:: sh

   mkdir -p build/logic
   iverilog -g2012 -o build/logic/reset_tb rtl/*.sv tests/logic/reset_tb.sv
   vvp -n build/logic/reset_tb

The quarter test sweeps the sampling edge over every phase of the counting divider
and prints the number of samples whose position is wrong by more than the ripple
allows. It reads zero, and it reads 466 when the 11 state takes the rising count
instead of the falling copy:

.. code-block:: sh

   iverilog -g2012 -o build/logic/quarter_tb rtl/*.sv tests/logic/quarter_tb.sv
   vvp -n build/logic/quarter_tb

The RTL is linted with ``verilator --lint-only -Wall`` and synthesised with Yosys
(read_slang). The OpenROAD flow has not been run on it yet.

The cocotb bench around the model holds the cases of the rules above:

* one recovered slip of 8 reference cycles, then ALARM_CLR, where lock returns only
  through ACQUIRE;
* bypass on, the count running away, bypass off, then ACQUIRE and no latched alarm;
* vctrl pinned with the oscillator 20 MHz short, and a reference 70 MHz above the top
  band at 1.14 V, each ending in cal_fail with lock never high;
* a reference 3 MHz beyond a clipped band edge, at cold start and drifting in lock,
  each ending in cal_fail;
* RATE written during each step of a rate change, ending at the last rate written;
* band 0 drifting in lock to 2 MHz beyond its clipped top, with no band above it,
  and the band searched at the target drifting to 5 MHz beyond its top, where lock
  may stay high for one ACQUIRE window (1056 cycles) at most after the loop reaches
  the edge, and each case ends in a relock on another band or in cal_fail;
* a curve that goes on tuning past the window, drifting in lock until the lock point
  is 20 mV beyond the lower threshold, which must search again and relock;
* four reference dropouts of 2 us within 1.7 ms, each followed by a relock with no
  search, no cal_fail and the credit kept;
* vwin driven low in lock for 3 cycles, which must not drop lock, and for 4, which
  must, then 2 ms of lock (coasted) after which the pending relock is dropped, so
  the next loss relocks with no search and the loss after it searches once;
* the bands ramping from the fast fit's curves to the slow fit's over 200 us, then
  2 ms of lock (coasted) and a ramp back, each ending locked after a search, so the
  second search needs the credit that the lock gave back;
* targets of 4.90 and 5.05 GHz at cold start on the slow fit, each of which must
  lock.

The ramp runs on the fast fit (``tests/cases/logic_fit_fast.json``) and takes its
end curves from the slow fit, so the loop's pump, filter and supply stay those of the
fast corner throughout.

The logic fault (``tests/cases/faults/fault_logic.patch``) removes the slip-growth
restart from the lock rule, and the 20 MHz case must then fail.

Results of the relock cases
---------------------------

Figures from ``signoff sim signoff/ambrate.toml logic --corner typical --samples 0`` on
commit c5e6d9f (logic around the model, on the case fits of commit 4474840, which were
fitted on the schematic netlists). Every one of the 26 cases passed, in 132 s of CPU
for the bench. The last column is the same case on the sequencer as it was before
commit ec4bf0d (no vwin and no credit), run through ``ambrate.model.run_logic`` on the
case fits of commit 10fed42 with the rest of the tree as on commit e82fed7. The LOOP
register reads 0 there, so its checks were left out of that run.

.. list-table::
   :header-rows: 1

   * - Case
     - Result
     - CPU
     - Previous sequencer
   * - drift 2 MHz beyond band 0's clipped top
     - lock high 2.4 us after the edge (limit 27.2 us), search at 105.8 us, CHECK
       fails, cal_fail at 129.9 us
     - 8.4 s
     - lock high 260 us
   * - drift 5 MHz beyond the top of band 8
     - lock high 2.4 us after the edge, search at 115.5 us, relock on band 3 at
       145.4 us
     - 9.8 s
     - lock high 122 us, then the same relock
   * - unclipped curve drifting to a lock point at 0.26 V
     - vwin low at 70.2 us, lock low at 70.4 us, search at 97.6 us, relock on band 13
       (from 8) at 127.4 us, credit used
     - 8.2 s
     - stayed locked at 0.26 V with no search
   * - four reference dropouts of 2 us
     - relock 5.9 to 6.0 us after each return, no search, credit kept, no relock
       pending, 61.8 us in all
     - 6.2 s
     - the same relocks, no search
   * - vwin low for 3, then 4 cycles, 2 ms of lock, then two more dips
     - no loss on 3, lock low 134 ns after the start of 4, relock pending cleared
       after the gap, a relock with no search, then one search back to band 8
     - 6.3 s
     - no loss on 4 cycles
   * - bands ramping fast to slow, 2 ms, and back
     - one search on each ramp (band 3 to 10 and back to 3), lock low 51.6 us on
       each, credit back after the gap, the 2 ms coast in 1.7 s
     - 39.9 s
     - cal_fail on the ramp back, with no search
   * - 4.90 GHz on the slow fit
     - lock at 31.9 us in band 15 (4919.9 MHz at vmid), vctrl 0.503 V
     - 2.6 s
     - not run
   * - 5.05 GHz on the slow fit
     - lock at 31.9 us in band 9, vctrl 0.572 V
     - 2.9 s
     - not run

The fault patch applied to a copy of commit e82fed7 made the 20 MHz case fail and
left the other 25 passing (159 s).
