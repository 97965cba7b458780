# Trim codes off 3 with one shared cascode pair

## Seen
The first form of the fixed-node pump tied the drains of all mirror units to one node on each side and steered through one switch pair and one cascode pair sized for 83.2 uA. benches/cp_tb.sp on the bias cell met 5 % at trim 3, but at vmid and typical trim 0 gave 58.9 uA up against 55.3 uA down (6.4 %) and trim 7 gave 108.3 uA up against 124.2 uA down (13.7 %). At slow the window mismatch reached 13.0 % at trim 0 and 18.8 % at trim 7.

## Cause
The shared cascode ran at a current density set by the trim code, so its gate-source drop, and with it the mirror drain node, moved with the code. The PMOS mirrors had only about 90 mV across them after the 49 mV switch drop, which is at the edge of saturation, so a few tens of mV on the drain changed the up current by ten percent or more.

## Fix
Each mirror unit (fixed, trim 1, 2 and 4) now has its own steering slice: a switch pair at 1u a unit, a cascode pair at the reference cascode's density and its share of Cxn, so every active slice runs at the same density at any code. The always-on switch copies in the references are 2u to match, and Rp and Rn are 50 um long, which puts the cascode gates 0.26 V from the mirror gates and the mirrors well clear of their switch drop. Hand runs of benches/cp_tb.sp (schematic) now hold up and down within 1.9 %, 2.7 % and 2.0 % of each other over the window at typical, slow and fast, at each of trim 0, 3 and 7, with 52.9, 84.6 and 126.9 uA up at vmid and typical.
