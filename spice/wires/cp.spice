* Estimated wiring of cp, dropped once its layout is extracted
.subckt wires_cp vss vctrl
cw1 vctrl vss 10f
.ends wires_cp
