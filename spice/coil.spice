* The kit has no inductor model, so the coil is built from ideal elements and
* kept outside every drawn cell.
.subckt coil tankp tankn ct

* SERIES BRANCHES
* 1.105 nH differential as two uncoupled 0.5525 nH halves. Each half has Q 10 at
* 4.98 GHz, so R = 2 pi f L / Q = 1.73 ohm.
lhalfp ct nodep 0.5525n
rhalfp nodep tankp 1.73
lhalfn ct noden 0.5525n
rhalfn noden tankn 1.73

* SUBSTRATE SHUNT
* Oxide capacitance of each winding end in series with the substrate resistance.
* It returns to node 0 because the subcircuit has no substrate port, and it
* lowers the tank Q by about 5 % at 5 GHz.
coxp tankp subp 40f
rsubp subp 0 200
coxn tankn subn 40f
rsubn subn 0 200

.ends coil
