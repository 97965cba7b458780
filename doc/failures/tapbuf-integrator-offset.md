# Tap buffer: integrator offset at the ends of the control range

The first corrector used a five-transistor integrator with a 1 um / 1 um PMOS mirror load. In benches/tapbuf_tb.sp at typical (40 % input, 1244.16 MHz) it settled at 49.1 %. The mirror balanced at vc = 0.48 V while the loop needed 0.69 V, and with an output conductance of about 1 uS the integrator needed 15 to 27 mV of input error to hold vc there. That error appears directly as duty error, at 0.42 % per 10 mV.

We widened the load to 16 um / 2 um and lengthened the input pair to 4 um / 1 um. The 1244.16 MHz cases then came within 0.7 %, but at the fast corner with a 60 % input at 155.52 MHz the loop settled at 51.1 %. There vc had to reach 0.41 V, about 0.4 V from the balance point of 0.80 V. Longer devices did not help, because the degenerated input side and the load contribute about equally to the output conductance.

Two changes brought every case inside 50 +- 1 %:
- A second starved stage on the same vc, behind a restoring inverter so that it acts in the same direction, doubles the edge shift per volt.
- A narrower load (6 um / 2 um) puts the balance point at 0.58, 0.64 and 0.72 V at slow, typical and fast, near the middle of the range that the loop needs at each corner.

The worst cases are now 49.2 % (slow, 40 % input, 155.52 MHz) and 50.8 % (fast, 60 % input, 155.52 MHz). The residual is set by an integrator gain of about 20, so a cascoded load is the next step if the mismatch run needs more margin.
