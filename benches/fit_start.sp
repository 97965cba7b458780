Ambrate start-up, first part: the bias cell from its enable, with the oscillator held off
.include "corner.spice"

* DEFAULTS
.param bias_on=0.2n        $ bias_en edge, half way up
.param stop=1.65u          $ the oscillator enable, where the second part takes over
.param maxstep=1n
.param edge=40p
.param source_ohms=200
.param vctrl_ohms=100k
.param band=8
.include "settings.spice"

.include "spice/ambrate_analog.spice"

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vcentre centre 0 {vdd}
vbias_en bias_en_src 0 pwl(0 0 {bias_on-edge/2} 0 {bias_on+edge/2} {vdd})
rbias_en bias_en_src bias_en {source_ohms}
vvco_en vco_en 0 0
.include "start_blocks.inc"

.options method=trap
.tran 1p {stop} 0 {maxstep}

* The second part starts from the node voltages of the last time point.
.control
set wr_singlescale
set wr_vecnames
run
wrdata bias.txt i(vsense_cp) i(vsense_vco) v(iref_tail) v(xvco.vcasc)
wrnodev state.ic
quit
.endc
.end
