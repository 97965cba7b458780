Ambrate oscillator start-up gain: pair gm over the tank's differential loss at its operating point
.include "corner.spice"

* DEFAULTS
.param code=15
.param vtune=0.3
.param source_ohms=200     $ logic outputs
.param vctrl_ohms=100k     $ vctrl is driven through the loop filter, as the pump does
.param pair=1              $ number of the pair device with its drain on tankp and gate on tankn
.param pair_schematic=1    $ 1 names it xmN as the schematic does, 0 xN as an extraction does
.include "settings.spice"

.include "spice/ambrate_analog.spice"

* SUPPLIES AND CONTROLS
vdd vdd 0 {vdd}
vcentre centre 0 {vdd}
ven en_src 0 {vdd}
ren en_src en {source_ohms}
vvco_fast vco_fast_src 0 0
rvco_fast vco_fast_src vco_fast {source_ohms}
vband0 band0_src 0 {vdd*(code-2*floor(code/2))}
rband0 band0_src band0 {source_ohms}
vband1 band1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
rband1 band1_src band1 {source_ohms}
vband2 band2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
rband2 band2_src band2 {source_ohms}
vband3 band3_src 0 {vdd*floor(code/8)}
rband3 band3_src band3 {source_ohms}
vtuning vctrl_src 0 {vtune}
rtuning vctrl_src vctrl {vctrl_ohms}

* BIAS
xbias vdd 0 en vmid iref_cp iref_vco iref_div iref_out bias
xwbias 0 vmid iref_cp iref_vco iref_div iref_out wires_bias

* OSCILLATOR, COIL, FILTER AND DIVIDER INPUT
xvco vdd 0 en vco_fast vctrl vmid band0 band1 band2 band3 iref_vco tankp tankn vco
xcoil tankp tankn centre coil
xlpf vctrl 0 lpf
xwlpf 0 vctrl wires_lpf
xcml vdd 0 en iref_div tankp tankn div2 cml_div2
xwcml 0 div2 wires_cml_div2

* DIFFERENTIAL TEST CURRENT
itest tankn tankp dc 0 ac 1

.csparam pair={pair}
.csparam pair_schematic={pair_schematic}

.control
if pair_schematic > 0.5
  set gm_probe = "@n.xvco.xm{$&pair}.nsg13_lv_nmos[gm]"
  set gds_probe = "@n.xvco.xm{$&pair}.nsg13_lv_nmos[gds]"
else
  set gm_probe = "@n.xvco.x{$&pair}.nsg13_lv_nmos[gm]"
  set gds_probe = "@n.xvco.x{$&pair}.nsg13_lv_nmos[gds]"
end
op
let itail_ma = -i(vcentre) * 1e3
echo "itail_ma = $&itail_ma"
ac lin 401 3e9 7e9
let gm = $gm_probe
let gds = $gds_probe
let admittance = 1 / (v(tankp) - v(tankn))
let susceptance = imag(admittance)
let conductance = real(admittance)
meas ac resonance when susceptance=0 cross=1
meas ac net find conductance at=resonance
* The pair's own gm/2 is taken back out of the net conductance, leaving the tank's loss.
let loss = net + gm / 2
let startup_gain = gm / 2 / loss
let gm_ms = gm * 1e3
let gds_ms = gds * 1e3
let loss_ms = loss * 1e3
let resonance_mhz = resonance / 1e6
echo "startup_gain = $&startup_gain"
echo "gm_ms = $&gm_ms"
echo "gds_ms = $&gds_ms"
echo "loss_ms = $&loss_ms"
echo "resonance_mhz = $&resonance_mhz"
quit
.endc

.end
