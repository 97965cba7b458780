* Ambrate analog top: every leaf cell, the coil and the estimated wire loads

.include wires/bias.spice
.include wires/pfd.spice
.include wires/cp.spice
.include wires/lpf.spice
.include wires/vco.spice
.include wires/cml_div2.spice
.include wires/tspc_div2.spice
.include wires/tapbuf.spice
.include wires/ratemux.spice
.include wires/outbuf.spice

.subckt ambrate_analog vdd vss ref_clk ext_clk rst_n bias_en vco_en cp_en hold bypass
+ band0 band1 band2 band3 trim0 trim1 trim2 tap_en0 tap_en1 tap_en2 sel0 sel1 sel2
+ seg0 seg1 seg2 seg3 obias0 obias1 clk_out clk_log clk_fbc vctrl fb tankp tankn

* BIAS
xbias vdd vss bias_en vmid iref_cp iref_vco iref_div iref_out bias
xwbias vss vmid iref_cp iref_vco iref_div iref_out wires_bias

* DETECTOR, PUMP, FILTER
xpfd vdd vss ref_clk fb ext_clk bypass up upb dn dnb pfd
xwpfd vss up upb dn dnb wires_pfd
xcp vdd vss iref_cp vmid up upb dn dnb trim0 trim1 trim2 cp_en hold vctrl cp
xwcp vss vctrl wires_cp
xlpf vctrl vss lpf
xwlpf vss vctrl wires_lpf

* OSCILLATOR
xvco vdd vss vco_en vctrl vmid band0 band1 band2 band3 iref_vco tankp tankn vco
xcoil tankp tankn vdd coil
xwvco vss tankp tankn wires_vco

* DIVIDER CHAIN
xcml vdd vss vco_en iref_div tankp tankn div2 cml_div2
xwcml vss div2 wires_cml_div2
xdiv4 vdd vss div2 div4 tspc_div2
xwdiv4 vss div4 wires_tspc_div2
xdiv8 vdd vss div4 div8 tspc_div2
xwdiv8 vss div8 wires_tspc_div2
xdiv16 vdd vss div8 div16 tspc_div2
xwdiv16 vss div16 wires_tspc_div2
xdiv32 vdd vss div16 fb tspc_div2
xwdiv32 vss fb wires_tspc_div2

* COUNTING CLOCKS
xref2 vdd vss ref_clk ref2 tspc_div2
xwref2 vss ref2 wires_tspc_div2
xref4 vdd vss ref2 clk_log tspc_div2
xwref4 vss clk_log wires_tspc_div2
xfb2 vdd vss fb fb2 tspc_div2
xwfb2 vss fb2 wires_tspc_div2
xfb4 vdd vss fb2 clk_fbc tspc_div2
xwfb4 vss clk_fbc wires_tspc_div2

* OUTPUT PATH
xtap0 vdd vss tap_en0 div4 tap0 aon0 tapbuf
xwtap0 vss tap0 aon0 wires_tapbuf
xtap1 vdd vss tap_en1 div8 tap1 aon1 tapbuf
xwtap1 vss tap1 aon1 wires_tapbuf
xtap2 vdd vss tap_en2 fb tap2 aon2 tapbuf
xwtap2 vss tap2 aon2 wires_tapbuf
xmux vdd vss rst_n sel0 sel1 sel2 tap0 tap1 tap2 aon0 aon1 aon2 muxout ratemux
xwmux vss muxout wires_ratemux
xout vdd vss muxout iref_out obias0 obias1 seg0 seg1 seg2 seg3 clk_out outbuf
xwout vss clk_out wires_outbuf
.ends ambrate_analog
