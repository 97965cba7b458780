Drift after calibration
=======================

The band is chosen once, by the search at power-up with vctrl held at vmid, and the loop must
then hold lock over the whole supply and temperature range without a new search. The
oscillator's varactors are AC-coupled to the tank, and their gates are biased one PMOS
gate-source drop above vmid, so the band's frequency at vmid no longer follows vdd through the
coil's centre tap. What is left moves with temperature and with the tail current, which
follows the bias cell's rppd reference, because the tank's frequency falls as its amplitude
rises.

The drift run
-------------

``make drift`` runs ``benches/drift.py`` at each process corner through
``signoff sim signoff/ambrate.toml drift --corner X``. The script takes the corner's models and
replaces its supply and temperature by each of the four ends of the range (1.14 and 1.26 V,
-40 and 125 C). At each end it runs the band search of ``ambrate.tuning.search_band``
(successive approximation over the code at vctrl = vmid, then the nearer neighbour, as the
logic searches). The band found at each end is then run at the opposite end at vctrl = 0.3 V,
vmid - 0.22 V, vmid, vmid + 0.22 V and vdd - 0.3 V, and the lock voltage for 4976.64 MHz is
read from a cubic through those five frequencies. It must lie within 0.3 V to vdd - 0.3 V, the
pump's compliance window. The margin printed is the distance from the lock voltage to the
nearer edge of the window, negative when it lies outside. Kvco at each end is the slope of the
same cubic at vmid and vmid +- 0.22 V, which is coarser than the finite differences of the vco
bench.

The ends are paired along both diagonals: (1.14 V, 125 C) with (1.26 V, -40 C), which gives the
largest drift, and (1.14 V, -40 C) with (1.26 V, 125 C). Every oscillator run presets the tank
amplitude, uses the 4 ps maximum step and reads frequency only once the amplitude has settled.
The whole run takes 290 to 340 s of one core a corner.

Results
-------

Schematic, ``signoff sim signoff/ambrate.toml drift --corner X --out build/signoff/drift_X``
on commit 4d7da6b, with the bias cell, coil, wire loads, loop filter and the divider's input
stage. Frequencies are offsets of the band at vmid from 4976.64 MHz at the lock end.

.. list-table::
   :header-rows: 1

   * - Corner
     - Search end, band
     - Lock end
     - Offset at vmid
     - Lock voltage
     - Margin
   * - typical
     - 1.14 V, 125 C, band 11
     - 1.26 V, -40 C
     - -59.3 MHz
     - 0.837 V
     - 0.123 V
   * - typical
     - 1.26 V, -40 C, band 8
     - 1.14 V, 125 C
     - +69.9 MHz
     - 0.370 V
     - 0.070 V
   * - typical
     - 1.14 V, -40 C, band 10
     - 1.26 V, 125 C
     - -20.1 MHz
     - 0.696 V
     - 0.264 V
   * - typical
     - 1.26 V, 125 C, band 9
     - 1.14 V, -40 C
     - +29.1 MHz
     - 0.483 V
     - 0.183 V
   * - slow
     - 1.14 V, 125 C, band 14
     - 1.26 V, -40 C
     - -62.2 MHz
     - 0.847 V
     - 0.113 V
   * - slow
     - 1.26 V, -40 C, band 12
     - 1.14 V, 125 C
     - +60.2 MHz
     - 0.405 V
     - 0.105 V
   * - slow
     - 1.14 V, -40 C, band 13
     - 1.26 V, 125 C
     - -10.2 MHz
     - 0.664 V
     - 0.296 V
   * - slow
     - 1.26 V, 125 C, band 13
     - 1.14 V, -40 C
     - +8.5 MHz
     - 0.545 V
     - 0.245 V
   * - fast
     - 1.14 V, 125 C, band 6
     - 1.26 V, -40 C
     - -47.2 MHz
     - 0.796 V
     - 0.164 V
   * - fast
     - 1.26 V, -40 C, band 4
     - 1.14 V, 125 C
     - +44.8 MHz
     - 0.438 V
     - 0.138 V
   * - fast
     - 1.14 V, -40 C, band 6
     - 1.26 V, 125 C
     - -38.0 MHz
     - 0.751 V
     - 0.209 V
   * - fast
     - 1.26 V, 125 C, band 4
     - 1.14 V, -40 C
     - +33.5 MHz
     - 0.469 V
     - 0.169 V

.. list-table:: Lowest Kvco from the drift run's fits, band found at the opposite end
   :header-rows: 1

   * - Corner
     - -40 C
     - 125 C
     - CPU
   * - typical
     - 281 MHz/V
     - 266 MHz/V
     - 292 s
   * - slow
     - 278 MHz/V
     - 289 MHz/V
     - 334 s
   * - fast
     - 270 MHz/V
     - 240 MHz/V
     - 288 s

Every lock voltage stays inside the window, and the smallest margin is 0.070 V at typical,
where the band found at 1.26 V and -40 C locks at 1.14 V and 125 C. The offset at vmid,
which holds the search's own residual of up to half a step as well as the drift, reaches
70 MHz against the 55 MHz that the plan's first two rows allow together (25 MHz of search
residual and 30 MHz of drift). The window still holds because Kvco stays near 280 MHz/V
rather than the 215 MHz/V that the plan's reach assumes, so 0.27 V from vmid covers about
75 MHz.

The drift follows the tank's amplitude, because the oscillator's frequency falls as its
amplitude rises (see the note on the tail current and band spread among the oscillator's
failure notes). A hand run of band 10 at typical process and vctrl = vdd/2 (same deck and
settings) read:

.. list-table::
   :header-rows: 1

   * - Supply, temperature
     - Frequency
     - Amplitude, differential
     - Tail
   * - 1.14 V, 125 C
     - 4998.9 MHz
     - 1.110 V
     - 5.75 mA
   * - 1.14 V, -40 C
     - 4981.8 MHz
     - 1.196 V
     - 5.99 mA
   * - 1.26 V, 125 C
     - 4956.6 MHz
     - 1.204 V
     - 6.34 mA
   * - 1.26 V, -40 C
     - 4939.7 MHz
     - 1.288 V
     - 6.58 mA

A tail that follows neither the supply nor the rppd corner, or an amplitude control, would
reduce the drift.

What was not run: the crossings of process with the other process corners' supply and
temperature are covered only through these four ends, and the drawn layout has not been run
through the drift bench.
