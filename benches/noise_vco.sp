Ambrate oscillator noise: the tank's short-circuit noise current at bias points of its cycle
.include "corner.spice"

* DEFAULTS
.param band=10
.param vtune={vdd/2}
.param tie=1               $ ohms from each tank node to its held voltage
.param npoints=8           $ bias points run, point0 onwards, 32 at most
.param p0={vdd} p1={vdd} p2={vdd} p3={vdd} p4={vdd} p5={vdd} p6={vdd} p7={vdd}  $ tankp at each point
.param p8={vdd} p9={vdd} p10={vdd} p11={vdd} p12={vdd} p13={vdd} p14={vdd} p15={vdd}
.param p16={vdd} p17={vdd} p18={vdd} p19={vdd} p20={vdd} p21={vdd} p22={vdd} p23={vdd}
.param p24={vdd} p25={vdd} p26={vdd} p27={vdd} p28={vdd} p29={vdd} p30={vdd} p31={vdd}
.param n0={vdd} n1={vdd} n2={vdd} n3={vdd} n4={vdd} n5={vdd} n6={vdd} n7={vdd}  $ tankn at each point
.param n8={vdd} n9={vdd} n10={vdd} n11={vdd} n12={vdd} n13={vdd} n14={vdd} n15={vdd}
.param n16={vdd} n17={vdd} n18={vdd} n19={vdd} n20={vdd} n21={vdd} n22={vdd} n23={vdd}
.param n24={vdd} n25={vdd} n26={vdd} n27={vdd} n28={vdd} n29={vdd} n30={vdd} n31={vdd}
.param fstart=10k fstop=20g
.include "settings.spice"

.include "spice/ambrate_analog.spice"

* SUPPLIES AND CONTROLS
vdd vdd 0 {vdd}
ven en 0 {vdd}
vvco_fast vco_fast 0 0
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vband3 band3 0 {vdd*floor(band/8)}
vtuning vctrl 0 {vtune}

* BIAS AND OSCILLATOR
xbias vdd 0 en vmid iref_cp iref_vco iref_div iref_out bias
xwbias 0 vmid iref_cp iref_vco iref_div iref_out wires_bias
xvco vdd 0 en vco_fast vctrl vmid band0 band1 band2 band3 iref_vco tankp tankn vco

* TAIL PROBE
* A unit current at the tail gives the gain, amplitude and sign, with which the pair hands
* the tail's own noise to the tank at each bias point, which the noise spectrum alone does
* not show. It is also the input that .noise needs.
iprobe xvco.tail 0 dc 0 ac 1

* VARACTOR GATES
* The varactors see their gate less vctrl, so the mean of the two gates moves the
* frequency as vctrl does, with the opposite sign.
egatep gatehalf 0 xvco.vgp 0 0.5
egaten gates gatehalf xvco.vgn 0 0.5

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
.csparam p8={p8}
.csparam p9={p9}
.csparam p10={p10}
.csparam p11={p11}
.csparam p12={p12}
.csparam p13={p13}
.csparam p14={p14}
.csparam p15={p15}
.csparam p16={p16}
.csparam p17={p17}
.csparam p18={p18}
.csparam p19={p19}
.csparam p20={p20}
.csparam p21={p21}
.csparam p22={p22}
.csparam p23={p23}
.csparam p24={p24}
.csparam p25={p25}
.csparam p26={p26}
.csparam p27={p27}
.csparam p28={p28}
.csparam p29={p29}
.csparam p30={p30}
.csparam p31={p31}
.csparam n0={n0}
.csparam n1={n1}
.csparam n2={n2}
.csparam n3={n3}
.csparam n4={n4}
.csparam n5={n5}
.csparam n6={n6}
.csparam n7={n7}
.csparam n8={n8}
.csparam n9={n9}
.csparam n10={n10}
.csparam n11={n11}
.csparam n12={n12}
.csparam n13={n13}
.csparam n14={n14}
.csparam n15={n15}
.csparam n16={n16}
.csparam n17={n17}
.csparam n18={n18}
.csparam n19={n19}
.csparam n20={n20}
.csparam n21={n21}
.csparam n22={n22}
.csparam n23={n23}
.csparam n24={n24}
.csparam n25={n25}
.csparam n26={n26}
.csparam n27={n27}
.csparam n28={n28}
.csparam n29={n29}
.csparam n30={n30}
.csparam n31={n31}

.control
set wr_singlescale
set wr_vecnames
let held_p = vector(32)
let held_n = vector(32)
let held_p[0] = p0
let held_p[1] = p1
let held_p[2] = p2
let held_p[3] = p3
let held_p[4] = p4
let held_p[5] = p5
let held_p[6] = p6
let held_p[7] = p7
let held_p[8] = p8
let held_p[9] = p9
let held_p[10] = p10
let held_p[11] = p11
let held_p[12] = p12
let held_p[13] = p13
let held_p[14] = p14
let held_p[15] = p15
let held_p[16] = p16
let held_p[17] = p17
let held_p[18] = p18
let held_p[19] = p19
let held_p[20] = p20
let held_p[21] = p21
let held_p[22] = p22
let held_p[23] = p23
let held_p[24] = p24
let held_p[25] = p25
let held_p[26] = p26
let held_p[27] = p27
let held_p[28] = p28
let held_p[29] = p29
let held_p[30] = p30
let held_p[31] = p31
let held_n[0] = n0
let held_n[1] = n1
let held_n[2] = n2
let held_n[3] = n3
let held_n[4] = n4
let held_n[5] = n5
let held_n[6] = n6
let held_n[7] = n7
let held_n[8] = n8
let held_n[9] = n9
let held_n[10] = n10
let held_n[11] = n11
let held_n[12] = n12
let held_n[13] = n13
let held_n[14] = n14
let held_n[15] = n15
let held_n[16] = n16
let held_n[17] = n17
let held_n[18] = n18
let held_n[19] = n19
let held_n[20] = n20
let held_n[21] = n21
let held_n[22] = n22
let held_n[23] = n23
let held_n[24] = n24
let held_n[25] = n25
let held_n[26] = n26
let held_n[27] = n27
let held_n[28] = n28
let held_n[29] = n29
let held_n[30] = n30
let held_n[31] = n31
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
  noise v(gates) iprobe dec 10 $&f_start $&f_stop
  setplot previous
  set file = "gates{$&index}.txt"
  wrdata $file onoise_spectrum
  let index = index + 1
end

* COIL
noise v(coilp,coiln) iprobe dec 10 $&f_start $&f_stop
setplot previous
wrdata coil.txt onoise_spectrum
quit
.endc

.end
