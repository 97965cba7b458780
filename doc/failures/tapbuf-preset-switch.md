# Tap buffer: slow preset of the corrector voltage

In the first run of benches/tapbuf_tb.sp at typical, vc was still at 0.22 V 1 ns after en rose and reached only 0.51 V after 6 ns. Below about 0.55 V the starved stage cannot pull its output low, so `out` did not toggle for the first few nanoseconds and the filters started from a false full-scale error.

The preset works by charge sharing. While en is low, the integrator capacitor is held at vss and a second capacitor of equal size is charged to vdd. When en rises, a transmission gate joins the two and vc starts near vdd/2. The gate was drawn at minimum width (0.3 um), which is about 10 kOhm against 0.5 pF, so the sharing took several nanoseconds.

We widened the transmission gate to 1 um NMOS and 2 um PMOS. Sharing now completes in well under a nanosecond, and vc starts within a few millivolts of vdd/2.
