* The loop's own blocks, read into both top subcircuits, so their instance names match

* BIAS
xbias vdd vss bias_en vmid iref_cp iref_vco iref_div iref_out bias
xwbias vss vmid iref_cp iref_vco iref_div iref_out wires_bias

* DETECTOR, PUMP, FILTER
xpfd vdd vss ref_clk fb ext_clk bypass up upb dn dnb pfd
xwpfd vss up upb dn dnb wires_pfd
xcp vdd vss iref_cp vmid up upb dn dnb trim0 trim1 trim2 cp_en hold vctrl vwin cp
xwcp vss vctrl wires_cp
xlpf vctrl vss lpf
xwlpf vss vctrl wires_lpf

* OSCILLATOR
xvco vdd vss vco_en vco_fast vctrl vmid band0 band1 band2 band3 iref_vco tankp tankn vco
xcoil tankp tankn vdd coil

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
