Loop model and its fit
======================

The edge model (``ambrate/model.py``) advances the detector, pump, filter and
oscillator from one edge to the next. Its parameters come from block benches that
``benches/loop.py`` runs at the same corner, on the same netlists that the rest of
sign-off simulates. The script is two sign-off benches. ``loop.py model`` measures the
blocks, writes ``fit.json`` into its run folder and runs the model. ``loop.py loop``
measures the blocks again (benches share no results), then runs the settling run, the
ten transistor cycles and the comparison with the model.

Block measurements
------------------

Every deck is a plain ngspice file under ``benches/``. The script only sets its
parameters and reads what it wrote.

.. list-table::
   :header-rows: 1

   * - Fit field
     - Deck
     - How it is measured
   * - ``pump_vctrl``, ``pump_up_a``, ``pump_down_a``
     - ``fit_pump.sp``
     - DC sweep of vctrl from 0.1 V to vdd - 0.1 V in 20 mV steps, one pump held up and
       one held down at trim 3, each on its own bias cell
   * - ``reset_s``, ``detector_offset_s``
     - ``fit_detector.sp``
     - two detectors, each with its pump and bias cell, into vctrl held at vmid, with fb
       10 ps late and 10 ps early, driven as in the settling run with a counting stage on
       each clock; net charge of the eighth cycle, after the pump's inner nodes have
       settled, the error at the detector's pins, and the overlap of the up and down pulses.
       The fb source rises from 20 to 80 % as fast as fb does in the chain run below
   * - ``r_ohm``, ``c1_f``, ``c2_f``
     - ``fit_filter.sp``
     - the filter with its own and the pump's wiring and the oscillator's varactor branch,
       started 15 mV below the lock point and charged by 2 uA for 200 ns after a 5 ns
       wait; R, C1 and C2 are fitted to vctrl and the inner node, so C2 holds the
       varactors at the lock point
   * - ``band_coefficients``
     - ``oscillator.sp`` (through ``ambrate.tuning``)
     - see below
   * - ``divider_delay_s``, ``tap_delay_s``
     - ``oscillator.sp`` with the whole chain
     - sum of the stage delays from a tank rising edge to fb, and to the divider node
       that feeds each tap buffer
   * - ``bias_start_s``, ``vco_start_s``
     - ``fit_start.sp``, then ``fit_start_vco.sp`` (through ``ambrate.startup``)
     - bias_en at 0.2 ns with the pump as the bias cell's load, run to 1.65 us (the
       sequencer's BIAS state) at a 1 ns step; iref_cp within 5 % of its final value.
       The second run starts from the node voltages at 1.65 us, raises vco_en with a 2 fC
       kick and runs 30 ns at the 4 ps step; the time until every cycle's amplitude stays
       within 2 % of the mean over the last 3 ns

The mux delay (``mux_delay_s``) is not measured yet and is written as zero, and the tap
delays stop at the divider node, so they leave out the tap buffer itself.

The static offset is the phase error (fb minus reference) at which the pump's net
charge a cycle is zero. The charge is linear in the error near zero, so it is
interpolated from the two detectors. The detector's gain found on the way must be
positive, or the bench stops with a wrong-sign error.

The band is chosen by ``ambrate.tuning.search_band``, which runs the logic's
successive approximation on the oscillator deck with vctrl at vmid. The tuning curves
then come from six oscillator points: the chosen band at vmid and at 0.1 V and 0.25 V
either side of it, and a band six codes away at vmid. Lock lands within 0.22 V of vmid,
and the points stay off 0.3 V, where the fast corner's varactors can stop the oscillator
deck's time step. One over f squared is
fitted as linear in the code (a binary bank of equal unit capacitors) plus a quadratic
in vctrl (the varactor), and every band is written as a cubic in vctrl. The next band
is measured at vmid and printed as ``model.fit_check_mhz``, the model's error there.
Every frequency is read with the 4 ps maximum step of ``ambrate.plan.MAX_STEP``, from
2.5 to 4 ns of the run, once the tank amplitude has settled.

The tank's start lifts vctrl by 15 to 30 mV and moves the varactor gates, vb, the tail's
cascode bias and iref_vco, which take 20 to 200 ns to come back. Two runs at vmid in the
chosen band come first. The first, from the operating point, gives each of those nodes'
shift, and the second, started from the presets that the first gives, refines them.
Every later oscillator run presets the nodes by ``.ic`` so that they start where the
running oscillator holds them, and each point is placed at its effective control
voltage: the mean vctrl over the read cycles less the gates' mean offset from vb. The
loop bench's ten cycles start the whole deck from the same presets, interpolated to the
lock voltage (``model.start_vstep_mv`` prints vctrl's rise there). The failure note on
the current into vctrl gives the reasons.

vco_fast is low in these runs, so the oscillator's filtered varactor bias (vbq) and tail
mirror gate (irefq) hold their start through them. The operating point would leave them
on the presets of vb and iref_vco, so both are preset as well, at the running means of
vb and iref_vco that the first run gives (``filtered_presets`` in ``benches/loop.py``).

Bandwidth and peaking
---------------------

``ambrate/transfer.py`` computes the linear loop: Icp Kvco Z(s) / (N s) with the
detector's half-period delay, where Kvco and Icp are taken at the lock point of the
chosen band (the vctrl where its curve meets 4976.64 MHz, and the mean of the up and
down currents there). Bandwidth is the last -3 dB crossing of the closed loop and
peaking its highest gain. The edge model's own response to a 100 ps phase step is
compared with the linear one by the agreement rule below and printed as
``model.linear_agreement_pct``. The linear response is stepped from the edge model's
own settled error, because the linear loop has no static offset.

Cold start runs the logic's cocotb bench around the model on ``fit.json``
(``ambrate.model.cold_start``) and prints ``model.cold_lock_us``. The start-up run is
split at vco_en, because a step long enough to cover the bias cell's 1.65 us stops the run
once the tank swings. The bias part's 1 ns step was compared with 100 ps in one-off runs of
the model bench's own decks (schematic, 2026-12-21): bias start 438.1 against 438.6 ns at
slow, 118.0 against 117.2 ns at fast and 227.9 against 226.9 ns at typical; no node of
the state at 1.65 us differed by more than 0.15 mV, and the oscillator part run from
either state at slow started within one tank cycle (3.42 against 3.62 ns). The bias part
took 13 CPU s instead of 99.

Both parts of the start-up run hold vco_fast high, as the sequencer does through BIAS
and START, so ``vco_start_s`` is the start of an oscillator enabled with its bias
filters shorted. The edge model keeps the time at which the oscillator's filtered
nodes (the tail mirror's gate and the varactor bias) have settled:

* with vco_fast high at the bias enable, they settle with the bias (``bias_start_s``);
* with vco_fast low there, or dropped before they have settled, they need
  ``ambrate.model.FILTER_SETTLE_S`` from the later of that moment and the bias start;
* a rising vco_fast lets them settle with the bias from then on;
* a bias disable discharges them.

The oscillator starts ``vco_start_s`` after the latest of its enable, the bias and the
filters. A tank that already runs keeps running when vco_fast changes, because the
nodes then move by millivolts only. FILTER_SETTLE_S (20 us) comes from the bias part of
the start-up run at typical with vco_fast held low, run on its own to 25 us on the
schematic of commit f54e3ae. The filtered varactor bias (vbq) came within 5 mV of its
settled 1.152 V 19.1 us after the bias enable and the filtered tail gate (irefq) within
5 mV of 0.469 V after 11.2 us, because MP2 alone charges the varactor filter through its
200 kOhm. With vco_fast high both were within 5 mV by 1.3 us.

Pump window and long runs
-------------------------

The model gives the logic vwin as the pump's window comparator would. vwin is 1 while
vctrl lies between 0.28 V and vdd - 0.28 V (``ambrate.model.vwin``, with vdd from the
fit), and 0 until the bias has started. The comparator is taken as instant, with no
offset or hysteresis. vctrl is the node on C2, which the pump's pulses move, so near a
threshold vwin can drop for a fraction of a ns in each reference cycle. The model
checks the window at the end of every step (at most 0.2 ns apart while the pump runs)
and hands each change to the harness as an event, which drives the logic's vwin input
at that time.

Tuning curves stay clipped at the fit's ``vctrl_low`` and ``vctrl_high`` (0.3 V and
vdd - 0.3 V), so a loop pushed past them loses frequency control before vwin falls. A
case that needs a curve that goes on tuning past the window widens the two limits of
its fit.

Two controls serve long cases.

* ``ramp`` moves every band's curve from its own to another fit's, linearly in time
  over a given duration, with the electrical part of the fit (pump, filter, vdd)
  unchanged. The logic bench ramps from the fast fit's curves to the slow fit's.
* ``Loop.coast`` moves a settled loop on by whole clk_log cycles without stepping it.
  The oscillator is taken as exactly on frequency, so every clock keeps its level and
  its phase to the reference, and vctrl stays where it is. The harness runs the
  logic's three clocks in the simulator meanwhile, at those phases and at periods
  rounded to 1 fs, and fails the case if lock, alarm or any control of the logic
  changes. ``coast`` refuses a loop that is held, pinned, drifting, ramping, in bypass,
  without its reference or more than 100 kHz off it.

After a coast of 160 cycles the next 24 clock edges agree with those of the same loop
stepped through that time within 2 ps (``tests/test_model.py``).

Agreement on the phase step
---------------------------

Both runs start at the same band and vctrl with the same initial phase error, and the
detector phase error is taken once a reference cycle. Each run's own settled mean (the
mean over its last 50 cycles) is subtracted from its phase error before the rms values
are taken, because a static offset common to both runs cancels in the numerator but
inflates the denominator. With a 12.5 ps offset over 389 cycles a 27 % disagreement on
the step would otherwise read 20 %.

Agreement is the rms of the model's error minus the transistors', over the rms of the
transistors', from the step to the end of the run, with both offsets removed. The
difference of the two static offsets is printed as ``loop.offset_difference_ps``.

Results
-------

Figures from ``signoff sim signoff/ambrate.toml model --corner CORNER`` on the schematic
netlists of 2026-12-21 (the oscillator as changed up to commit d3c8d9f), model rows
read from the model fitted at that corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band, lock vctrl
     - Kvco, Icp at lock
     - R, C1, C2
     - Bandwidth
     - Peaking
     - Edge model against linear
     - CPU
   * - typical
     - 10, 0.621 V
     - 313 MHz/V, 84.4 uA
     - 13.89 kOhm, 40.0 pF, 1.72 pF
     - 2.67 MHz
     - 1.11 dB
     - 4.9 %
     - 260 s
   * - slow
     - 14, 0.548 V
     - 341 MHz/V, 72.3 uA
     - 15.58 kOhm, 44.0 pF, 1.89 pF
     - 2.82 MHz
     - 0.93 dB
     - 4.9 %
     - 253 s
   * - fast
     - 4, 0.659 V
     - 294 MHz/V, 99.4 uA
     - 12.40 kOhm, 36.0 pF, 1.55 pF
     - 2.62 MHz
     - 1.30 dB
     - 5.1 %
     - 245 s

Cold start, from the same bench on commit e135a31 with the oscillator's start-up path
(schematic, ``--out build/signoff/coord_model_CORNER``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - Bias start
     - Oscillator start
     - Cold start to lock
     - Bandwidth, peaking
     - CPU
   * - typical
     - 10
     - 227 ns
     - 8.6 ns
     - 31.9 us
     - 2.66 MHz, 1.11 dB
     - 504 s
   * - slow
     - 15
     - 439 ns
     - 3.6 ns
     - 31.9 us
     - 2.83 MHz, 0.93 dB
     - 447 s
   * - fast
     - 3
     - 117 ns
     - 12.4 ns
     - 31.9 us
     - 2.49 MHz, 1.34 dB
     - 500 s

The same bench on commit 6dbfed1, with the oscillator's bias filters and vco_fast
(schematic, ``--out build/signoff/h1_model_CORNER``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - Bias start
     - Oscillator start
     - Cold start to lock
     - Bandwidth, peaking
     - CPU
   * - typical
     - 9
     - 227 ns
     - 2.6 ns
     - 31.9 us
     - 2.69 MHz, 1.10 dB
     - 175 s
   * - slow
     - 13
     - 437 ns
     - 2.4 ns
     - 31.9 us
     - 2.82 MHz, 0.93 dB
     - 167 s
   * - fast
     - 2
     - 117 ns
     - 3.6 ns
     - 31.9 us
     - 2.51 MHz, 1.33 dB
     - 200 s

The oscillator starts three to four times sooner than on commit e135a31, with vb and
the tail mirror's gate both settled at the enable. Which of the changes in the cell
gives most of that was not looked into.

The cold start comes out the same at every corner. The logic's fixed waits and count
windows set it, and the bias and oscillator start times fit inside its BIAS and START
waits.

``make gain-spread`` runs the bench at fast and recomputes the linear loop with Kvco
scaled by 0.72 and Icp by 0.95. On the fast fit above (Kvco 202 MHz/V, Icp 94.5 uA after
scaling) it gave 1.71 MHz and 1.73 dB. Since C2 holds the oscillator's varactors and its
wiring on vctrl (design review R33), the same scaling of the model bench's fast fit
(Kvco 200 MHz/V, Icp 94.5 uA after scaling; ``benches/gain_spread.py`` on a model bench run
at fast of the tree of commit 0d42dbf with the wiring added to ``spice/varactors.spice``)
gives 1.75 MHz and 1.96 dB, both still within the loop rows, with 0.04 dB of peaking to
spare. The varactors alone gave 1.74 MHz and 1.91 dB.

The loop bench's comparison with the settling run is recorded in the failure note on the
model's agreement: 7.1 % at slow, 25.9 % at typical and 27.4 % at fast, against 20 %.
