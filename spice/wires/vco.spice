* Estimated wiring of vco, dropped once its layout is extracted
.subckt wires_vco vss tankp tankn
cw1 tankp vss 30f
cw2 tankn vss 30f
.ends wires_vco
