vband0 band0_src 0 {vdd*(band-2*floor(band/2))}
rband0 band0_src band0 {source_ohms}
vband1 band1_src 0 {vdd*(floor(band/2)-2*floor(band/4))}
rband1 band1_src band1 {source_ohms}
vband2 band2_src 0 {vdd*(floor(band/4)-2*floor(band/8))}
rband2 band2_src band2 {source_ohms}
vband3 band3_src 0 {vdd*floor(band/8)}
rband3 band3_src band3 {source_ohms}

* The sequencer holds vco_fast high through BIAS and START, so the filtered tail and
* varactor bias follow their sources.
vvco_fast vco_fast_src 0 {vdd}
rvco_fast vco_fast_src vco_fast {source_ohms}

* BIAS
xbias vdd 0 bias_en vmid iref_cp iref_vco iref_div iref_out bias
xwbias 0 vmid iref_cp iref_vco iref_div iref_out wires_bias
vsense_cp iref_cp iref_pump 0
vsense_vco iref_vco iref_tail 0

* PUMP AS THE BIAS CELL'S LOAD, ENABLED WITH NO UP OR DOWN
xcp vdd 0 iref_pump vmid 0 vdd 0 vdd vdd vdd 0 bias_en 0 vctrl vwin cp

* OSCILLATOR, COIL AND FILTER
* The hold switch keeps vctrl at vmid while the pump is off.
rtuning vmid vctrl {vctrl_ohms}
xvco vdd 0 vco_en vco_fast vctrl vmid band0 band1 band2 band3 iref_tail tankp tankn vco
xcoil tankp tankn centre coil
xlpf vctrl 0 lpf
xwlpf 0 vctrl wires_lpf

* DIVIDER LOAD
xcml vdd 0 vco_en iref_div tankp tankn div2 cml_div2
xwcml 0 div2 wires_cml_div2
xdiv4 vdd 0 div2 div4 tspc_div2
xwdiv4 0 div4 wires_tspc_div2
.ic v(xdiv4.qb)={vdd} v(xdiv4.x)=0 v(xdiv4.y)=0 v(xdiv4.n1)={vdd} v(xdiv4.qi)=0 v(div4)={vdd}
