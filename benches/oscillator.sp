Ambrate oscillator with its coil, the bias cell and the divider as the tank's load
.include "corner.spice"

* DEFAULTS
.param band_from=8 band_to=8  $ band codes run in turn
.param npoints=1           $ vctrl points run in each band, point0 onwards
.param point0={vdd/2} point1={vdd/2} point2={vdd/2} point3={vdd/2} point4={vdd/2} point5={vdd/2}
.param stop=3n
.param maxstep=4p
.param kick=0.04           $ half the tank's starting difference, sets the first amplitude
.param chain=0             $ 1 adds the chain past div8, the taps and the feedback counter
.param source_ohms=200     $ logic outputs
.param vctrl_ohms=100k     $ vctrl is driven through the loop filter, as the pump does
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
vband0 band0_src 0 0
rband0 band0_src band0 {source_ohms}
vband1 band1_src 0 0
rband1 band1_src band1 {source_ohms}
vband2 band2_src 0 0
rband2 band2_src band2 {source_ohms}
vband3 band3_src 0 0
rband3 band3_src band3 {source_ohms}
vtuning vctrl_src 0 {point0}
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

* The tank starts with its coil current near the settled peak, so the amplitude
* needs no start-up. The divider's master latch is tipped off its metastable point.
.ic v(tankp)={vdd+kick} v(tankn)={vdd-kick} v(xcml.mp)={vdd-0.1} v(xcml.mn)={vdd-0.4}

* As the tank starts, the kick and the swing move the varactor gates, vb, the tail's
* cascode bias and iref_vco off their operating points, and each takes 20 to 200 ns to come
* back, which moves the frequency by several MHz. The cascode's filtered gate (vcascq) is
* lifted through XM13's gate-drain capacitance and takes about 0.6 us. The fit presets them by the shift that a
* first run shows, so that they start where the running oscillator holds them.
.if (preset_vb > 0)
.ic v(xvco.vgp)={preset_vgp} v(xvco.vgn)={preset_vgn} v(xvco.vb)={preset_vb}
.ic v(xvco.vcasc)={preset_vcasc} v(iref_vco)={preset_iref} v(xvco.vcascq)={preset_vcascq}
.endif

* The operating point holds vb and iref_vco at their presets, and the filtered nodes behind
* them would follow and keep that offset through the run (a 2 us time constant), so they
* are preset at the running means of vb and iref_vco.
.if (preset_vbq > 0)
.ic v(xvco.vbq)={preset_vbq} v(xvco.irefq)={preset_irefq}
.endif

* The TSPC stages have dynamic nodes with no DC solution at slow and fast, so each
* starts in a defined state. Without the chain, div4 and div8 start high in their
* clock-high state, as the band and power benches' counts expect.
.if (chain == 0)
.ic v(xdiv4.qb)={vdd} v(xdiv4.x)=0 v(xdiv4.y)=0 v(xdiv4.n1)={vdd} v(xdiv4.qi)=0 v(div4)={vdd}
.ic v(xdiv8.qb)={vdd} v(xdiv8.x)=0 v(xdiv8.y)=0 v(xdiv8.n1)={vdd} v(xdiv8.qi)=0 v(div8)={vdd}
.endif

* With the chain, the stages start as benches/whole.sp starts them (see there), so that
* fb first falls about 1 ns in and first rises near 4.3 ns.
.if (chain == 1)
.ic v(xdiv4.qb)=0 v(xdiv4.x)=0 v(xdiv4.y)={vdd} v(xdiv4.n1)={vdd} v(xdiv4.qi)={vdd} v(div4)=0
.ic v(xdiv8.qb)=0 v(xdiv8.x)={vdd} v(xdiv8.y)={vdd} v(xdiv8.n1)={vdd} v(xdiv8.qi)={vdd} v(div8)=0
xtap1 vdd 0 0 div8 tap1 aon1 tapbuf
xwtap1 0 tap1 aon1 wires_tapbuf
xdiv16 vdd 0 div8 div16 tspc_div2
xwdiv16 0 div16 wires_tspc_div2
xdiv32 vdd 0 div16 fb tspc_div2
xwdiv32 0 fb wires_tspc_div2
xtap2 vdd 0 0 fb tap2 aon2 tapbuf
xwtap2 0 tap2 aon2 wires_tapbuf
xfb2 vdd 0 fb fb2 tspc_div2
xwfb2 0 fb2 wires_tspc_div2
.ic v(xdiv16.qb)=0 v(xdiv16.x)={vdd} v(xdiv16.y)={vdd} v(xdiv16.n1)={vdd} v(xdiv16.qi)={vdd} v(div16)=0
.ic v(xdiv32.qb)={vdd} v(xdiv32.x)=0 v(xdiv32.y)={vdd} v(xdiv32.n1)=0 v(xdiv32.qi)=0 v(fb)={vdd}
.ic v(xfb2.qb)={vdd} v(xfb2.x)=0 v(xfb2.y)=0 v(xfb2.n1)={vdd} v(xfb2.qi)=0 v(fb2)={vdd}
.endif

.options method=trap
.csparam band_from={band_from}
.csparam band_to={band_to}
.csparam npoints={npoints}
.csparam t_stop={stop}
.csparam max_step={maxstep}
.csparam with_chain={chain}
.csparam supply={vdd}
.csparam point0={point0}
.csparam point1={point1}
.csparam point2={point2}
.csparam point3={point3}
.csparam point4={point4}
.csparam point5={point5}

.control
set wr_singlescale
set wr_vecnames
let points = vector(6)
let points[0] = point0
let points[1] = point1
let points[2] = point2
let points[3] = point3
let points[4] = point4
let points[5] = point5
let code = band_from
while code <= band_to
  * BAND
  let bit0 = supply * (code % 2)
  let bit1 = supply * (floor(code / 2) % 2)
  let bit2 = supply * (floor(code / 4) % 2)
  let bit3 = supply * (floor(code / 8) % 2)
  alter vband0 dc = $&bit0
  alter vband1 dc = $&bit1
  alter vband2 dc = $&bit2
  alter vband3 dc = $&bit3
  let index = 0
  while index < npoints
    * POINT
    let vtune = points[index]
    alter vtuning dc = $&vtune
    tran 1p $&t_stop 0 $&max_step
    set file = "band{$&code}_point{$&index}.txt"
    if with_chain > 0.5
      wrdata $file v(tankp) v(tankn) v(div2) v(div4) v(div8) v(div16) v(fb) i(vcentre) v(vctrl) v(xvco.vgp) v(xvco.vgn) v(xvco.vb) v(xvco.vcasc) v(iref_vco) v(xvco.vcascq)
    else
      wrdata $file v(tankp) v(tankn) v(div2) v(div4) v(div8) i(vcentre) v(vctrl) v(xvco.vgp) v(xvco.vgn) v(xvco.vb) v(xvco.vcasc) v(iref_vco) v(xvco.vcascq)
    end
    destroy all
    let index = index + 1
  end
  let code = code + 1
end
quit
.endc

.end
