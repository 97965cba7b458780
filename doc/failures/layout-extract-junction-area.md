# Merged extraction: junction area multiplied by the merge

## Seen
- In the merged extraction one varactor device on vctrl carried as=0.2047n ps=1.65888m with M=54, so the source and drain area on vctrl came to 11,156 um2 against 348 um2 in Magic's unmerged netlist of the same drawing. XM17 put 40 um2 on vdd against 27 um2, and the tail, ytail and vss nets were each about 3.6 um2 short.

## Cause
- Magic gives the diffusion of a net that no single finger accounts for to one finger. ext2spice's merge keeps the area and perimeter of one finger of each group and writes M, which ngspice multiplies. The merged total is right only when the finger that was kept is a typical one.

## Fix
- `layout/extract.tcl` writes a second netlist in the same Magic run with `ext2spice merge none` (`build/extracted/vco_fingers.spice`). `layout/kit_params.py` groups its fingers by model, gate, bulk, the unordered drain and source pair, w and l, and gives each merged device the mean area and perimeter of its group on its drain net and on its source net, halved between the two where both are the same net. It fails when a merged device has no group or when the fingers of a group do not add up to the merged M.
- After `make extract` on commit 1470d38 every net carried exactly the unmerged netlist's junction area (1231.3 um2 in all, 347.8 um2 on vctrl).
