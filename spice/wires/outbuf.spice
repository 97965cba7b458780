* Estimated wiring of outbuf, dropped once its layout is extracted
.subckt wires_outbuf vss pad
cw1 pad vss 20f
.ends wires_outbuf
