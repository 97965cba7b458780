Ambrate pump and filter noise: the pump's output noise current in each state, the filter's own noise on vctrl
.include "corner.spice"

* DEFAULTS
.param trim=3
.param vlock={vdd/2}
.param tie=1               $ ohms from the pump's output to vctrl held at vlock
.param fstart=10k fstop=20g
.include "settings.spice"

.include "spice/ambrate_analog.spice"

* SUPPLY AND CONTROLS
vdd vdd 0 dc {vdd} ac 1  $ the input that .noise needs, never read
von on 0 {vdd}
voff off 0 0
vtrim0 trim0 0 {vdd*(trim-2*floor(trim/2))}
vtrim1 trim1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim2 trim2 0 {vdd*floor(trim/4)}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}

* BIAS AND PUMP
xbias vdd 0 on vmid iref_cp iref_vco iref_div iref_out bias
xwbias 0 vmid iref_cp iref_vco iref_div iref_out wires_bias
xcp vdd 0 iref_cp vmid up upb dn dnb trim0 trim1 trim2 on off vctrl vwin cp
xwcp 0 vctrl wires_cp

* The tie is noiseless, so the voltage across it reads the pump's short-circuit noise current.
vheld held 0 {vlock}
rtie held vctrl {tie} noisy=0

* FILTER ALONE
* A large noiseless resistor gives the filter's nodes a DC path and leaves its noise unloaded.
xlpf fvctrl 0 lpf
xwlpf 0 fvctrl wires_lpf
xwfcp 0 fvctrl wires_cp
vfhold fhold 0 {vlock}
rfhold fhold fvctrl 1t noisy=0

.options sparse
.csparam supply={vdd}
.csparam f_start={fstart}
.csparam f_stop={fstop}

.control
set wr_singlescale
set wr_vecnames

* UP
alter vup dc = $&supply
alter vupb dc = 0
noise v(vctrl) vdd dec 10 $&f_start $&f_stop
setplot previous
wrdata pump_up.txt onoise_spectrum

* DOWN
alter vup dc = 0
alter vupb dc = $&supply
alter vdn dc = $&supply
alter vdnb dc = 0
noise v(vctrl) vdd dec 10 $&f_start $&f_stop
setplot previous
wrdata pump_down.txt onoise_spectrum

* OFF
alter vdn dc = 0
alter vdnb dc = $&supply
noise v(vctrl) vdd dec 10 $&f_start $&f_stop
setplot previous
wrdata pump_off.txt onoise_spectrum

* FILTER
noise v(fvctrl) vdd dec 10 $&f_start $&f_stop
setplot previous
wrdata filter.txt onoise_spectrum
quit
.endc

.end
