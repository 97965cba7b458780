Ambrate pump: up and down currents against vctrl, each pump on its own bias cell
.include "corner.spice"

* DEFAULTS
.param trim=3
.param low=0.1 high={vdd-0.1} step=0.02
.include "settings.spice"

.include "spice/ambrate_analog.spice"

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
von on 0 {vdd}
voff off 0 0
vtrim0 trim0 0 {vdd*(trim-2*floor(trim/2))}
vtrim1 trim1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim2 trim2 0 {vdd*floor(trim/4)}

* BIAS
xbias_up vdd 0 on vmid_up iref_up iref_vco_up iref_div_up iref_out_up bias
xwbias_up 0 vmid_up iref_up iref_vco_up iref_div_up iref_out_up wires_bias
xbias_dn vdd 0 on vmid_dn iref_dn iref_vco_dn iref_div_dn iref_out_dn bias
xwbias_dn 0 vmid_dn iref_dn iref_vco_dn iref_div_dn iref_out_dn wires_bias

* PUMPS
* One pump holds up on and the other down on. vctrl is held by a swept source, and
* each pump reaches it through a zero-volt source that reads its current.
xup vdd 0 iref_up vmid_up on off off on trim0 trim1 trim2 on off vc_up vwin_up cp
xwup 0 vc_up wires_cp
xdn vdd 0 iref_dn vmid_dn off on on off trim0 trim1 trim2 on off vc_dn vwin_dn cp
xwdn 0 vc_dn wires_cp
vc vc 0 0.6
vsense_up vc vc_up 0
vsense_dn vc vc_dn 0

.csparam sweep_low={low}
.csparam sweep_high={high}
.csparam sweep_step={step}

.control
dc vc $&sweep_low $&sweep_high $&sweep_step
let up_a = -i(vsense_up)
let down_a = i(vsense_dn)
set wr_singlescale
set wr_vecnames
wrdata pump.txt up_a down_a
quit
.endc
.end
