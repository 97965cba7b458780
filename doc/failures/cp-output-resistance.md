# Pump sources without cascodes

## Seen
The first sizing used single long-channel mirrors for the pump sources. A mirror check at typical (25 fingers of 1u/1u into 13 fingers) showed the output current rising from 10.7 uA to 12.2 uA as the drain went from 0.3 V to 0.5 V, about 7.5 % per 100 mV. With L = 2u it was still about 4.5 % per 100 mV. Over the 0.3 V to 0.84 V window at slow the pump current would have moved by 20 % or more.

## Cause
The thin-oxide devices have strong drain-induced barrier lowering, so channel length alone does not give the output resistance that 5 % over the window needs.

## Fix
Every unit source and sink now has its own cascode, and the reference branches are wide-swing mirrors. The cascode gates sit one IR drop above the mirror gates, set by 20 uA through a 10 kOhm rppd in each reference, so the mirror devices run at about 0.17 V of drain voltage. The switches take whatever headroom is left, and at each end of the window only the side with room to spare needs it. benches/cp_tb.sp now holds both currents within 2.2 % of each other from 0.3 V to vdd - 0.3 V at all three corners.
