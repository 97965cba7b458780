Ambrate oscillator noise: the tank's short-circuit noise current at bias points of its cycle
.include "corner.spice"

* DEFAULTS
.param band=10
.param vtune={vdd/2}
.param tie=1               $ ohms from each tank node to its held voltage
.param npoints=8           $ bias points run, point0 onwards
.param p0={vdd} p1={vdd} p2={vdd} p3={vdd} p4={vdd} p5={vdd} p6={vdd} p7={vdd}  $ tankp at each point
.param n0={vdd} n1={vdd} n2={vdd} n3={vdd} n4={vdd} n5={vdd} n6={vdd} n7={vdd}  $ tankn at each point
.param fstart=10k fstop=20g
.include "settings.spice"

.include "spice/ambrate_analog.spice"

* SUPPLIES AND CONTROLS
vdd vdd 0 {vdd}
ven en 0 {vdd}
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vband3 band3 0 {vdd*floor(band/8)}
vtuning vctrl 0 {vtune}

* BIAS AND OSCILLATOR
xbias vdd 0 en vmid iref_cp iref_vco iref_div iref_out bias
xwbias 0 vmid iref_cp iref_vco iref_div iref_out wires_bias
xvco vdd 0 en vctrl vmid band0 band1 band2 band3 iref_vco tankp tankn vco
xwvco 0 tankp tankn wires_vco

* TAIL PROBE
* A unit current at the tail gives the sign with which the pair hands the tail's own noise
* to the tank at each bias point, which the noise spectrum alone does not show. It is also
* the input that .noise needs.
iprobe xvco.tail 0 dc 0 ac 1

* HELD TANK
* The coil would short the held nodes, so it is left out here and has its own run below.
* The ties are noiseless, because 1 ohm of thermal noise would hide every device here.
vheldp heldp 0 {p0}
rtiep heldp tankp {tie} noisy=0
vheldn heldn 0 {n0}
rtien heldn tankn {tie} noisy=0

* COIL ALONE
xcoil coilp coiln coilc coil
vcoilc coilc 0 0
rcoilp coilp 0 {tie} noisy=0
rcoiln coiln 0 {tie} noisy=0

.options sparse
.csparam npoints={npoints}
.csparam f_start={fstart}
.csparam f_stop={fstop}
.csparam p0={p0}
.csparam p1={p1}
.csparam p2={p2}
.csparam p3={p3}
.csparam p4={p4}
.csparam p5={p5}
.csparam p6={p6}
.csparam p7={p7}
.csparam n0={n0}
.csparam n1={n1}
.csparam n2={n2}
.csparam n3={n3}
.csparam n4={n4}
.csparam n5={n5}
.csparam n6={n6}
.csparam n7={n7}

.control
set wr_singlescale
set wr_vecnames
let held_p = vector(8)
let held_n = vector(8)
let held_p[0] = p0
let held_p[1] = p1
let held_p[2] = p2
let held_p[3] = p3
let held_p[4] = p4
let held_p[5] = p5
let held_p[6] = p6
let held_p[7] = p7
let held_n[0] = n0
let held_n[1] = n1
let held_n[2] = n2
let held_n[3] = n3
let held_n[4] = n4
let held_n[5] = n5
let held_n[6] = n6
let held_n[7] = n7
let index = 0
while index < npoints
  * BIAS POINT
  let vp = held_p[index]
  let vn = held_n[index]
  alter vheldp dc = $&vp
  alter vheldn dc = $&vn
  noise v(tankp,tankn) iprobe dec 10 $&f_start $&f_stop
  setplot previous
  set file = "point{$&index}.txt"
  wrdata $file onoise_spectrum
  ac lin 1 $&f_start $&f_start
  let tail_gain = real(v(tankp) - v(tankn))
  set file = "tail{$&index}.txt"
  wrdata $file tail_gain
  let index = index + 1
end

* COIL
noise v(coilp,coiln) iprobe dec 10 $&f_start $&f_stop
setplot previous
wrdata coil.txt onoise_spectrum
quit
.endc

.end
