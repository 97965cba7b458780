* Estimated wiring of ratemux, dropped once its layout is extracted
.subckt wires_ratemux vss out
cw1 out vss 10f
.ends wires_ratemux
