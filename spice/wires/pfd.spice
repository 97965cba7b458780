* Estimated wiring of pfd, dropped once its layout is extracted
.subckt wires_pfd vss up upb dn dnb
cw1 up vss 4f
cw2 upb vss 4f
cw3 dn vss 4f
cw4 dnb vss 4f
.ends wires_pfd
