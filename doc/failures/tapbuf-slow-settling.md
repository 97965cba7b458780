# Tap buffer: slow settling, then ringing, of the corrector

With the integrator and preset capacitors at 2 pF each, every case met 50 +- 1 %, but settling from en took up to 117 ns at 1244.16 MHz (fast corner) and 505 ns at 155.52 MHz (slow corner). The vc trace was a plain exponential. The loop was limited by Gm/C of the integrator and not by stability. At the fast corner the duty moves by 1.6 % for 1 mV of vc, so the time constant was C / (Gm x 2 vdd x 1.6 /V), about 36 ns.

We reduced both capacitors to 0.5 pF. Settling improved at every corner except slow, where the 1244.16 MHz case now rang. The duty swung 7 % past 50 % and took 86 ns to stay within 1 %, because the unity-gain frequency had moved up to the 32 MHz pole of the averaging filters.

We added a 10 kOhm rppd in series with the integrator capacitor (and the preset capacitor, which shares its node). Its zero near 16 MHz restores the phase margin. At the slow corner the same case now settles in 39 ns without overshoot. The zero leaves a small slow tail, which stays inside the 1 % band.
