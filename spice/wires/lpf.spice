* Estimated wiring of lpf, dropped once its layout is extracted
.subckt wires_lpf vss vctrl
cw1 vctrl vss 5f
.ends wires_lpf
