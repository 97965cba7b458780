* Tank load of the drawn oscillator, from its merged extraction
* About 56 fF across the tank is wiring, and the rest is what the drawn pair, bank and
* varactors add over the schematic's junction estimates. The total is set so that band 0
* at vmid on the schematic matches the extraction at typical.
.subckt wires_vco vss tankp tankn
cw1 tankp vss 165f
cw2 tankn vss 165f
cw3 tankp tankn 12f
.ends wires_vco
