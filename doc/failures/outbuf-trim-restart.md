# Output buffer: fine trim restart too weak

## Seen
A hand deck with the output buffer, the bias cell and a 622.08 MHz input at the slow corner (schematic) started vt at 0.9 V and dropped obias0 at 5 ns, which is a change from 622.08 MHz to 155.52 MHz. vt was still at 0.87 V 25 ns later, against a restart level of 0.57 V.

## Cause
The restart pulse (obias0 against its RC-delayed copy) closed two 1u NMOS switches in series between vt and the mid-range divider. At 1.14 V an NMOS passing vdd/2 has about 0.57 V of gate drive less its body effect, so the pair hardly conducted. The divider's 22 kOhm source and the pulse of about 16 ns were both slow against the 0.5 pF on vt.

## Fix
- A series pair of PMOS switches beside each NMOS pair, driven by the complementary signals, and every switch 2u wide.
- The delay resistor doubled to 90 kOhm (pulse of about 30 ns) and the divider halved to 2 x 22 kOhm (27 uA from vdd).

In the same deck vt now falls from 0.90 V to 0.62 V within 40 ns and the trim then resumes from there. The remaining 50 mV is the integrator's tail current across the switches and the divider, about 0.3 % of duty at 1244.16 MHz. The switches are off while obias0 and obias1 are static, so the buffer bench's mismatch runs, made before this change, are not affected by it.
