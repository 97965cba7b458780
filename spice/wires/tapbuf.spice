* Estimated wiring of tapbuf, dropped once its layout is extracted
.subckt wires_tapbuf vss out aon
cw1 out vss 10f
cw2 aon vss 8f
.ends wires_tapbuf
