Ambrate drawn oscillator start-up gain: pair gm over the tank's differential loss, on the bias cell's output line
.include "corner.spice"

* DEFAULTS
.param code=15
.param vtune=0.3
.param source_ohms=200     $ logic outputs
.param iref_at=0.47        $ oscillator's iref node, where the bias line is read
.param iref_source=-150u   $ bias line as a source into iref with a resistor to vdd
.param iref_ohms=100k
.param vmid_bias={vdd/2}
.param pair=1              $ number of the pair device with its drain on tankp and gate on tankn
.param pair_schematic=1    $ 1 names it xmN as the schematic does, 0 xN as an extraction does
.include "settings.spice"

* SUPPLIES AND CONTROLS
vdd vdd 0 {vdd}
vcentre centre 0 {vdd}
ven en 0 {vdd}
vfast vco_fast 0 0
vband0 band0_src 0 {vdd*(code-2*floor(code/2))}
rband0 band0_src band0 {source_ohms}
vband1 band1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
rband1 band1_src band1 {source_ohms}
vband2 band2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
rband2 band2_src band2 {source_ohms}
vband3 band3_src 0 {vdd*floor(code/8)}
rband3 band3_src band3 {source_ohms}
vtuning vctrl 0 {vtune}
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

* DIFFERENTIAL TEST CURRENT
itest tankn tankp dc 0 ac 1

.csparam pair={pair}
.csparam pair_schematic={pair_schematic}

.control
if pair_schematic > 0.5
  set gm_probe = "@n.xvco.xm{$&pair}.nsg13_lv_nmos[gm]"
  set ids_probe = "@n.xvco.xm{$&pair}.nsg13_lv_nmos[ids]"
else
  set gm_probe = "@n.xvco.x{$&pair}.nsg13_lv_nmos[gm]"
  set ids_probe = "@n.xvco.x{$&pair}.nsg13_lv_nmos[ids]"
end
op
let tail_ma = -i(vcentre) * 1e3
echo "tail_ma = $&tail_ma"
ac lin 201 3e9 7e9
let gm = $gm_probe
let ids = $ids_probe
let admittance = 1 / (v(tankp) - v(tankn))
let susceptance = imag(admittance)
let conductance = real(admittance)
meas ac resonance when susceptance=0 cross=1
meas ac net find conductance at=resonance
* The pair's own gm/2 is taken back out of the net conductance, leaving the tank's loss.
let loss = net + gm / 2
let startup_gain = gm / 2 / loss
let gm_ms = gm * 1e3
let net_ms = net * 1e3
let loss_ms = loss * 1e3
let resonance_mhz = resonance / 1e6
let pair_ma = ids * 1e3
echo "startup_gain = $&startup_gain"
echo "gm_ms = $&gm_ms"
echo "net_ms = $&net_ms"
echo "loss_ms = $&loss_ms"
echo "resonance_mhz = $&resonance_mhz"
echo "pair_ma = $&pair_ma"
quit
.endc

.end
