* Estimated wiring of cml_div2, dropped once its layout is extracted
.subckt wires_cml_div2 vss div2
cw1 div2 vss 10f
.ends wires_cml_div2
