# Schematic scripts

The leaf schematics in `cells/` were first written by these scripts, one folder for each group of cells. Each script places the kit's device symbols on a grid and puts a label on every pin end, so the schematic needs no wires. Since then the `.sch` files are the sources and are edited as xschem schematics: every rppd body was set to vss by hand afterwards, for example, so a rerun of a script does not give the committed file exactly.

| folder | cells |
|---|---|
| `bias` | bias |
| `pump` | pfd, cp, lpf |
| `oscillator` | vco |
| `divider` | cml_div2, tspc_div2 |
| `output` | tapbuf, outbuf |
| `ratemux` | ratemux |
