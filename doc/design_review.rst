Design review
=============

Two reviews read the plan before any circuit was drawn: the first (Design review of
the architecture, section Findings) gave R1 to R8, and a second reading of the plan and
the specification gave C1 to C5. Neither simulated anything. The table keeps each
failing case, its severity, the fix, and the test or run that covers it. Where that test
does not exist yet it says so, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A loop slipping under one count a window is never seen: pinned 20 MHz short it
       keeps lock, and a reference 10 MHz past band 0 passes CHECK.
     - major
     - Lock and alarm judge the count accumulated since ACQUIRE began. CHECK fails at
       4 counts of 256. Lock is gated by ref_lost.
     - Cocotb cases around the model. Not built yet (logic).
   * - R2
     - Peaking reaches 2.03 dB at the fast corner with Kvco 30 % low.
     - major
     - 13.9 kOhm, 40 pF, 1.7 pF, Icp 83 uA, Kvco 300 MHz/V. Built into lpf and cp.
     - Rows loop_bandwidth and loop_peaking from the model, and a make target at fast
       with Kvco x 0.72 and Icp x 0.95. Not built yet (model).
   * - R3
     - A slow-to-fast rate switch passes both clocks for 4.8 ns and leaves a runt, and
       the select flip-flops of an off tap never clock.
     - major
     - Interlocked channels whose flip-flops are clocked by each tap's always-on
       inverter and cleared by reset. Built into ratemux and tapbuf.
     - Block bench ``benches/ratemux_tb.sp``, run by hand at typical, slow and fast. The rate bench at
       three corners with every switch and the cocotb rate cases are not built yet.
   * - R4
     - The TSPC taps leave the chain near 40 % duty, against 47 % for duty_low.
     - blocker
     - A continuous duty-cycle corrector in each tap buffer. Built into tapbuf.
     - The tspc bench prints rising and falling clock-to-output delay at every corner
       in CI. The buffer bench with 30 mismatch samples is not built yet.
   * - R5
     - At the slow corner the lock point lands on the pump's 0.30 V compliance edge.
     - major
     - Kvco at least 215 MHz/V at any lock point and 300 MHz/V at vmid.
     - The vco bench prints Kvco at vmid and vmid +- 0.22 V at every corner, held to
       215 MHz/V by the project's row kvco_lock, which fast misses at 213.8 MHz/V (listed).
       The model's cold start at slow is not built yet. The pump at 0.26 V at slow was run
       by hand with ``benches/cp_tb.sp``.
   * - R6
     - The whole transistor loop neither settles in 1 us nor fits in 30 minutes.
     - major
     - The two-run form: a 2.5 us settling run with a fitted behavioural oscillator and
       dividers, and ten reference cycles of the whole transistor deck started in lock.
     - The loop bench at every corner, which prints the residual phase error and its own
       CPU time. The whole transistor settling run is the make target
       ``transistor-settling``, recorded in ``doc/transistor_settling.rst``.
   * - R7
     - Search codes at the band ends lie outside the divider's planned range.
     - minor
     - cml_div2 and the first TSPC stage toggle from 4.3 to 5.8 GHz.
     - The vco bench counts through the divider at codes 0 and 15 at both ends of the
       vctrl window at every corner.
   * - R8
     - ACQUIRE was given as 3.3 us, where 32 + 2 x 64 cycles is 4.1 us.
     - minor
     - ACQUIRE is 224 cycles (5.8 us), cold start about 32 us.
     - Row cold_start from the model. Not built yet (model).
   * - C1
     - After one recovered slip the alarm can never be cleared, and lock stays high
       while the loop slips or the reference is lost.
     - major
     - At 2 counts in LOCKED: latch the alarm, drop lock, zero the count and re-enter
       ACQUIRE; the same on leaving bypass and on the reference's return. ALARM_CLR
       clears only the latch.
     - Rule written into ``doc/logic.rst``. Not built yet (logic).
   * - C2
     - ACQUIRE declares lock on a loop up to 26 MHz off frequency, since 192 cycles at
       20 MHz is only 0.77 count.
     - major
     - Resolve slip to one reference cycle from the feedback counting divider's two bits
       and fail when it keeps growing.
     - Rule written into ``doc/logic.rst``. Not built yet (logic).
   * - C3
     - No tuning margin is left for supply and temperature drift after the band search:
       searched at 1.26 V and locked 0.22 V below vmid, vctrl leaves the pump's window
       when the supply falls to 1.14 V.
     - major
     - Budget the drift after the search, with finer bands or a closer search, and a
       run that searches at one supply and temperature extreme and holds lock at the
       other.
     - Still open. The vco bench gives the band edges at each corner, but the run
       across extremes needs the search and the model.
   * - C4
     - A RATE write during a rate change has no defined result.
     - minor
     - Latch the target rate when a change starts, and start another change at its end
       when RATE differs.
     - Rule written into ``doc/logic.rst``. Not built yet (logic).
   * - C5
     - A static phase offset inflates the denominator of the model agreement, so 27 %
       disagreement reads 20 %.
     - major
     - Subtract each run's settled mean before the rms values, and print the offset
       difference on its own.
     - Rule written into ``doc/model.rst``. Not built yet (model).
