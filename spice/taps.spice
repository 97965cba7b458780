* Tap buffers on the divider chain, read into both top subcircuits

xtap0 vdd vss tap_en0 div4 tap0 aon0 tapbuf
xwtap0 vss tap0 aon0 wires_tapbuf
xtap1 vdd vss tap_en1 div8 tap1 aon1 tapbuf
xwtap1 vss tap1 aon1 wires_tapbuf
xtap2 vdd vss tap_en2 fb tap2 aon2 tapbuf
xwtap2 vss tap2 aon2 wires_tapbuf
