Ambrate vco testbench, one band at one vctrl

.param code=8
.param vtune={vdd/2}

* SUPPLIES AND CONTROLS
vsupply vdd 0 {vdd}
vcentre ct 0 {vdd}
venable en 0 {vdd}
vtuning vctrl 0 {vtune}
vband0 band0 0 {vdd*(code-2*floor(code/2))}
vband1 band1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vband2 band2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vband3 band3 0 {vdd*floor(code/8)}
ireference 0 iref 20u

* OSCILLATOR AND COIL
* The coil subcircuit is spice/coil.spice, supplied with the cells.
xcoil tankp tankn ct coil
vmiddle vmid 0 {vdd/2}
xvco vdd 0 en vctrl vmid band0 band1 band2 band3 iref tankp tankn vco

* LOADS
* 30 fF of wiring and 25 fF for the cml_div2 clock input on each tank node
cwirep tankp 0 30f
cwiren tankn 0 30f
cdividerp tankp 0 25f
cdividern tankn 0 25f

* Start from a 1 mV differential offset, which leaves about 10 mV of swing in the tank.
.ic v(tankp)={vdd+0.0005} v(tankn)={vdd-0.0005}

.options method=trap
.tran 4p 7n 0 4p

.control
run
let vdiff = v(tankp) - v(tankn)

* FREQUENCY
meas tran tfirst when vdiff=0 rise=1 td=4n
meas tran tlast when vdiff=0 rise=11 td=4n
let freq_mhz = 10 / (tlast - tfirst) / 1e6
echo "freq_mhz = $&freq_mhz"

* AMPLITUDE AND START-UP
meas tran amp_v max vdiff from=6n to=7n
let envelope = vdiff / amp_v
meas tran startup_s when envelope=0.9 rise=1
let startup_ns = startup_s * 1e9
echo "startup_ns = $&startup_ns"

* CURRENTS
meas tran icentre avg i(vcentre) from=6n to=7n
meas tran isupply avg i(vsupply) from=6n to=7n
let itail_ma = -icentre * 1e3
let ivdd_ua = -isupply * 1e6
echo "itail_ma = $&itail_ma"
echo "ivdd_ua = $&ivdd_ua"
.endc

.end
