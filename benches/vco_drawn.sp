Ambrate drawn oscillator with its coil, on the bias cell's output line, loaded by the divider's input stage
.include "corner.spice"

* DEFAULTS
.param bias_only=0         $ 1 reads the bias cell's line and stops
.param band_from=0 band_to=15
.param npoints=3           $ vctrl points run in each band, point0 onwards, six at most
.param point0=0.3 point1={vdd/2} point2={vdd-0.3}
.param point3={vdd/2} point4={vdd/2} point5={vdd/2}
.param stop=2.5n
.param maxstep=4p
.param kick=0.04           $ half the tank's starting difference
.param source_ohms=200     $ logic outputs
.param iref_at=0.47        $ oscillator's iref node, where the bias line is read
.param iref_step=0.05
.param iref_source=-150u   $ bias line as a source into iref with a resistor to vdd
.param iref_ohms=100k
.param vmid_bias={vdd/2}
.include "settings.spice"

* SUPPLIES AND CONTROLS
vdd vdd 0 {vdd}
vcentre centre 0 {vdd}
ven en 0 {vdd}
vfast vco_fast 0 0         $ low once START ends, filter resistors in
vband0 band0_src 0 0
rband0 band0_src band0 {source_ohms}
vband1 band1_src 0 0
rband1 band1_src band1 {source_ohms}
vband2 band2_src 0 0
rband2 band2_src band2 {source_ohms}
vband3 band3_src 0 0
rband3 band3_src band3 {source_ohms}
vtuning vctrl 0 {point0}
vmid vmid 0 {vmid_bias}

* BIAS CELL
* It runs beside the oscillator on its own supply. Its iref_vco output is held by vprobe,
* whose sweep gives the line that iref_source and iref_ohms stand for, and its iref_div
* output feeds the divider's stage below.
vbias vdd_bias 0 {vdd}
xbias vdd_bias 0 vdd_bias vmid_bias cp_bias vco_bias iref_div out_bias bias
vprobe vco_bias 0 {iref_at}
xloadcp cp_bias cp_bias 0 0 sg13_lv_nmos w=2u l=1u
xloadout out_bias out_bias 0 0 sg13_lv_nmos w=2u l=1u

* OSCILLATOR AND COIL
iref vdd iref {iref_source}
riref vdd iref {iref_ohms}
xvco vdd 0 en vco_fast vctrl vmid band0 band1 band2 band3 iref tankp tankn vco
xcoil tankp tankn centre coil

* DIVIDER INPUT STAGE
* Devices of cells/cml_div2.sch from its coupling capacitors to its two latches, which set
* the clock pairs' drains. The level shifter and output inverters load only the slave
* latch and are left out.
xdc1 ckp tankp cap_cmim w=5.2u l=5.2u m=1
xdc2 ckn tankn cap_cmim w=5.2u l=5.2u m=1
xdrv1 vdd vbc 0 rppd w=0.5e-6 l=30.87e-6 m=1 b=0
xdmr3 vbc vbc vbr 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xdrv4 vbr bs 0 rppd w=0.5e-6 l=23.08e-6 m=1 b=0
xdmr4 bs en 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xdrv2 vbc ckp 0 rppd w=0.5e-6 l=38.65e-6 m=1 b=0
xdrv3 vbc ckn 0 rppd w=0.5e-6 l=38.65e-6 m=1 b=0
xdmr1 iref_div iref_div rs 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xdmr2 rs vdd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* master
xdrm1 vdd mn 0 rppd w=2e-6 l=8.22e-6 m=1 b=0
xdrm2 vdd mp 0 rppd w=2e-6 l=8.22e-6 m=1 b=0
xdmm1 mn sn mdata 0 sg13_lv_nmos w=8u l=0.13u ng=1 m=1
xdmm2 mp sp mdata 0 sg13_lv_nmos w=8u l=0.13u ng=1 m=1
xdmm3 mn mp mhold 0 sg13_lv_nmos w=6u l=0.13u ng=1 m=1
xdmm4 mp mn mhold 0 sg13_lv_nmos w=6u l=0.13u ng=1 m=1
xdmm5 mdata ckp mtail 0 sg13_lv_nmos w=8u l=0.13u ng=1 m=1
xdmm6 mhold ckn mtail 0 sg13_lv_nmos w=8u l=0.13u ng=1 m=1
xdmm7 mtail iref_div msw 0 sg13_lv_nmos w=50u l=0.5u ng=25 m=1
xdmm8 msw en 0 0 sg13_lv_nmos w=25u l=0.13u ng=5 m=1

* slave
xdrs1 vdd sn 0 rppd w=2e-6 l=8.22e-6 m=1 b=0
xdrs2 vdd sp 0 rppd w=2e-6 l=8.22e-6 m=1 b=0
xdms1 sn mp sdata 0 sg13_lv_nmos w=8u l=0.13u ng=1 m=1
xdms2 sp mn sdata 0 sg13_lv_nmos w=8u l=0.13u ng=1 m=1
xdms3 sn sp shold 0 sg13_lv_nmos w=6u l=0.13u ng=1 m=1
xdms4 sp sn shold 0 sg13_lv_nmos w=6u l=0.13u ng=1 m=1
xdms5 sdata ckn stail 0 sg13_lv_nmos w=8u l=0.13u ng=1 m=1
xdms6 shold ckp stail 0 sg13_lv_nmos w=8u l=0.13u ng=1 m=1
xdms7 stail iref_div ssw 0 sg13_lv_nmos w=50u l=0.5u ng=25 m=1
xdms8 ssw en 0 0 sg13_lv_nmos w=25u l=0.13u ng=5 m=1

* The tank starts near its settled swing, and the master latch is tipped off its
* metastable point.
.ic v(tankp)={vdd+kick} v(tankn)={vdd-kick} v(mp)={vdd-0.1} v(mn)={vdd-0.4}

.options method=trap
.csparam bias_only={bias_only}
.csparam band_from={band_from}
.csparam band_to={band_to}
.csparam npoints={npoints}
.csparam t_stop={stop}
.csparam max_step={maxstep}
.csparam supply={vdd}
.csparam point0={point0}
.csparam point1={point1}
.csparam point2={point2}
.csparam point3={point3}
.csparam point4={point4}
.csparam point5={point5}
.csparam sweep_from={iref_at-iref_step}
.csparam sweep_to={iref_at+iref_step}
.csparam sweep_step={iref_step}

.control
set wr_singlescale
set wr_vecnames
if bias_only > 0.5
  * BIAS LINE
  dc vprobe $&sweep_from $&sweep_to $&sweep_step
  wrdata bias.txt i(vprobe) v(vmid_bias)
  quit
end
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
    wrdata $file v(tankp) v(tankn) i(vcentre) v(iref) v(vctrl)
    destroy all
    let index = index + 1
  end
  let code = code + 1
end
quit
.endc

.end
