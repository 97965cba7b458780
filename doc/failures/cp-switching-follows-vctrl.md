# Switching instants that follow vctrl

## Seen
With the steering switches on the output side of the cascodes, the detector and pump at slow, on the bias cell's 16.8 uA reference, put +4.4 fC, -1.7 fC and -3.7 fC into a held vctrl each cycle at 0.35 V, 0.57 V and 0.79 V. That is a static offset of +62, -24 and -53 ps against the 20 ps that a locked loop allows.

## Cause
The switch sources sp and sn sat at vctrl plus one switch drop whichever way the current went, because the dump node is held at vctrl. The PMOS pair turned off near vctrl - |Vtp| and the NMOS pair near vctrl + Vtn, on slow make-before-break edges, so the switching instants and the charge they left moved with vctrl.

## Fix
The steering pairs now sit on the mirror drains, below a cascode pair, with one slice for each mirror unit (cp-trim-shared-cascode.md). The cascode sources are at the cascode gate plus one gate-source drop and the mirror drains one switch drop further, so the switch sources no longer move with vctrl. An always-on switch copy in each reference branch (Mpr, Mnr) gives the reference mirror the same drain voltage as the pump mirrors. Hand runs of benches/cp_tb.sp on the bias cell (schematic, trim 3) hold up and down within 1.9 % of each other over 0.3 V to vdd - 0.3 V at typical, 2.6 % at slow and 2.0 % at fast. The charge that the cascode sources still return is in cp-cascode-source-charge.md.
