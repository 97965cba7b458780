* Estimated wiring of tspc_div2, dropped once its layout is extracted
.subckt wires_tspc_div2 vss q
cw1 q vss 10f
.ends wires_tspc_div2
