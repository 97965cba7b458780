Ambrate CML divider noise: short-circuit noise current of one node, the divider held at a crossing
.include "corner.spice"

* DEFAULTS
* The clock, latch and converter nodes are held where the edge deck's transient has them at
* the crossing. The tails, the converter's mirror and the bias find their own operating point,
* so that their noise reaches the held nodes.
.param v_ckp=0 s_ckp=0 v_ckn=0 s_ckn=0 v_mn=0 s_mn=0 v_mp=0 s_mp=0 v_sn=0 s_sn=0
.param v_sp=0 s_sp=0 v_x=0 s_x=0 v_x1=0 s_x1=0 v_x2=0 s_x2=0 v_out=0 s_out=0
.param tie=1
.param fstart=10k fstop=20g
.include "settings.spice"

.include "spice/ambrate_analog.spice"

* SUPPLY
vdd vdd 0 dc {vdd} ac 1  $ the input that .noise needs, never read
ven en 0 {vdd}

* BIAS AND DIVIDER
* The tank pins only reach the divider through its coupling capacitors, so they sit at vdd.
xbias vdd 0 en vmid iref_cp iref_vco iref_div iref_out bias
xcml vdd 0 en iref_div vdd vdd out cml_div2

* HELD NODES
* Each node is held at its value at the crossing through a noiseless tie. The bench sets
* s_NAME to 1 (or -1 for a pair's other side) on the crossing node, and read sums the
* selected ties' voltages, which is the short-circuit noise current through 1 Ohm.
vh_ckp h_ckp 0 {v_ckp}
rh_ckp h_ckp xcml.ckp {tie} noisy=0
vh_ckn h_ckn 0 {v_ckn}
rh_ckn h_ckn xcml.ckn {tie} noisy=0
vh_mn h_mn 0 {v_mn}
rh_mn h_mn xcml.mn {tie} noisy=0
vh_mp h_mp 0 {v_mp}
rh_mp h_mp xcml.mp {tie} noisy=0
vh_sn h_sn 0 {v_sn}
rh_sn h_sn xcml.sn {tie} noisy=0
vh_sp h_sp 0 {v_sp}
rh_sp h_sp xcml.sp {tie} noisy=0
vh_x h_x 0 {v_x}
rh_x h_x xcml.x {tie} noisy=0
vh_x1 h_x1 0 {v_x1}
rh_x1 h_x1 xcml.x1 {tie} noisy=0
vh_x2 h_x2 0 {v_x2}
rh_x2 h_x2 xcml.x2 {tie} noisy=0
vh_out h_out 0 {v_out}
rh_out h_out out {tie} noisy=0

* READ
es_ckp sum_ckp 0 h_ckp xcml.ckp {s_ckp}
es_ckn sum_ckn sum_ckp h_ckn xcml.ckn {s_ckn}
es_mn sum_mn sum_ckn h_mn xcml.mn {s_mn}
es_mp sum_mp sum_mn h_mp xcml.mp {s_mp}
es_sn sum_sn sum_mp h_sn xcml.sn {s_sn}
es_sp sum_sp sum_sn h_sp xcml.sp {s_sp}
es_x sum_x sum_sp h_x xcml.x {s_x}
es_x1 sum_x1 sum_x h_x1 xcml.x1 {s_x1}
es_x2 sum_x2 sum_x1 h_x2 xcml.x2 {s_x2}
es_out read sum_x2 h_out out {s_out}

* The bias cell's start-up loop needs a guess near its operating point.
.nodeset v(xbias.fb)={0.445*vdd} v(xbias.rref)={0.2225*vdd} v(xbias.vref)={0.445*vdd}
.nodeset v(xbias.pbias)={vdd-0.56} v(xbias.load)={vdd-0.55} v(xbias.sense)={vdd-0.05}
.nodeset v(xbias.tail)=0.26 v(xbias.nbias)=0.37

* The shunts (1 TOhm from every node) let the operating point converge without gmin stepping.
.options sparse rshunt=1e12
.csparam f_start={fstart}
.csparam f_stop={fstop}

.control
set wr_singlescale
set wr_vecnames
op
wrdata held.txt v(read)
noise v(read) vdd dec 10 $&f_start $&f_stop
setplot previous
wrdata spectrum.txt onoise_spectrum
quit
.endc

.end
