# Rate mux: duty skew from the gating NAND

## Seen
In benches/buffer.sp (schematic, no mismatch) the mux output ran high against its tap by 1.4 % at typical and 2.5 % at slow at 1244.16 MHz, read cycle by cycle over the same cycles of a short run from the preset state. That is 11 ps and 20 ps, more than the fine trim's range of about 1.8 % in the output buffer.

## Cause
A tap's rising edge reaches out through the NMOS stack of its gating NAND (two 1.2u devices) and one 1.6u PMOS of the output NAND. Its falling edge goes through the single 1u PMOS of the gating NAND, which drives both the output NAND's PMOS and its three-high NMOS stack, and then through that stack. The falling path was the slower one, more so at the slow corner, so the high time grew.

## Fix
The PMOS of each gating NAND on the tap input is 1.3u. At 1.6u the skew changed sign (-1.5 % at typical, -1.7 % at slow), and 1.3u is the interpolated zero for typical and slow. The wider device loads the tap buffer's output a little more, which its own corrector removes because it senses that same node.
