# Static charge from the steering pairs

## Seen
The first combined deck (pfd, cp and lpf at typical, ref and fb in phase) put -6.5 fC into vctrl every reference cycle, which is about -78 ps of static phase offset at 83 uA. The switch currents showed the sink node sn dipping by 30 mV at the start of each pulse and the PMOS switch conducting well after upb had crossed vdd/2.

## Cause
The detector aligned each complementary pair to cross at vdd/2. At that level both NMOS switches (source near 0.5 V) and both PMOS switches (source near 0.72 V) are off, so each pair broke before it made. The sources then pulled sn down and sp up, and that charge was settled through whichever switch was on afterwards, which is vctrl on the rising edge and the dump node on the falling edge.

## Fix
The detector drivers are now skewed so that each pair makes before it breaks. The up and upb drivers have strong pull-downs, so the PMOS pair crosses near 0.1 V, and the dn and dnb drivers have strong pull-ups, so the NMOS pair crosses near 0.95 V. The NMOS switches were widened from 4u to 8u, so both pairs load the detector alike, and the cascodes were narrowed to take capacitance off sp and sn. With these changes the combined deck puts -0.33 fC a cycle into vctrl at typical. The residual charge still depends on the corner because the skewed edges do. benches/pfd_tb.sp, with vctrl held at vdd/2, reads -0.76 fC at typical, -2.45 fC at slow and +1.51 fC at fast, which is -9, -29 and +18 ps of static phase offset at 83.2 uA. The slow corner is outside the 20 ps that a locked loop allows, and is not fixed yet.
