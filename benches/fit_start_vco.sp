Ambrate start-up, second part: the oscillator from its own enable, on the bias state of the first part
.include "corner.spice"

* DEFAULTS
.param vco_on=0.2n         $ vco_en edge, half way up
.param stop=40n
.param maxstep=4p
.param kick_a=100u         $ 2 fC across the tank at the vco enable
.param edge=40p
.param source_ohms=200
.param vctrl_ohms=100k
.param band=8
.include "settings.spice"

.include "spice/ambrate_analog.spice"

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vcentre centre 0 {vdd}
vbias_en bias_en_src 0 {vdd}
rbias_en bias_en_src bias_en {source_ohms}
vvco_en vco_en_src 0 pwl(0 0 {vco_on-edge/2} 0 {vco_on+edge/2} {vdd})
rvco_en vco_en_src vco_en {source_ohms}
.include "start_blocks.inc"

* STATE AT THE ENABLE
* The bench script includes the first part's state.ic through corner.spice. Run alone,
* the deck starts from an operating point with bias_en high instead.

* A noiseless simulator never starts a balanced tank, so a small charge at the enable
* stands in for the noise that starts it in silicon.
ikick tankp tankn pulse(0 {kick_a} {vco_on} 5p 5p 10p 1)

.options method=trap
.tran 1p {stop} 0 {maxstep}

.control
set wr_singlescale
set wr_vecnames
run
wrdata start.txt v(tankp) v(tankn) i(vsense_vco) v(iref_tail) v(xvco.vcasc) v(xvco.tail)
quit
.endc
.end
