Jitter estimate
===============

The noise bench (``benches/noise.py``) estimates the integrated jitter of the 1244.16 MHz
output from 10 kHz to 77.76 MHz at typical. It runs on the oscillator's merged extraction and
on the schematic netlists of the other leaf cells with their estimated wire loads. Every figure
here is an estimate. The reference is taken as noiseless and the supply as quiet. The bench
adds six sources, each printed as a figure of its own: the oscillator, the direct FM of the
varactors' gate bias, the pump, the loop filter, the detector with the dividers in the loop,
and the output path. ``noise.jitter_rms_ps`` is their root sum of squares.

The script fits the loop's blocks at the corner as the loop bench does
(``fit_corner`` of ``benches/loop.py``, without the start-up run), writes ``fit.json`` into its
run folder, and takes Icp and Kvco at the lock point, with R, C1 and C2, into
``ambrate.transfer.LoopGain``. Each source is turned into phase noise at the output, shaped
by the loop where the loop sees it, and integrated by ``ambrate.noise``.

Oscillator
----------

The impulse sensitivity function (ISF) comes from one transient of ``benches/noise_isf.sp``, the
oscillator deck's tank, coil, bias cell and divider load with a 1 ps maximum step (200 steps a
cycle), with vco_fast low as in the running state. The tank starts from the fit's presets at the
lock point, the filtered tail gate (irefq), cascode gate (vcascq) and varactor bias (vbq)
included. From 2.6 ns on it takes 20 kicks of 10 fC each, into tankp and out of tankn, spaced
6.05 cycles apart, so that each kick lands a twentieth of a cycle later than the one before. A
kick moves the zero crossings by a step at once and by a tail that settles over about two cycles
as the disturbed amplitude recovers (AM to PM conversion). ``noise.kick_shifts`` therefore fits
every rising crossing at once by a cubic drift in time and, for each kick, a step and an
exponential tail with one common time constant. The shift that a kick leaves is step plus tail,
and a positive shift is an advance. A Fourier series to the third harmonic through the 20 shifts
gives the ISF in rad/C, its mean and its rms.

In the first bench's run (commit bfff444), the first and the last kick read about 0.3 rad/pC
either side of the curve through the others, where the cubic drift fits the ends of the run
least well. Both stay in the Fourier fit. Left out of the same run's shifts, they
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

The phase noise follows "A General Theory of Phase Noise in Electrical Oscillators" (Hajimiri
and Lee) (``noise.oscillator_phase_psd``):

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

Detector, dividers and output path
----------------------------------

These blocks add timing noise to the edges that pass through them. ``benches/noise_edges.sp``
runs one transient of 1.8 ns at a 4 ps maximum step, which gives every edge of the path ten
steps or more. It holds the divider chain from cml_div2 to fb with the counting stages and the
tap buffers as its loads, the detector with the pump as its load, and the 1244.16 MHz output
path: tap buffer, rate mux and output driver into the pad's 1 pF. A sine of the running tank's
swing (the kicked run's differential peak before the first kick, 1.17 V) through 100 Ohm a
side stands in for the tank, whose own noise is counted above. The TSPC stages of the loop
start low and about to rise, so that the chain ripples up to fb on div2's first rising edge,
and fb rises near 1.2 ns, 90 ps after the reference. The output path starts from the buffer
bench's settled state at 1244.16 MHz (``benches/buffer_states``), whose ``.ic`` lines for the
tap buffer, the mux and the driver the bench includes. Started from DC instead, the mux drops
its enable and passes no edge within the run (``doc/failures/noise-edge-start.md``).

Each block's edge is followed along its nodes, from the edge that the block takes to the edge
that it hands on:

.. list-table::
   :header-rows: 1

   * - Block
     - Nodes along the edge
     - Sampled at
   * - detector, up side
     - refselb, clk_up, qn_up, q_up, up_a, up
     - 155.52 MHz
   * - detector, down side
     - fbselb, clk_dn, qn_dn, q_dn, dn_a, dn
     - 155.52 MHz
   * - cml_div2
     - slave latch (sp less sn), x, x1, x2, div2
     - 155.52 MHz in the loop, 1244.16 MHz at the output
   * - each tspc_div2 stage (div4, div8, div16, fb)
     - y, qb, qi, q of the stage's rising output
     - 155.52 MHz in the loop, 1244.16 MHz at the output for div4
   * - tap buffer
     - aon, gated, slow, restored, slow2, sharp, drive, tap0
     - 1244.16 MHz
   * - rate mux
     - gated_0, muxout
     - 1244.16 MHz
   * - output driver
     - in_b, data, the four gate_p nodes as one, clk_out
     - 1244.16 MHz

``noise.edge_event`` takes the latest whole edge of the run: the last node's crossing of
mid-swing in the edge's direction, and before it each earlier node's latest crossing within
0.5 ns. It gives each crossing's time, slope and swing, and ``noise.snapshot`` every node's
value at that time.

Each crossing is then held in a deck of its own cell: ``noise_tspc.sp``, ``noise_cml.sp``,
``noise_pfd.sp`` and ``noise_output.sp`` (tap buffer, mux and driver). Every output node of the
cell's gates is held at its value at the crossing through a noiseless 1 Ohm tie, and the inputs
stand where they are then. The series nodes of the gates, the tails and mirrors of the CML
divider, the bias cell and the averaging filters find their own operating point, so that their
noise reaches the held nodes. The TSPC stage has no DC operating point at mid-swing, because
its dynamic nodes float, so its deck holds the clock at its value at the crossing and x, y, qb,
qi and q through ties, with the crossing node at mid-swing. The tie's DC current is the drive
that charges the node at the crossing, and ``.noise`` of the tie's voltage gives the node's
short-circuit noise current. A 1 TOhm shunt on every node (``rshunt``) lets the operating
point converge without gmin stepping, which had doubled the output path deck's time.

Noise charge that reaches the node while it swings from the rail to mid-swing, over a window
of swing / (2 slope), moves the crossing by that charge over the drive current. This is the
impulse sensitivity of a switching stage that "Jitter and Phase Noise in Ring Oscillators"
(Hajimiri, Limotyrakis and Lee) derives from the slope of a ring stage's transition, taken
here at one crossing instead of around a ring.
The node is sensitive for the window's share of each sampled period, so, as for the pump,
flicker passes by the square of the share and white noise, which folds back from every
harmonic of the edge rate, by the share (``noise.edge_timing_psd``). A differential pair
crosses as the difference of its two nodes, with the difference of their noise currents, and
the driver's four segments turn on together, so their gates cross as one node with four times
the drive.

Each fb edge carries one edge of every loop block, so their timing noise is sampled at the
reference, and it enters the loop as the reference's would. Timing noise x becomes phase
noise of (2 pi 1244.16 MHz x) squared at the output, low-passed by the closed loop, abs(H(f))
squared (``noise.reference_through_loop``). Each output edge carries one edge of the tap
buffer, the mux and the driver and of the two chain stages ahead of the tap, and their noise
reaches the output unfiltered. cml_div2 and div4 are thus counted twice, which errs high: the
loop in fact removes the part of their slow noise that fb also sees.

Results
-------

Three runs at typical give the figures below, and every one of them is an estimate. The CI run
is ``signoff run signoff/ambrate.toml`` from ``.ci/run`` on commit eb13f4c in a clean clone with
an empty HOME (2026-12-21), and its folder is ``build/signoff/ambrate/spec/noise/typical``. Its
oscillator is the merged extraction with the tail cascode's gate filtered (vcascq, commit
ee41908), and the ISF deck presets vcascq with the other slow nodes. The two earlier runs came
before that filter. The extracted run is ``signoff sim build/h8/ambrate_noise.toml noise
--corner typical --samples 0 --out build/signoff/h8_noise_extracted`` in a clean export of
commit 2c7c25f after ``make netlist layout extract``, so the oscillator is its merged extraction
(``[[cell]]`` vco of ``signoff/ambrate.toml``). The schematic run is the same command (``--out
build/signoff/h8_noise_schematic``) in a clean export of commit b0271eb, whose oscillator is the
schematic of that commit with its estimated tank load in every deck, before the varactor bias
was re-centred on the extraction (commit b3c649c). The two earlier run folders are kept under
``build/signoff/`` with the commit in their names.

.. list-table::
   :header-rows: 1

   * - Source
     - Figure
     - CI, extracted, eb13f4c
     - Extracted, 2c7c25f
     - Schematic, b0271eb
     - Plan's budget
   * - oscillator
     - ``noise.jitter_vco_ps``
     - 0.657 ps
     - 0.956 ps
     - 1.091 ps
     - 0.75 ps
   * - of which the tail's noise
     - ``noise.jitter_vco_tail_ps``
     - 0.653 ps
     - 0.953 ps
     - 1.088 ps
     -
   * - of which noise near the carrier
     - ``noise.jitter_vco_carrier_ps``
     - 0.075 ps
     - 0.075 ps
     - 0.088 ps
     -
   * - of which the devices' own noise
     - ``noise.jitter_vco_rest_ps``
     - 0.002 ps
     - 0.004 ps
     - 0.005 ps
     -
   * - varactor bias, direct FM
     - ``noise.jitter_varactor_bias_ps``
     - 0.082 ps
     - 0.082 ps
     - 0.079 ps
     -
   * - pump
     - ``noise.jitter_pump_ps``
     - 0.211 ps
     - 0.211 ps
     - 0.214 ps
     - 0.25 ps
   * - loop filter R
     - ``noise.jitter_filter_ps``
     - 0.138 ps
     - 0.138 ps
     - 0.140 ps
     - 0.12 ps
   * - detector and dividers in the loop
     - ``noise.jitter_pfd_div_ps``
     - 0.129 ps
     - 0.129 ps
     - 0.130 ps
     - 0.10 ps
   * - output path
     - ``noise.jitter_output_ps``
     - 0.249 ps
     - 0.249 ps
     - 0.249 ps
     - 0.60 ps
   * - root sum of squares of the above
     - ``noise.jitter_rms_ps``
     - 0.762 ps
     - 1.031 ps
     - 1.158 ps
     - 1.0 ps

All three meet the 1.5 ps of the jitter row. The CI run meets the 1.2 ps of the stretch row
with 0.44 ps to spare, and its oscillator now stays inside the budget of 0.75 ps. The
oscillator gives 74 % of the total's square in the CI run, against 86 % in the extracted run of
2c7c25f. The detector and the dividers still miss their budget by 0.03 ps, and the output path
comes in at less than half of its own.

The edge blocks' figures, each integrated at the output on its own, came out the same within
0.001 ps in all three runs, as they should, since none of the changes between them touched
those cells. From the CI run:

.. list-table::
   :header-rows: 1

   * - Block
     - In the loop (``jitter_loop_*_ps``)
     - At the output (``jitter_output_*_ps``)
     - White jitter of one edge, root sum over its nodes
   * - detector, up side
     - 0.062 ps
     -
     - 207 fs
   * - detector, down side
     - 0.063 ps
     -
     - 212 fs
   * - cml_div2
     - 0.058 ps
     - 0.102 ps
     - 190 fs
   * - div4
     - 0.036 ps
     - 0.051 ps
     - 110 fs
   * - div8, div16, fb
     - 0.039, 0.037 and 0.037 ps
     -
     - 125, 122 and 119 fs
   * - tap buffer
     - 
     - 0.188 ps
     - 408 fs
   * - rate mux
     -
     - 0.070 ps
     - 132 fs
   * - output driver
     -
     - 0.091 ps
     - 91 fs

The tap buffer's starved stages set the output path. Its aon and gated nodes cross over
windows of 75 to 80 ps, against 20 to 50 ps for the chain's nodes, and gated carries 56 uA of
drive. Each node's crossing, slope, swing, drive, window and white jitter is in ``edges.txt``
of the run folder.

The same runs gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - CI, extracted, eb13f4c
     - Extracted, 2c7c25f
     - Schematic, b0271eb
   * - pushing from the ISF's DC term (``pushing_isf_mhz_per_ma``)
     - -42.2 MHz/mA
     - -42.2 MHz/mA
     - -53.1 MHz/mA
   * - pushing run (``pushing_run_mhz_per_ma``)
     - -58.5 MHz/mA
     - -58.5 MHz/mA
     - -70.2 MHz/mA
   * - run over ISF (``pushing_ratio_db``)
     - 2.8 dB
     - 2.8 dB
     - 2.4 dB
   * - oscillator with the ISF's DC term in place of the run (``jitter_vco_isf_ps``)
     - 0.48 ps
     - 0.69 ps
     - 0.83 ps
   * - ISF mean and rms (``isf_mean_rad_per_pc``, ``isf_rms_rad_per_pc``)
     - -0.030 and 0.819 rad/pC
     - -0.030 and 0.819 rad/pC
     - -0.029 and 0.945 rad/pC
   * - rms of the 20 shifts about the fitted ISF
     - 0.149 rad/pC
     - 0.149 rad/pC
     - 0.139 rad/pC
   * - gates' gain (``gate_gain_mhz_per_v``), and over Kvco at the lock point
     - -258.5 MHz/V, -0.90
     - -258.6 MHz/V, -0.89
     - -268.9 MHz/V, -0.90
   * - tank's differential peak (``tank_swing_v``)
     - 1.17 V
     - 1.17 V
     - 1.13 V
   * - free-running phase noise at 4984.6 MHz, 100 kHz and 1 MHz
     - -60.0 and -100.3 dBc/Hz
     - -60.0 and -94.3 dBc/Hz
     - -58.3 and -93.0 dBc/Hz
   * - output phase noise, 100 kHz and 1 MHz
     - -105.3 and -114.5 dBc/Hz
     - -105.3 and -109.6 dBc/Hz
     - -104.0 and -108.7 dBc/Hz
   * - closed-loop bandwidth of the fit
     - 2.44 MHz
     - 2.45 MHz
     - 2.53 MHz
   * - CPU of one core (``cpu_s``)
     - 288 s
     - 269 s
     - 391 s

The cascode gate's filter leaves the ISF, the pushing, the gates' gain and the swing where the
extracted run of 2c7c25f had them, within the spread between runs, and moves only the tail's
noise. The free-running phase noise falls by 6.0 dB at 1 MHz and stays within 0.1 dB at
100 kHz, which lies below the filter's corner near 230 kHz.

The CI run's log gives only its total CPU. The extracted run's CPU of 269 s splits into 93 s
for the fit, 70 s for the kicked transient, 31 s for the pushing run, 12 s for the gates' run,
14 s for the 32 bias points, 21 s for the edge transient, 24 s for the 47 held edge decks and
2 s for the pump and filter deck. The schematic run took 104 s for the same kicked transient on
a machine busy with other runs, so the load moves these figures by a third. The phase noise by
source is ``doc/plots/phase_noise_typical.png``, taken from CI on commit 2b5e9b9
(``phase_noise.png`` of its folder), whose total is 0.798 ps with the detector's input buffers
and the varactors in the loop's C2.

Earlier runs of the bench on the schematic, without the detector, the dividers and the output
path, read 1.09 ps on commit 89c9aa2 (1.05 ps from the oscillator, 298 s of CPU) and 3.24 ps
on the oscillator of commit aeb3cd9, before its tail gate and varactor bias were filtered
(``doc/failures/vco-tail-flicker.md``). The first bench read 2.32 ps on commit bfff444, with
each bias point weighted by the tail probe's sign alone (``doc/failures/noise-isf-reading.md``).

The oscillator's flicker
------------------------

Before the tail filter, the oscillator's figure came almost entirely from flicker of the tail
current. A ``.noise`` summary from 10 kHz to 100 kHz at the bias point where tankp is highest,
on a copy of ``noise_vco.sp`` in the first bench's run (commit bfff444), put 82 % of the noise
power on the flicker of XM4 of the vco cell (2 um by 0.5 um, mirrored 300 times into XM14), and
most of the rest on the bias cell's XM1 and XM3.

The tail filter (200 kOhm of rppd and 10 pF of cap_cmim between XM4 and XM14's gate) lowers the
free-running phase noise by 10 dB at 1 MHz, where the loop no longer holds it, and by 1.6 dB at
100 kHz, which lies near the filter's corner. What is left was split again on the extracted
run of commit 2c7c25f, by a copy of ``noise_vco.sp`` run on its own with that run folder's bias
points, at the point a quarter cycle after the rising crossing, with a ``.noise`` summary. Each
extracted device (X0, X1 and so on) was named by the schematic device with the same model and
terminal nets. The split from 1 to 10 MHz, where the loop no longer holds the oscillator, is
nearly the one that the schematic gave on commit 3387af9:

.. list-table::
   :header-rows: 1

   * - Devices
     - Share of the tank's noise power, 1 to 10 MHz, extracted
     - The same, schematic of 3387af9
     - 10 to 100 kHz, extracted
   * - cascode bias of the vco cell (XM6 to XM9)
     - 43 %
     - 42 %
     - 2 %
   * - bias cell
     - 35 %
     - 32 %
     - 12 %
   * - XM4
     - 12 %
     - 12 %
     - 45 %
   * - the filter's four rppd segments (XRT1 to XRT4)
     - 8 %
     - 12 %
     - 41 %
   * - XM14
     - 2 %
     - 3 %
     - 0.3 %

XM6 to XM9 set the cascode's gate (vcasc), and XM6's gate sits on iref ahead of the tail
filter, so the bias cell's and XM4's noise reach the tail through vcasc as well as through the
filter. Nearly all of the oscillator's 0.956 ps on 2c7c25f was the tail's noise, whose power
goes with these shares. Without the 43 % of XM6 to XM9 the oscillator would have given about
0.72 ps and the total about 0.82 ps. A filter on vcasc that also stopped the part of the bias
cell's and XM4's noise that passes through XM6 would have brought the oscillator to between
0.72 ps and 0.3 ps, depending on how much of their 47 % takes that path.

The cascode's gate now sits behind a filter of its own (vcascq, 200 kOhm of rppd from XRC1 to
XRC4 with CV, corner near 230 kHz, ``doc/failures/vco-cascode-gate-noise.md``), and the CI run
is the first run of the bench with it. The oscillator goes from 0.956 ps to 0.657 ps and the
total from 1.031 ps to 0.762 ps, inside the range predicted above and near its upper end. The
tail's noise power fell by 53 %, more than the 43 % of XM6 to XM9, even with the noise of the
four new segments added. Read with the same shares, at least 10 points of the bias cell's and
XM4's 47 % went through XM6, and most of the rest reaches the tail through the tail filter.
The shares were taken from 1 to 10 MHz only, so this reading is rough.

The tail's noise still gives nearly all of the oscillator's figure (0.653 of 0.657 ps) and
74 % of the total's square. No new split has been run on the filtered cascode gate, so the
devices that the remaining tail noise comes from, and what the new segments add, are not known.
By the shares above, the bias cell, XM4 and the tail filter's own segments are the likely
sources. A split of the CI run's bias points with a ``.noise`` summary, as on 2c7c25f, would
tell them apart.

Not counted
-----------

- The reference and the supply, which are taken as quiet.
- The slow noise of the tap buffer's duty corrector (vc) and of the driver's trim (vt). Both
  are held in ``noise_output.sp``, so their noise moving the edges' delay is left out. Each
  moves the rising and the falling edge in opposite directions, which its own loop corrects
  within its bandwidth, so the part left should be small, but it has not been run.
- The loop's removal of the slow noise that cml_div2 and div4 put on fb. Their noise is counted
  both in the loop and directly at the output, which errs high.
- The output path at 622.08 and 155.52 MHz, which the row does not ask for.
- Slow and fast, which the row does not ask for.

Running the bench
-----------------

The noise bench is a bench of ``signoff/ambrate.toml`` and runs in CI. Its ``[[cell]]`` entry
for vco runs the bench on the oscillator's merged extraction, so ``make netlist layout
extract`` must come first. The bench runs at typical only, because its two rows (jitter and
jitter_stretch) are stated at typical alone. The trial configuration that the earlier runs
used is no longer needed.

.. code-block:: toml

   # The jitter rows are read at typical alone, so this bench runs only there.
   [[bench]]
   name = "noise"
   command = "python3 benches/noise.py"
   cell = ["pfd", "cp", "lpf", "vco", "cml_div2", "tspc_div2", "tapbuf", "ratemux", "bias", "outbuf"]
   minutes = 46

The minutes allow about four times the 692 s of CPU of the bench in CI on commit 97086be. While designing, the bench is
run alone with ``signoff sim signoff/ambrate.toml noise --corner typical --samples 0 --out
build/signoff/NAME``.
