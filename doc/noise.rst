Jitter estimate
===============

The noise bench (``benches/noise.py``) estimates the integrated jitter of the 1244.16 MHz
output from 10 kHz to 77.76 MHz at typical, on the schematic netlists of the leaf cells with
their estimated wire loads. Every figure here is an estimate. The reference is taken as
noiseless and the supply as quiet. The bench adds the oscillator, the direct FM of the
varactors' gate bias, the pump and the loop filter so far. The detector, the dividers in the
loop and the output path are not built yet (see below), so its total is a lower bound on the
row's.

The script fits the loop's blocks at the corner as the loop bench does
(``fit_corner`` of ``benches/loop.py``, without the start-up run), writes ``fit.json`` into its
run folder, and takes Icp and Kvco at the lock point, with R, C1 and C2, into
``ambrate.transfer.LoopGain``. Each source is turned into phase noise at the oscillator, shaped
by the loop, divided by 4 to the output and integrated by ``ambrate.noise``.

Oscillator
----------

The impulse sensitivity function (ISF) comes from one transient of ``benches/noise_isf.sp``,
the oscillator deck's tank, coil, bias cell and divider load with a 1 ps maximum step (200 steps
a cycle), with vco_fast low as in the running state. The tank starts from the fit's presets at
the lock point, the filtered tail gate (irefq) and varactor bias (vbq) included, and from
2.6 ns on it takes 20 kicks of 10 fC each, into tankp and out of tankn, spaced 6.05 cycles
apart, so that each kick lands a twentieth of a cycle later than the one before. A kick moves
the zero crossings by a step at once and by a tail that settles over about two cycles as the
disturbed amplitude recovers (AM to PM conversion). ``noise.kick_shifts`` therefore fits every
rising crossing at once by a cubic drift in time and, for each kick, a step and an exponential
tail with one common time constant. The shift that a kick leaves is step plus tail, and a
positive shift is an advance. A Fourier series to the third harmonic through the 20 shifts
gives the ISF in rad/C, its mean and its rms.

In the first bench's run (commit bfff444), the first and the last kick read about 0.3 rad/pC
either side of the curve through the others, where the cubic drift fits the ends of the run
least well. Both stay in the Fourier fit. Left out by hand from the same run's shifts, they
move the ISF's mean and rms by less than 0.01 rad/pC and halve the scatter. A drift of degree 5
or 7 in place of the cubic made the steps trade off against the drift and the scatter grow.

The device noise comes from ``benches/noise_vco.sp``. The tank nodes are held through
noiseless 1 Ohm ties at the voltages of 32 equally spaced phases of a settled cycle, and
``.noise`` (KLU off) reads the short-circuit noise current of the oscillator and bias cell
between them. The coil is run on its own, because it would short the held nodes. At each bias
point an AC probe at the tail gives the gain with which a change of the tail current reaches
the tank, as a current into tankp and out of tankn. Where the pair is switched the gain is
plus or minus 0.5, and it passes through zero within a thirty-second of a cycle at each
crossing, which is why 32 points are taken.

The tank's noise at an offset is split in two (``noise.tail_referred``). Where the gain is at
least half its largest value, nearly all of the noise comes through the tail, so the least of
noise over gain squared there is the tail's own noise current. What this does not explain at
a point is the devices' own noise there (the pair near the crossings, the varactors, the bank).

The phase noise follows Hajimiri and Lee (``noise.oscillator_phase_psd``):

- Noise near the carrier and its harmonics passes through the varying part of the ISF,
  weighted at each point by the noise's amplitude.
- The tail's noise reaches the tank through the gain at every point, so at the offset it
  passes by the frequency pushing, K squared times the tail's noise over f squared.
- A device's own noise current keeps its direction through the cycle, so what is left passes
  through the ISF's mean weighted by its amplitude at each point.

The free-running phase noise is then high-passed by the loop, 1 - H(f).

Pushing
~~~~~~~

The ISF gives the pushing through its DC term taken with the gains, the mean over the points of
ISF times gain, over 2 pi. A pushing run gives it directly: the same kicked deck with no kicks,
60 uA (1 % of the tail) added at the tail from 4.6 ns to 8.6 ns, and the frequency read from the
rising zero crossings from 2.6 to 4.6 ns, 6.1 to 8.6 ns and 10.1 to 12.6 ns, the middle span
against the mean of the other two so that a slow drift cancels (``noise.pushing_run``). The
estimate takes the pushing run's figure for the tail's noise, because that run measures the
tank's response to a slow change of the tail current directly. The ISF's DC term is printed
beside it, and so is the oscillator's jitter with that term in place of the run's figure
(``noise.jitter_vco_isf_ps``).

Varactor bias
-------------

The varactors' gates (vgp, vgn) are biased from the filtered vb through RB1 and RB2, and their
sources and drains sit on vctrl. At each bias point ``noise_vco.sp`` also runs ``.noise`` of the
mean of the two gates, formed by noiseless controlled sources, and the bench averages the
spectra over the points. The varactors see the gate less vctrl, so the gates should move the
frequency by about -Kvco. The gain is measured (``noise.node_gain``): the kicked deck with no
kicks runs to 4.6 ns with vgp, vgn and vbq preset 20 mV high, and its frequency from 2.6 to
4.6 ns is compared with the pushing run's over the same span. The gates settle towards vbq over
some 200 ns and vbq towards vb over 2 us, so the step holds through the run. The gates' noise
passes as frequency noise, the gain squared times its density over f squared, and is
high-passed by the loop as the oscillator's own noise is.

Loop blocks
-----------

``benches/noise_loop.sp`` holds the pump on its own bias cell with vctrl held at the lock
voltage through a noiseless 1 Ohm tie, and runs ``.noise`` with the pump up, down and off.
In lock each side is on for the detector's reset pulse, and up also for the static offset
when fb lags, which gives shares of 3.0 % up and 3.2 % down at typical. A state's flicker
passes by the square of its share, because the pump gates it, and its white noise passes by the
share, because it folds back from every harmonic of the reference
(``noise.gated_psd``). The pump's current reaches the oscillator through the closed loop,
2 pi N H(f) / Icp.

The same deck runs ``.noise`` of the filter alone on an unloaded vctrl, which gives R's
noise through the C1 and C2 divider. It reaches the oscillator through Kvco / f and 1 - H(f).

Results
-------

The filtered oscillator's figures come from ``signoff sim build/h4/ambrate_noise.toml noise
--corner typical --samples 0 --out build/signoff/h4_noise_typical``, run in a clean export of
commit 89c9aa2, whose oscillator has the tail gate and the varactor bias filtered (from commit
e9c65f8 on). The figures before the filter come from the same bench on the oscillator of commit
aeb3cd9, run in a clean export of that commit with the bench's files of 89c9aa2 copied in,
vco_fast taken out of the two oscillator decks and vbq out of the nodes that the gates' run
raises (``--out build/signoff/h4_noise_prefilter``). Both are schematic runs at typical.

.. list-table::
   :header-rows: 1

   * - Source
     - Figure
     - Filtered, 89c9aa2
     - Before the filter, aeb3cd9
     - Plan's budget
   * - oscillator
     - ``noise.jitter_vco_ps``
     - 1.05 ps
     - 3.22 ps
     - 0.15 ps
   * - of which the tail's noise
     - ``noise.jitter_vco_tail_ps``
     - 1.05 ps
     - 3.22 ps
     -
   * - of which noise near the carrier
     - ``noise.jitter_vco_carrier_ps``
     - 0.085 ps
     - 0.081 ps
     -
   * - of which the devices' own noise
     - ``noise.jitter_vco_rest_ps``
     - 0.006 ps
     - 0.003 ps
     -
   * - varactor bias, direct FM
     - ``noise.jitter_varactor_bias_ps``
     - 0.079 ps
     - 0.135 ps
     -
   * - pump
     - ``noise.jitter_pump_ps``
     - 0.22 ps
     - 0.22 ps
     - 0.25 ps
   * - loop filter R
     - ``noise.jitter_filter_ps``
     - 0.14 ps
     - 0.14 ps
     - 0.12 ps
   * - detector and dividers in the loop
     - none, not built
     -
     -
     - 0.10 ps
   * - output path
     - none, not built
     -
     -
     - 0.60 ps
   * - root sum of squares of the above
     - ``noise.jitter_rms_ps``
     - 1.09 ps
     - 3.24 ps
     - 0.70 ps

The same runs gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Filtered, 89c9aa2
     - Before the filter, aeb3cd9
   * - pushing from the ISF's DC term (``pushing_isf_mhz_per_ma``)
     - -51.2 MHz/mA
     - -52.3 MHz/mA
   * - pushing run (``pushing_run_mhz_per_ma``)
     - -70.8 MHz/mA
     - -69.3 MHz/mA
   * - run over ISF (``pushing_ratio_db``)
     - 2.8 dB
     - 2.4 dB
   * - oscillator with the ISF's DC term in place of the run (``jitter_vco_isf_ps``)
     - 0.76 ps
     - 2.43 ps
   * - ISF mean and rms (``isf_mean_rad_per_pc``, ``isf_rms_rad_per_pc``)
     - -0.032 and 0.936 rad/pC
     - -0.029 and 0.945 rad/pC
   * - rms of the 20 shifts about the fitted ISF
     - 0.140 rad/pC
     - 0.136 rad/pC
   * - gates' gain (``gate_gain_mhz_per_v``), and over Kvco at the lock point
     - -290.3 MHz/V, -0.92
     - -288.0 MHz/V, -0.92
   * - free-running phase noise at 4985.2 MHz, 100 kHz and 1 MHz
     - -58.3 and -93.0 dBc/Hz
     - -56.7 and -83.0 dBc/Hz
   * - output phase noise, 100 kHz and 1 MHz
     - -104.6 and -109.1 dBc/Hz
     - -103.0 and -99.4 dBc/Hz
   * - closed-loop bandwidth of the fit
     - 2.69 MHz
     - 2.66 MHz
   * - CPU of one core
     - 298 s
     - 271 s

With the filter the estimate meets the 1.5 ps of the jitter row without the detector, the
dividers and the output path. Their budgets of 0.10 and 0.60 ps would bring it to about 1.26 ps,
above the 1.2 ps of the stretch row. The oscillator's figure is still seven times its budget.

The first bench read 2.32 ps in all, 2.30 ps from the oscillator, on commit bfff444. It weighted
each bias point by the tail probe's sign alone and the whole of the tank's noise there by the
ISF's DC term. The present bench gives 2.43 ps for that oscillator with the ISF's DC term, and
3.22 ps with the pushing run's figure, 2.4 dB above the term. Eight bias points had put the
term at -49.6 MHz/mA, because the crossings, where the pair hands the tail over, fell between
them.

The filtered run's CPU of 298 s splits into 119 s for the fit, 91 s for the kicked transient,
46 s for the pushing run, 19 s for the gates' run, 19 s for the 32 bias points and 2 s for the
pump and filter deck. The bench of commit 3387af9, without the gates' run and with -Kvco as the
gates' gain, took 243 s on the filtered oscillator and gave the same figures but 0.086 ps for
the varactor bias. Its kicked transient took 79 s against 91 s here, so the machine's load
moves the CPU figures by some 15 %. The phase noise by source is
``doc/plots/phase_noise_typical.png``, written by the filtered run into its folder and copied
from there.

The oscillator's flicker
------------------------

Before the filter, the oscillator's figure came almost entirely from flicker of the tail
current. A ``.noise`` summary from 10 kHz to 100 kHz at the bias point where tankp is highest,
on a copy of ``noise_vco.sp`` in the first bench's run (commit bfff444), put 82 % of the noise
power on the flicker of XM4 of the vco cell (2 um by 0.5 um, mirrored 300 times into XM14), and
most of the rest on the bias cell's XM1 and XM3.

The filter (200 kOhm of rppd and 10 pF of cap_cmim between XM4 and XM14's gate) lowers the
free-running phase noise by 10 dB at 1 MHz, where the loop no longer holds it, and by 1.6 dB at
100 kHz, which lies near the filter's corner. A ``.noise`` summary from 1 to 10 MHz at the bias
point a quarter cycle after the rising crossing, on a copy of ``noise_vco.sp`` with the bias
points of the filtered run on commit 3387af9 (the same as on 89c9aa2), split what is left as
follows:

.. list-table::
   :header-rows: 1

   * - Devices
     - Share of the tank's noise power, 1 to 10 MHz
   * - cascode bias of the vco cell (XM6 to XM9)
     - 42 %
   * - bias cell (mostly XM3 and XM1)
     - 32 %
   * - XM4
     - 12 %
   * - the filter's four rppd segments (XRT1 to XRT4)
     - 12 %
   * - XM14
     - 3 %

XM6 to XM9 set the cascode's gate (vcasc), and XM6's gate sits on iref ahead of the filter, so
the bias cell's and XM4's noise reach the tail through vcasc as well. Filtering vcasc, or
giving it a larger capacitor, is the next step on the oscillator's figure.

Not built yet
-------------

- Detector and dividers in the loop (pfd, cml_div2 and the tspc_div2 stages to fb): edge noise
  from ``.noise`` and slope. The TSPC stages have no DC operating point at mid-swing, so they
  need a deck of their own. The bench prints no figure for them and says so on stderr.
- Output path (tap buffer, rate mux and output driver into the pad): edge noise from
  ``.noise`` and slope, not filtered by the loop. The same applies.
- The drawn oscillator. The bench has not run on its extraction. On the merged extraction of
  the layout of commit c5a6076 (``make layout``, ``make extract``), run through
  ``build/h4/ambrate_noise_extracted.toml``, the fit's first band run finds no operating point,
  because net a_n7750_1600# of the extraction has only capacitors on it. The extraction also
  keeps no names for the inner nets that the decks probe and preset (tail, vgp, vgn, vb, vbq,
  vcasc, irefq), so the layout needs labels on them first.
- Slow and fast, which the row does not ask for.

Running the bench
-----------------

The noise bench is kept out of CI for now. A trial configuration under ``build/`` (the runs
above used ``build/h4/ambrate_noise.toml``) includes ``signoff/ambrate.toml`` and adds only the
bench:

.. code-block:: toml

   include = "signoff/ambrate.toml"

   [[bench]]
   name = "noise"
   command = "python3 benches/noise.py"
   cell = ["pfd", "cp", "lpf", "vco", "cml_div2", "tspc_div2", "tapbuf", "bias"]
   minutes = 30

For the drawn oscillator, the same file with a ``[[cell]]`` entry for vco that gives its
``layout`` and ``extracted`` netlist makes signoff run the bench on the extraction.
