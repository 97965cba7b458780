* Estimated wiring of bias, dropped once its layout is extracted
.subckt wires_bias vss vmid iref_cp iref_vco iref_div iref_out
cw1 vmid vss 20f
cw2 iref_cp vss 15f
cw3 iref_vco vss 15f
cw4 iref_div vss 15f
cw5 iref_out vss 25f
.ends wires_bias
