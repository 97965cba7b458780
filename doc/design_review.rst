Design review
=============

Six reviews have read the design. Two read the plan before any circuit was drawn: the
first (Design review of the architecture, section Findings) gave R1 to R8, and a second
reading of the plan and the specification gave C1 to C5. Neither simulated anything. A
third read the first loop that landed, its netlists, benches and measurement code, with
short block runs at one corner each, and gave R9 to R16. A fourth read the plan as
changed after those, by arithmetic only, and gave R17 to R20. A fifth read the landed loop,
logic and model and the oscillator's first drawing as netlists, decks and waveforms, with
short block benches at one corner each, and gave R21 to R33 and R39. A sixth read the plan
as changed after those, by arithmetic only, and gave R34 to R38. The table keeps each
failing case, its severity, the fix, and the test or run that covers it. Where that test
does not exist yet it says so, and the item stands in ``signoff/pending``. P1 and P2 are
failures found in landed commits after those reviews.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A loop slipping under one count a window is never seen: pinned 20 MHz short it keeps
       lock, and a reference 10 MHz past band 0 passes CHECK.
     - major
     - Lock and alarm judge the count accumulated since ACQUIRE began. CHECK fails beyond
       12 quarter counts of 256 (R17). Lock is gated by ref_lost. Built into the logic.
     - The logic bench's cases for a reference outside every band, the pinned loop 20 MHz
       short, a recovered slip and a stopped reference, all passing.
   * - R2
     - Peaking reaches 2.03 dB at the fast corner with Kvco 30 % low.
     - major
     - 13.9 kOhm, 40 pF, 1.7 pF, Icp 83 uA, Kvco 300 MHz/V. Built into lpf and cp.
     - Rows loop_bandwidth and loop_peaking from the model bench at every corner (met), and
       the model bench's fast fit with Kvco x 0.72 and Icp x 0.95 (``make gain-spread``):
       1.75 MHz and 1.96 dB with the oscillator's varactors and wiring in C2
       (``doc/model.rst``).
   * - R3
     - A slow-to-fast rate switch passes both clocks for 4.8 ns and leaves a runt, and the
       select flip-flops of an off tap never clock.
     - major
     - Interlocked channels whose flip-flops are clocked by each tap's always-on inverter
       and cleared by reset. Built into ratemux and tapbuf.
     - The logic bench's six rate switches at eight write phases around the model's rate
       mux, and ``benches/ratemux_tb.sp`` on its own. The transistor rate bench is not built
       yet (listed).
   * - R4
     - The TSPC taps leave the chain near 40 % duty, against 47 % for duty_low.
     - blocker
     - A continuous duty-cycle corrector in each tap buffer and a fine trim after the mux.
       Built into tapbuf and outbuf.
     - The tspc bench at every corner, and the buffer bench with 30 mismatch samples, each
       read once its tap corrector has settled: met at typical (CI) and fast
       (``make buffer-mismatch``), and duty_low missed at slow in one sample, 46.82 %
       (listed).
   * - R5
     - At the slow corner the lock point lands on the pump's 0.30 V compliance edge.
     - major
     - Kvco at least 215 MHz/V at any lock point and 300 MHz/V at vmid.
     - Row kvco_lock from the vco bench at every corner (met, least 265 MHz/V), the drift
       run's lock voltages, and the pump at 0.26 V at slow in a one-off run (``benches/cp_tb.sp``).
       The model's cold start at slow locks in 31.9 us (met).
   * - R6
     - The whole transistor loop neither settles in 1 us nor fits in 30 minutes.
     - major
     - The two-run form: a 2 us settling run with a fitted behavioural oscillator and
       dividers, and ten reference cycles of the transistor loop started in lock, with the
       tap buffers held off as the chain's load and without the mux and output driver.
     - The loop bench at every corner. The whole transistor settling run is the make target
       ``transistor-settling``, recorded in ``doc/transistor_settling.rst``, and has not
       been run on the present cells.
   * - R7
     - Search codes at the band ends lie outside the divider's planned range.
     - minor
     - cml_div2 and the first TSPC stage toggle from 4.3 to 5.8 GHz.
     - Rows divider_count_low and divider_count_high from the vco bench at every corner
       (met).
   * - R8
     - ACQUIRE was given as 3.3 us, where 32 + 2 x 64 cycles is 4.1 us.
     - minor
     - ACQUIRE is 224 cycles (5.8 us), cold start about 32 us.
     - Row cold_start from the model bench at every corner, 31.9 us (met), and the logic
       bench's cold start.
   * - R9
     - The pump's steering switches follow vctrl, so its net charge changes sign across the
       lock range (+62, -24 and -53 ps at slow).
     - blocker
     - A steering slice for each mirror unit on nodes held one mirror drop from the rail,
       below the cascodes, with balanced detector drive and a balancing capacitor on each
       NMOS cascode source. Built into cp and pfd.
     - Row pump_offset from the spur bench at vmid and vmid +- 0.22 V at every corner (met,
       worst 17.5 ps at slow), ``benches/cp_tb.sp`` on its own, and the settling run of the loop
       bench (offsets -17.3, -7.3 and -18.4 ps at typical, slow and fast).
   * - R10
     - The oscillator's start-up gain at slow is about 2.3 against 3.
     - major
     - A 300:1 cascoded tail mirror, 5.1 mA at slow on the bias cell's current. The tail
       runs 6.1 mA at typical and 7.1 mA at fast, above the plan's 4 to 5 mA, because the
       rppd reference follows the corner.
     - Row vco_startup_gain from the vco bench at every corner (met, least 3.29 at slow).
   * - R11
     - Kvco is lopsided, and the oscillator follows the supply through the varactors'
       gates.
     - major
     - Varactors AC-coupled through 3.5 pF cap_cmim, their gates biased through 50 kOhm
       rppd at vmid plus one PMOS gate-source drop. Built into vco.
     - Row kvco_lock at every corner, Kvco at both temperature ends in one-off runs and in the
       drift run (least 240 MHz/V at fast and 125 C), and the drift run.
   * - R12
     - The duty corrector sees neither the mux nor the driver, and its split tail has about
       10 mV of offset.
     - major
     - A single-tail corrector on long devices in each tap buffer, and a fine trim of about
       +- 1.8 % that senses the pad. Built into tapbuf and outbuf.
     - The buffer bench with 30 mismatch samples at every corner (see R4). The fine trim is
       not settled within any bench run (listed).
   * - R13
     - The pad floats while the output is powered down.
     - minor
     - A weak pull-down on while no segment is on. Built into outbuf.
     - A hand run at slow (pad from vdd to 2.8 mV in 150 ns). The rate bench's power-down
       case is not built yet (listed).
   * - R14
     - No operating point at slow and fast with the divider chain past div4 in a deck.
     - major
     - Every such deck starts each TSPC stage in its clock-high state by .ic, with the
       reason beside it.
     - The loop, power and tspc benches, which now run at every corner.
   * - R15
     - The measurement code can pass a wrong circuit (eight cases).
     - major
     - A check for each case in the measurement code.
     - The pytest suite: fb at twice the reference, bands out of code order, a TSPC delay
       above one period, a dead tank, a missing wave file, a pump correction of the wrong
       size or sign, clk_out at the wrong rate. The divider delay no longer enters the
       settling run's lead, and every bench finds its preset band by its own search.
   * - R16
     - The fitted and whole-deck oscillators are measured differently.
     - minor
     - One maximum step (4 ps) for every oscillator deck, and frequency read only after the
       amplitude has settled, preset by .ic. The fit and the loop's ten cycles also preset
       the varactor gates, vb, the tail's cascode bias and iref_vco where the tank's start
       would move them, and place each tuning point at its effective control voltage
       (failure note on the current into vctrl). The vco, spur, power and drift benches
       still read their frequencies without those presets (listed).
     - The loop bench's transistor cycles, which show 32 oscillator cycles in every fb
       period at every corner.
   * - R17
     - A few MHz beyond a band's reach passes as lock, so the re-search never runs.
     - major
     - Quarter counts from fb2 in SEARCH, CHECK and ACQUIRE, CHECK at 12 quarters, and a
       loss of lock with no search since the last relock counts as a failed relock. As
       built, ACQUIRE resolves a slip of about 13 MHz rather than 6.48 MHz, because a
       steady loop can read two adjacent values, and the relock rule catches what it
       misses.
     - The logic bench's cases 3 MHz beyond a clipped band edge at cold start and drifting
       in lock, both ending in cal_fail.
   * - R18
     - The drift budget did not close.
     - major
     - A bank of at most 33 MHz a step (largest 31.3 MHz at slow), varactors biased from
       vmid.
     - The drift run (``make drift``, ``doc/drift.rst``): every lock voltage stays in the
       pump's window, least margin 0.070 V at typical, although the band's offset at vmid
       reaches 70 MHz against the 55 MHz of the budget.
   * - R19
     - A duty correction held per tap is stale at a rate change.
     - major
     - Each tap buffer keeps its own corrector, which settles while step 1 of a rate change
       waits (8 cycles at 155.52 MHz, where it settles in 99 to 157 ns at slow), and a slow
       fine trim after the mux.
     - The rate bench with the new tap's corrector at reset and at both ends of its range
       is not built yet (listed).
   * - R20
     - The plan's CPU estimates were low by about 40 %.
     - major
     - Presets in place of settling, fewer fit points, long sweeps as make targets.
     - The README's CPU seconds for each bench. CI on commit 3e07246 spent about 5,700 s
       (1.6 hours) of CPU, within the 2.5 hours aimed at.
   * - R21
     - The pump offset row drives ref and fb with the same 40 ps edge and reads cycles 3 to
       6, so it reads 8 to 18 ps where the loop settles at -17.3 ps, with under 1 ps left
       at a lock point 0.22 V from vmid.
     - major
     - Matched input buffers in pfd, the offset deck on the settling run's drive read after
       12 cycles at vmid and vmid +- 0.22 V, and a project row on its difference from the
       settling run.
     - Row pump_offset (spur bench, worst of vmid and vmid +- 0.22 V) and the project row
       offset_agreement (loop bench, offset deck against the settling run at its own lock
       point) at every corner in CI on commit 7f39328, with ``tests/test_spur.py`` for
       the reading and ``benches/pfd_tb.sp`` for the input skew (``doc/pump.rst``,
       ``doc/offset.rst``). The settling run repeated at lock points near vmid +- 0.22 V
       has not been run (listed as settle_off_centre).
   * - R22
     - The oscillator's tail mirror gate sits on XM4's diode node, whose flicker gives 2.30
       of the 2.32 ps jitter estimate. The noise bench read the tail by its sign alone,
       left out the varactor bias's FM, and its ISF implies -48 MHz/mA of pushing against
       -71 MHz/mA from a pushing run.
     - major
     - 200 kOhm of rppd and 10 pF of cap_cmim on XM14's gate and on the varactor bias, each
       resistor shorted by vco_fast in BIAS and START, with an eight-times copy of the vb
       drive that charges the filter while vco_fast is high. The cascode's gate (vcasc),
       which then set 43 % of the tail's noise, got the same filter. The noise bench weights
       the tail by its probe gain at 32 bias points, adds the varactor bias's FM and prints
       the pushing run beside the ISF's DC term.
     - Rows jitter and jitter_stretch from the noise bench at typical in CI on commit
       eb13f4c, on the extracted oscillator: 0.762 ps rms, 0.657 ps of it from the
       oscillator, with the detector, loop dividers and output path counted. Pushing of
       -58.5 MHz/mA from the run against -42.2 MHz/mA from the ISF (``doc/noise.rst``).
       Row cold_start from the model bench at every corner with vco_fast.
   * - R23
     - The drawn pair puts about 250 fF on each tank node, and the drawn bands run 11 %
       low.
     - blocker
     - The pair redrawn as 56 fingers of 6 um with its drains taken up above the device,
       the varactors beside the coupling capacitors, and the tank re-centred on the
       extraction with a 1.105 nH coil, bank units of 4.11 um, varactor channels of
       0.14 um and a lower varactor bias.
     - ``signoff/ambrate_vco.toml`` in CI on commit eb13f4c, SIGNOFF PASS: DRC, LVS, the
       layout fault and the six drawn rows on the merged extraction at every corner, with a
       calibrated range of 4.864 to 5.074 GHz and a least lock-point gain of 239 MHz/V.
       Every bench of ``signoff/ambrate.toml`` simulates the same extraction
       (``doc/layout.rst``), and the drawn bench held every row at the five crossings
       (``doc/crossings.rst``).
   * - R24
     - The band rows read each band between vctrl 0.3 V and vdd - 0.3 V, where CHECK accepts
       a band only within 58 MHz of its frequency at vmid. On the slow fit the calibrated
       range starts at 4913 MHz.
     - major
     - The band rows read f(band, vmid) +- 58 MHz, and the window's ends are figures of their
       own that must lie outside that range.
     - Rows band_cover_low, band_cover_high, band_overlap and the project row band_window
       from the vco bench at every corner, and the same reading of the drawn oscillator by
       the drawn bench on its extraction, both in CI.
   * - R25
     - During a relock, lock is high for up to 122 us on a loop that is out of reach.
     - major
     - A window comparator on vctrl in cp, and lock needs vctrl inside the window.
     - Logic bench cases drift_2mhz_beyond_clipped_edge and drift_5mhz_beyond_clipped_edge
       (lock may stay high for no longer than one ACQUIRE window) and
       vwin_filter_and_relock_expiry,
       in CI on commit 7f39328. Rows window_low and window_high of the pump_window bench
       for the comparator.
   * - R26
     - One re-search in the part's life ends in FAIL at the next drift.
     - major
     - The re-search returns after 2^16 cycles in LOCKED.
     - Logic bench case band_ramp_and_second_drift (fast fit's bands to the slow fit's over
       200 us, 2 ms of lock, and back, one search each way), in CI on commit 7f39328.
   * - R27
     - The tap buffer drops pulses at slow transistors, 1.14 V and -40 C.
     - blocker
     - Starving currents drawn from the bias cell, and a row at slow and -40 C.
     - Not built yet (listed as crossing_tapbuf_slow_cold).
   * - R28
     - The duty rows are read with the fine trim at a stored value that the part never
       sits at after a rate change.
     - major
     - Duty read with the trim held at its restart level, four times W L on the mux's and
       driver's gates, and a slicer-sensed trim of +- 4 %.
     - Not built yet (listed).
   * - R29
     - No bench starts the output path from reset.
     - major
     - Nominal buffer runs from the reset state, which must deliver the rate within the
       rate change's wait, and state files written again from DC.
     - Not built yet (listed).
   * - R30
     - Kvco, power, the 32-count part of lock and the correction's filter charge have no
       test, and each can be broken with every test passing.
     - major
     - These measurements move into ``ambrate/`` with known-answer tests.
     - ``tests/test_lock.py`` (the lock decision with its counts and abs(), the correction's
       filter charge), ``tests/test_power.py``, ``tests/test_tuning.py``,
       ``tests/test_vco_bench.py``, ``tests/test_drawn.py`` and
       ``tests/test_vco_drawn_bench.py``, which also run the bench scripts on synthetic
       waves, in CI on commit 7f39328.
   * - R31
     - The logic bench runs on case fits that predate the oscillator's enable start.
     - major
     - The fits written again from the present cells, each with a digest of the netlists it
       was fitted on, checked by the logic bench.
     - ``tests/test_case_fits.py``, and the logic bench's digest check before any case, in
       CI on commit 7f39328 on fits that ``make logic-cases`` took at typical, slow and
       fast.
   * - R32
     - The model's runt check cannot fail, since its taps are exactly 50 % with no mux
       delay.
     - minor
     - The model takes the taps' duty and the mux's delays from the buffer and rate benches.
     - Not built yet (listed).
   * - R33
     - The loop fit leaves the varactors' 0.9 to 1.26 pF off vctrl.
     - minor
     - fit_filter.sp and settle.sp load vctrl with the oscillator's varactor branch and
       wiring.
     - Rows loop_bandwidth and loop_peaking from the model bench at every corner, in CI on
       commit 7f39328, with ``spice/varactors.spice`` checked against the extraction by
       ``tests/test_varactors.py`` and by the bench itself (``doc/transistor_settling.rst``).
   * - R34
     - A loop that has drifted but still holds lock stays in ACQUIRE for good once vwin
       drops.
     - major
     - vwin's thresholds at 0.28 V and vdd - 0.28 V within 10 mV, and vwin low at the end of
       ACQUIRE counts as a failed relock.
     - Rows window_low and window_high (pump_window bench, every corner and 30 samples) in
       CI on commit 7f39328, the five crossings in ``doc/pump.rst``, and the logic bench
       case unclipped_drift_past_window.
   * - R35
     - Reference dropouts use up the re-search and put a healthy part into FAIL.
     - major
     - Only a loss raised by the count, the slip or vwin counts towards a failed relock.
     - Logic bench cases four_reference_dropouts and vwin_filter_and_relock_expiry, in CI on
       commit 7f39328. The dropout case relocked in the model on the previous sequencer
       too, so it guards the counting rule rather than reproducing the failing case.
   * - R36
     - The fine trim winds up in the low gap of a rate switch.
     - major
     - The trim is held at its restart level from step 1 until step 2's wait ends.
     - Not built yet (listed).
   * - R37
     - The CPU budget did not close once the layout, noise, rate, flow and bring-up benches
       come in.
     - major
     - Runs from reset replace the nominal buffer runs, the rate bench simulates step 2
       alone, and Kvco is measured once for the band and spur rows.
     - The README's CPU seconds for each bench and for the whole ``.ci/run``: 15,429 s by
       ``time`` in CI on commit 2b5e9b9, over the aim of 2.5 hours (listed as
       ci_cpu_budget), after the settling run and the detector fit took the counting
       stages, the varactor branch and the eighth cycle. The runs from reset, the rate
       bench's step-2 form and the shared Kvco are not built yet (listed as
       output_reset_start and rate_bench).
   * - R38
     - Four times W L on a gate can double its duty error where its driver is not scaled.
     - moderate
     - Each enlarged gate's driver is scaled with it, confirmed on 30 slow samples.
     - Not built yet (listed).
   * - R39
     - signoff's flat extraction of the drawn oscillator has one device a finger and
       simulated a band point 18 times slower than the schematic.
     - blocker for CI
     - ``make extract`` writes the drawing with parallel fingers merged, each merged device
       keeping its fingers' mean junction areas, with the inner nets named as in the
       schematic, and both configurations name it with ``extracted``.
     - Every bench that holds the oscillator, in CI on commit eb13f4c. The extraction costs
       about 13 % more CPU than the schematic in the vco bench and in the loop bench's
       transistor cycles (``doc/layout.rst``). One band point took 2.65 s merged, 2.47 s on
       the schematic and 36.95 s on signoff's flat extraction.
   * - C1
     - After one recovered slip the alarm can never be cleared, and lock stays high while
       the loop slips or the reference is lost.
     - major
     - At 2 counts in LOCKED: latch the alarm, drop lock, zero the count and re-enter
       ACQUIRE; the same on the reference's return. ALARM_CLR clears only the latch. Built
       into the logic.
     - The logic bench's recovered 8-cycle slip with ALARM_CLR and its bypass that lets the
       count run away, both passing.
   * - C2
     - ACQUIRE declares lock on a loop up to 26 MHz off frequency, since 192 cycles at 20
       MHz is only 0.77 count.
     - major
     - Slip resolved to one reference cycle from fb2 and clk_fbc, and FAIL when it keeps
       growing. Built into the logic.
     - The logic bench's pinned loop 20 MHz short and reference 70 MHz above the top band
       at 1.14 V, both ending in cal_fail with lock never high, and fault_logic, which
       removes the slip rule.
   * - C3
     - No tuning margin is left for supply and temperature drift after the band search.
     - major
     - The drift budget, the fixes of R11 and R18, and a second search after a failed
       relock in auto mode.
     - The drift run at each process corner (``doc/drift.rst``), outside CI, and the logic
       bench's drifting case.
   * - C4
     - A RATE write during a rate change has no defined result.
     - minor
     - The target rate is latched when a change starts, and another change starts at its
       end when RATE differs. STATUS.busy is high during a change. Built into the logic.
     - The logic bench's case that writes RATE during each step of a change.
   * - C5
     - A static phase offset inflates the denominator of the model agreement, so 27 %
       disagreement reads 20 %.
     - major
     - Each run's settled mean is subtracted before the rms values, and the offset
       difference is printed on its own.
     - Row model_agreement from the loop bench at every corner (met: 8.0 % at typical,
       13.8 % at slow, 17.2 % at fast), with the offset difference printed beside it.
   * - P1
     - ambrate_analog brought out neither vwin nor fb2, so the logic could not lock on a chip.
     - blocker
     - Both are pins of ambrate_analog and ambrate_loop.
     - ``tests/test_analog_ports.py``, which compares the logic's pins with both tops'.
   * - P2
     - The two Metal3 bars of each multi-finger row of the oscillator faced each other across
       0.21 um although both are wider than 0.39 um (16 M3.e pairs), and the kit's deck
       reports no pair of two wide lines.
     - blocker
     - The bars face each other across 0.24 um, and ``layout/wide_spacing.py`` checks the
       wide-line spacing rules on the drawn GDS.
     - ``make layout-rules`` in CI, which fails on any pair.
