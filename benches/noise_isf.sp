Ambrate oscillator ISF: small differential charge kicks at stepped phases in one transient
.include "corner.spice"

* DEFAULTS
.param band=10
.param vtune={vdd/2}
.param stop=24n
.param maxstep=1p          $ 200 steps a cycle, as jitter needs
.param kick=0.04           $ half the tank's starting difference, sets the first amplitude
.param charge=10f          $ each kick, about 1 % of the tank's peak charge
.param width=2p
.param edge=1p
.param first=3n            $ the tank amplitude has settled by then
.param spacing=1.2n        $ whole cycles plus a fraction, so each kick lands at a new phase
.param tail_extra=0        $ tail current added from tail_at for tail_width, for the pushing run
.param tail_at=0 tail_width=1
.param source_ohms=200
.param vctrl_ohms=100k
.param preset_vgp=0 preset_vgn=0 preset_vb=0 preset_vcasc=0 preset_iref=0  $ 0 leaves them at the operating point
.param preset_vcascq=0     $ the tail cascode's filtered gate, set with the others
.param preset_vbq=0 preset_irefq=0  $ the filtered varactor bias and tail gate, 0 as above
.include "settings.spice"

.include "spice/ambrate_analog.spice"

* SUPPLIES AND CONTROLS
vdd vdd 0 {vdd}
vcentre centre 0 {vdd}
ven en_src 0 {vdd}
ren en_src en {source_ohms}
vvco_fast vco_fast_src 0 0
rvco_fast vco_fast_src vco_fast {source_ohms}
vband0 band0_src 0 {vdd*(band-2*floor(band/2))}
rband0 band0_src band0 {source_ohms}
vband1 band1_src 0 {vdd*(floor(band/2)-2*floor(band/4))}
rband1 band1_src band1 {source_ohms}
vband2 band2_src 0 {vdd*(floor(band/4)-2*floor(band/8))}
rband2 band2_src band2 {source_ohms}
vband3 band3_src 0 {vdd*floor(band/8)}
rband3 band3_src band3 {source_ohms}
vtuning vctrl_src 0 {vtune}
rtuning vctrl_src vctrl {vctrl_ohms}

* BIAS
xbias vdd 0 en vmid iref_cp iref_vco iref_div iref_out bias
xwbias 0 vmid iref_cp iref_vco iref_div iref_out wires_bias

* OSCILLATOR, COIL AND FILTER
xvco vdd 0 en vco_fast vctrl vmid band0 band1 band2 band3 iref_vco tankp tankn vco
xcoil tankp tankn centre coil
xlpf vctrl 0 lpf
xwlpf 0 vctrl wires_lpf

* DIVIDER
xcml vdd 0 en iref_div tankp tankn div2 cml_div2
xwcml 0 div2 wires_cml_div2
xdiv4 vdd 0 div2 div4 tspc_div2
xwdiv4 0 div4 wires_tspc_div2
xtap0 vdd 0 0 div4 tap0 aon0 tapbuf
xwtap0 0 tap0 aon0 wires_tapbuf
xdiv8 vdd 0 div4 div8 tspc_div2
xwdiv8 0 div8 wires_tspc_div2

* KICKS
* Charge goes into tankp and out of tankn, so only the tank's differential mode is kicked.
ikick tankn tankp pulse(0 {charge/(width+edge)} {first} {edge} {edge} {width} {spacing})

itail xvco.tail 0 dc 0 pulse(0 {tail_extra} {tail_at} {edge} {edge} {tail_width} 1)

* Start as the oscillator deck starts, with the slow nodes preset where the running tank holds them.
.ic v(tankp)={vdd+kick} v(tankn)={vdd-kick} v(xcml.mp)={vdd-0.1} v(xcml.mn)={vdd-0.4}
.if (preset_vb > 0)
.ic v(xvco.vgp)={preset_vgp} v(xvco.vgn)={preset_vgn} v(xvco.vb)={preset_vb}
.ic v(xvco.vcasc)={preset_vcasc} v(iref_vco)={preset_iref} v(xvco.vcascq)={preset_vcascq}
.endif
.if (preset_vbq > 0)
.ic v(xvco.vbq)={preset_vbq} v(xvco.irefq)={preset_irefq}
.endif
.ic v(xdiv4.qb)={vdd} v(xdiv4.x)=0 v(xdiv4.y)=0 v(xdiv4.n1)={vdd} v(xdiv4.qi)=0 v(div4)={vdd}
.ic v(xdiv8.qb)={vdd} v(xdiv8.x)=0 v(xdiv8.y)=0 v(xdiv8.n1)={vdd} v(xdiv8.qi)=0 v(div8)={vdd}

.options method=trap
.csparam t_stop={stop}
.csparam max_step={maxstep}

.control
set wr_singlescale
set wr_vecnames
tran 0.5p $&t_stop 0 $&max_step
wrdata isf.txt v(tankp) v(tankn) v(xvco.vgp) v(xvco.vgn) v(xvco.vb) v(xvco.vcasc) v(iref_vco) v(vctrl)
quit
.endc

.end
