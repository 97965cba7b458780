* Ambrate analog top: every leaf cell, the coil and the estimated wire loads of the blocks
* that are not drawn

.include wires/bias.spice
.include wires/pfd.spice
.include wires/cp.spice
.include wires/lpf.spice
.include wires/cml_div2.spice
.include wires/tspc_div2.spice
.include wires/tapbuf.spice
.include wires/ratemux.spice
.include wires/outbuf.spice

.subckt ambrate_analog vdd vss ref_clk ext_clk rst_n bias_en vco_en vco_fast cp_en hold bypass
+ band0 band1 band2 band3 trim0 trim1 trim2 tap_en0 tap_en1 tap_en2 sel0 sel1 sel2
+ seg0 seg1 seg2 seg3 obias0 obias1 clk_out clk_log clk_fbc fb2 vwin vctrl fb tankp tankn
.include loop.spice
.include taps.spice

* OUTPUT PATH
xmux vdd vss rst_n sel0 sel1 sel2 tap0 tap1 tap2 aon0 aon1 aon2 muxout ratemux
xwmux vss muxout wires_ratemux
xout vdd vss muxout iref_out obias0 obias1 seg0 seg1 seg2 seg3 clk_out outbuf
xwout vss clk_out wires_outbuf
.ends ambrate_analog

* LOOP ALONE
* The rate mux and the output buffer are left out. The tap buffers stay as the divider
* chain's load, and node names inside match those of ambrate_analog.
.subckt ambrate_loop vdd vss ref_clk ext_clk bias_en vco_en vco_fast cp_en hold bypass
+ band0 band1 band2 band3 trim0 trim1 trim2 tap_en0 tap_en1 tap_en2 clk_log clk_fbc fb2 vwin vctrl fb
+ tankp tankn
.include loop.spice
.include taps.spice
.ends ambrate_loop
