# Skewed switch drive after the pump change

## Seen
With the steering switches moved to the fixed nodes pm and nm, the spur bench's offset deck at typical put +8.4 fC into a held vctrl each cycle with ref and fb in phase, which is about -115 ps of static offset. The detector's dnb output never fell below mid-rail during a 280 ps down pulse, and up stayed above mid-rail for only 114 ps of a 270 ps up pulse.

## Cause
The output drivers had been skewed for the old pump (strong pull-downs on the up pair, 10u pull-ups against 0.4u pull-downs on the down pair), so that each pair would make before it broke around a source that followed vctrl. With both switches of a pair on one fixed source node, the weak edges left the dump switch of each pair partly on through the whole pulse, and more of the down current than of the up current went to the dump.

## Fix
All four output drivers are now balanced 2u/1u inverters, and the pass gate on upb and dnb still matches the second inverter of up and dn. The four outputs cross mid-rail within 7 ps of each other, on a 204 ps pulse at typical, and the offset deck read +3.2 fC at zero delay. The rest is in cp-cascode-source-charge.md.
