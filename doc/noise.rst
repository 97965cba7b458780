Jitter estimate
===============

The noise bench (``benches/noise.py``) estimates the integrated jitter of the 1244.16 MHz
output from 10 kHz to 77.76 MHz at typical, on the schematic netlists of the leaf cells with
their estimated wire loads. Every figure here is an estimate. The reference is taken as
noiseless and the supply as quiet. The bench adds the oscillator, the pump and the loop
filter so far. The detector, the dividers in the loop and the output path are not built yet
(see below), so its total is a lower bound on the row's.

The script fits the loop's blocks at the corner as the loop bench does
(``fit_corner`` of ``benches/loop.py``, without the start-up run), writes ``fit.json`` into its
run folder, and takes Icp and Kvco at the lock point, with R, C1 and C2, into
``ambrate.transfer.LoopGain``. Each source is turned into phase noise at the oscillator, shaped
by the loop, divided by 4 to the output and integrated by ``ambrate.noise``.

Oscillator
----------

The impulse sensitivity function (ISF) comes from one transient of ``benches/noise_isf.sp``,
the oscillator deck's tank, coil, bias cell and divider load with a 1 ps maximum step (200 steps
a cycle). The tank starts from the fit's presets at the lock point, and from 2.6 ns on it takes
20 kicks of 10 fC each, into tankp and out of tankn, spaced 6.05 cycles apart, so that each
kick lands a twentieth of a cycle later than the one before. A kick moves the zero crossings
by a step at once and by a tail that settles over about two cycles as the disturbed amplitude
recovers (AM to PM conversion). ``noise.kick_shifts`` therefore fits every rising crossing at
once by a cubic drift in time and, for each kick, a step and an exponential tail with one
common time constant. The shift that a kick leaves is step plus tail, and a positive shift is an
advance. A Fourier series to the third harmonic through the 20 shifts gives the ISF in rad/C,
its mean and its rms.

The device noise comes from ``benches/noise_vco.sp``. The tank nodes are held through
noiseless 1 Ohm ties at the voltages of eight equally spaced phases of a settled cycle, and
``.noise`` (KLU off) reads the short-circuit noise current of the oscillator and bias cell
between them. The coil is run on its own, because it would short the held nodes. At each bias
point an AC probe at the tail gives the sign in which the pair hands the tail's current to
the tank. The spectrum alone does not show that sign, and without it the tail's flicker
cancels between the two halves of the cycle.

The phase noise follows Hajimiri and Lee with a cyclostationary weighting: at each bias point
the ISF is weighted by the noise current's amplitude and sign there. Noise near the carrier
and its harmonics passes through the varying part of the weighted ISF, and noise at the
offset (flicker) through its mean. The free-running phase noise is then high-passed by the
loop, 1 - H(f).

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

Figures from ``signoff sim build/noise/ambrate_noise.toml noise --corner typical -j 1 --out
build/signoff/h9_noise`` on the schematic netlists of commit bfff444, typical corner:

.. list-table::
   :header-rows: 1

   * - Source
     - Figure
     - Jitter, 10 kHz to 77.76 MHz
     - Plan's budget
   * - oscillator
     - ``noise.jitter_vco_ps``
     - 2.30 ps
     - 0.15 ps
   * - pump
     - ``noise.jitter_pump_ps``
     - 0.22 ps
     - 0.25 ps
   * - loop filter R
     - ``noise.jitter_filter_ps``
     - 0.14 ps
     - 0.12 ps
   * - detector and dividers in the loop
     - none, not built
     -
     - 0.10 ps
   * - output path
     - none, not built
     -
     - 0.60 ps
   * - root sum of squares of the above
     - ``noise.jitter_rms_ps``
     - 2.32 ps
     - 0.70 ps

The jitter row allows 1.5 ps, so the estimate misses it on the oscillator alone
(``doc/failures/vco-tail-flicker.md``). The same run gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - ISF mean and rms (``isf_mean_rad_per_pc``, ``isf_rms_rad_per_pc``)
     - -0.029 and 0.945 rad/pC
   * - rms of the 20 shifts about the fitted ISF
     - 0.136 rad/pC
   * - free-running phase noise at 4985.1 MHz, 100 kHz and 1 MHz
     - -59.6 and -86.0 dBc/Hz
   * - output phase noise, 100 kHz and 1 MHz
     - -105.9 and -102.3 dBc/Hz
   * - closed-loop bandwidth of the fit
     - 2.66 MHz
   * - CPU
     - 442 s of one core (fit 253 s, ISF transient 176 s, the two ``.noise`` decks 8 s)

The bench took 442 s against the plan's 6 minutes. The fit alone takes 253 s, and the kicked
transient 176 s. The phase noise by source is ``doc/plots/phase_noise_typical.png``, written
by the run into its folder and copied from there.

The oscillator's flicker
------------------------

The oscillator's figure comes almost entirely from flicker of the tail current, upconverted
through the ISF's mean as weighted by the pair's switching. A ``.noise`` summary of a copy of
``noise_vco.sp`` from 10 kHz to 100 kHz, at the bias point where tankp is highest, put 82 % of
the noise power
on the flicker of the tail mirror's reference device (XM4 of the vco cell, 2 um by 0.5 um,
mirrored 300 times into XM14), and most of the rest on the bias cell's XM1 and XM3.

As a check of the upconversion, the frequency pushing was measured by hand on
``noise_isf.sp`` in band 10 with no kicks, a 4 ps step, 4 ns runs, vctrl driven at 0.636 V and
the slow nodes preset as in a loop bench run at typical, once as is and once with 60 uA (1 % of
the tail) added to the tail by ``tail_extra``. The frequency fell by 4.26 MHz, -71 MHz/mA. The
bench's weighted ISF mean implies -50 MHz/mA, of the same sign, so its figure is, if anything,
low by some 3 dB in the flicker region.

Not built yet
-------------

- Detector and dividers in the loop (pfd, cml_div2 and the tspc_div2 stages to fb): edge noise
  from ``.noise`` and slope. The TSPC stages have no DC operating point at mid-swing, so they
  need a deck of their own. The bench prints no figure for them and says so on stderr.
- Output path (tap buffer, rate mux and output driver into the pad): edge noise from
  ``.noise`` and slope, not filtered by the loop. The same applies.
- The direct frequency modulation of the varactors by the noise of vb and of the varactor
  gates' bias is not counted. Only currents into the tank are.

The first and the last kick read about 0.3 rad/pC either side of the curve through the
others, where the cubic drift fits the ends of the run least well. Both stay in the Fourier
fit. Left out by hand from the same run's shifts, they move the ISF's mean and rms by less than
0.01 rad/pC and halve the scatter. A drift of degree 5 or 7 in place of the cubic made the
steps trade off against the drift and the scatter grow.

Running the bench
-----------------

The noise bench is kept out of CI for now. The trial configuration
``build/noise/ambrate_noise.toml`` includes ``signoff/ambrate.toml`` and adds only the bench:

.. code-block:: toml

   include = "signoff/ambrate.toml"

   [[bench]]
   name = "noise"
   command = "python3 benches/noise.py"
   cell = ["pfd", "cp", "lpf", "vco", "cml_div2", "tspc_div2", "tapbuf", "bias"]
   minutes = 30
