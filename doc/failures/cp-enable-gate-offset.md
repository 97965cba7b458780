# Pump enable and the detector's offset

## Seen
The pump was first disabled by gating each steering switch through one gate with cp_en, a NAND where the switch gate falls and a NOR where it rises. vctrl then held within 0.05 mV with cp_en low, but the spur bench's offset deck (typical, one-off run on the scratch netlists with the buffered detector) read -19.6, -22.0 and -22.3 ps at vmid - 0.22 V, vmid and vmid + 0.22 V, against -10.7, -10.2 and -12.8 ps with the ungated pump. One cycle's charge also lay 1.1 ps off the deck's line. Resizing the gates moved the offset by a few ps either way without bringing it back.

A second version left the switches alone and cut the vctrl-side cascodes instead, their gates reaching pcas and iref through static switches and pulled to the off rail with cp_en low. That moved the same offsets by +9 to +18 ps, to +27.9 ps at vmid + 0.22 V at slow.

## Cause
The gates replaced the detector's balanced output drivers as the switches' drive, so the up and down pulses no longer delivered equal charge at zero phase error. Splitting the cascode gate net took away the cancellation between the kicks of the vctrl-side and dump-side cascodes, which the Cxn capacitors had been sized against.

## Fix
The switches stay on the detector's outputs and the cascode gates stay shared. The vctrl-side cascodes now drive pump_out, which reaches vctrl through a static transmission gate (8u NMOS, 16u PMOS) that opens with cp_en low. The offset deck then read -11.5, -11.2 and -13.8 ps at typical and -6.6, +0.7 and +9.2 ps at slow, within 1.1 ps of the ungated pump (-6.0, +1.8 and +10.2 ps at slow).
