# Varactor loss with rfmode=1

## Seen
An early prototype of the oscillator had one varactor instance of 120u/0.13u (30 fingers) on each tank node. An AC run at the operating point, with a differential current into the tank at typical, en low, code 0 and vctrl 0.6 V, showed 2.7 mS of differential tank conductance at 7.7 GHz. Without the varactors it was 1.4 mS at 8.6 GHz, of which the coil and its substrate shunt are about 1.3 mS. A 0.25 um channel was worse again (3.1 mS with 60u/0.25u).

## Cause
With rfmode=1 the kit's model switches to the NQS model and adds gate, junction and bulk resistances. The bulk resistance of an instance is 0.002 ng/w ohm, so a wide instance with many fingers puts several hundred ohms behind the depletion capacitance, which carries most of the signal around vctrl = vdd/2. A longer channel adds channel resistance on top.

## Fix
Each tank node now has 18 separate varactor instances of 10u/0.13u with two fingers, each meant to get its own substrate ties in the layout. Twelve such instances on each side gave 1.9 mS at 7.4 GHz in the same AC run, so by the 1/f2 scaling of the coil loss the varactors now cost about 0.2 mS. The layout must keep the substrate ties next to every instance, or the loss comes back. The varactors now sit behind cap_cmim coupling as one sg13_lv_nmos of m=27 on each side. The kit passes m to the model as a multiplier, and an AC run at typical (C and G at 5 GHz from 0 to 1.2 V on the channel) gave the same figures for one device of m=18 as for three devices of m=6, so m counts whole instances with their own bulk resistance. The layout draws 27 instances a side.
