Ambrate output path noise: short-circuit noise current of one node, the path held at a crossing
.include "corner.spice"

* DEFAULTS
* The 1244.16 MHz tap buffer, the rate mux and the driver, every gate's output node held
* where the edge deck's transient has it at the crossing, with the tap's corrector (vc), the
* mux's select flip-flops and the driver's trim (vt) held as well. The bias, the series nodes
* and the averaging filters find their own operating point.
.param v_in=0
.param v_aon=0 s_aon=0 v_gated=0 s_gated=0 v_slow=0 s_slow=0 v_restored=0 s_restored=0
.param v_slow2=0 s_slow2=0 v_sharp=0 s_sharp=0 v_drive=0 s_drive=0 v_tap=0 s_tap=0
.param v_outb=0 s_outb=0 v_vc=0 s_vc=0 v_gated_0=0 s_gated_0=0 v_gated_1=0 s_gated_1=0
.param v_gated_2=0 s_gated_2=0 v_muxout=0 s_muxout=0 v_en_0=0 s_en_0=0 v_enb_0=0 s_enb_0=0
.param v_inb_0=0 s_inb_0=0 v_en_1=0 s_en_1=0 v_enb_1=0 s_enb_1=0 v_en_2=0 s_en_2=0
.param v_enb_2=0 s_enb_2=0 v_q1_0=0 s_q1_0=0 v_q2_0=0 s_q2_0=0 v_q1_1=0 s_q1_1=0
.param v_q2_1=0 s_q2_1=0 v_q1_2=0 s_q1_2=0 v_q2_2=0 s_q2_2=0 v_in_b=0 s_in_b=0
.param v_data=0 s_data=0 v_gate_p0=0 s_gate_p0=0 v_gate_p1=0 s_gate_p1=0
.param v_gate_p2=0 s_gate_p2=0 v_gate_p3=0 s_gate_p3=0 v_gate_n0=0 s_gate_n0=0
.param v_gate_n1=0 s_gate_n1=0 v_gate_n2=0 s_gate_n2=0 v_gate_n3=0 s_gate_n3=0
.param v_pad=0 s_pad=0 v_vt=0 s_vt=0
.param tie=1
.param fstart=10k fstop=20g
.include "settings.spice"

.include "spice/ambrate_analog.spice"

* SUPPLY, INPUT AND CONTROLS
vdd vdd 0 dc {vdd} ac 1  $ the input that .noise needs, never read
von on 0 {vdd}
voff off 0 0
vin div4 0 {v_in}

* BIAS
xbias vdd 0 on vmid iref_cp iref_vco iref_div iref_out bias

* OUTPUT PATH
* The taps that are off hold their outputs low, as in the buffer bench.
xtap0 vdd 0 on div4 tap0 aon0 tapbuf
xmux vdd 0 on on off off tap0 off off aon0 off off muxout ratemux
xout vdd 0 muxout iref_out on on on on on on clk_out outbuf

* HELD NODES
* Each node is held at its value at the crossing through a noiseless tie. The bench sets
* s_NAME to 1 (or -1 for a pair's other side) on the crossing node, and read sums the
* selected ties' voltages, which is the short-circuit noise current through 1 Ohm.
vh_aon h_aon 0 {v_aon}
rh_aon h_aon aon0 {tie} noisy=0
vh_gated h_gated 0 {v_gated}
rh_gated h_gated xtap0.gated {tie} noisy=0
vh_slow h_slow 0 {v_slow}
rh_slow h_slow xtap0.slow {tie} noisy=0
vh_restored h_restored 0 {v_restored}
rh_restored h_restored xtap0.restored {tie} noisy=0
vh_slow2 h_slow2 0 {v_slow2}
rh_slow2 h_slow2 xtap0.slow2 {tie} noisy=0
vh_sharp h_sharp 0 {v_sharp}
rh_sharp h_sharp xtap0.sharp {tie} noisy=0
vh_drive h_drive 0 {v_drive}
rh_drive h_drive xtap0.drive {tie} noisy=0
vh_tap h_tap 0 {v_tap}
rh_tap h_tap tap0 {tie} noisy=0
vh_outb h_outb 0 {v_outb}
rh_outb h_outb xtap0.outb {tie} noisy=0
vh_vc h_vc 0 {v_vc}
rh_vc h_vc xtap0.vc {tie} noisy=0
vh_gated_0 h_gated_0 0 {v_gated_0}
rh_gated_0 h_gated_0 xmux.gated_0 {tie} noisy=0
vh_gated_1 h_gated_1 0 {v_gated_1}
rh_gated_1 h_gated_1 xmux.gated_1 {tie} noisy=0
vh_gated_2 h_gated_2 0 {v_gated_2}
rh_gated_2 h_gated_2 xmux.gated_2 {tie} noisy=0
vh_muxout h_muxout 0 {v_muxout}
rh_muxout h_muxout muxout {tie} noisy=0
vh_en_0 h_en_0 0 {v_en_0}
rh_en_0 h_en_0 xmux.en_0 {tie} noisy=0
vh_enb_0 h_enb_0 0 {v_enb_0}
rh_enb_0 h_enb_0 xmux.enb_0 {tie} noisy=0
vh_inb_0 h_inb_0 0 {v_inb_0}
rh_inb_0 h_inb_0 xmux.inb_0 {tie} noisy=0
vh_en_1 h_en_1 0 {v_en_1}
rh_en_1 h_en_1 xmux.en_1 {tie} noisy=0
vh_enb_1 h_enb_1 0 {v_enb_1}
rh_enb_1 h_enb_1 xmux.enb_1 {tie} noisy=0
vh_en_2 h_en_2 0 {v_en_2}
rh_en_2 h_en_2 xmux.en_2 {tie} noisy=0
vh_enb_2 h_enb_2 0 {v_enb_2}
rh_enb_2 h_enb_2 xmux.enb_2 {tie} noisy=0
vh_q1_0 h_q1_0 0 {v_q1_0}
rh_q1_0 h_q1_0 xmux.q1_0 {tie} noisy=0
vh_q2_0 h_q2_0 0 {v_q2_0}
rh_q2_0 h_q2_0 xmux.q2_0 {tie} noisy=0
vh_q1_1 h_q1_1 0 {v_q1_1}
rh_q1_1 h_q1_1 xmux.q1_1 {tie} noisy=0
vh_q2_1 h_q2_1 0 {v_q2_1}
rh_q2_1 h_q2_1 xmux.q2_1 {tie} noisy=0
vh_q1_2 h_q1_2 0 {v_q1_2}
rh_q1_2 h_q1_2 xmux.q1_2 {tie} noisy=0
vh_q2_2 h_q2_2 0 {v_q2_2}
rh_q2_2 h_q2_2 xmux.q2_2 {tie} noisy=0
vh_in_b h_in_b 0 {v_in_b}
rh_in_b h_in_b xout.in_b {tie} noisy=0
vh_data h_data 0 {v_data}
rh_data h_data xout.data {tie} noisy=0
vh_gate_p0 h_gate_p0 0 {v_gate_p0}
rh_gate_p0 h_gate_p0 xout.gate_p0 {tie} noisy=0
vh_gate_p1 h_gate_p1 0 {v_gate_p1}
rh_gate_p1 h_gate_p1 xout.gate_p1 {tie} noisy=0
vh_gate_p2 h_gate_p2 0 {v_gate_p2}
rh_gate_p2 h_gate_p2 xout.gate_p2 {tie} noisy=0
vh_gate_p3 h_gate_p3 0 {v_gate_p3}
rh_gate_p3 h_gate_p3 xout.gate_p3 {tie} noisy=0
vh_gate_n0 h_gate_n0 0 {v_gate_n0}
rh_gate_n0 h_gate_n0 xout.gate_n0 {tie} noisy=0
vh_gate_n1 h_gate_n1 0 {v_gate_n1}
rh_gate_n1 h_gate_n1 xout.gate_n1 {tie} noisy=0
vh_gate_n2 h_gate_n2 0 {v_gate_n2}
rh_gate_n2 h_gate_n2 xout.gate_n2 {tie} noisy=0
vh_gate_n3 h_gate_n3 0 {v_gate_n3}
rh_gate_n3 h_gate_n3 xout.gate_n3 {tie} noisy=0
vh_pad h_pad 0 {v_pad}
rh_pad h_pad clk_out {tie} noisy=0
vh_vt h_vt 0 {v_vt}
rh_vt h_vt xout.vt {tie} noisy=0

* READ
es_aon sum_aon 0 h_aon aon0 {s_aon}
es_gated sum_gated sum_aon h_gated xtap0.gated {s_gated}
es_slow sum_slow sum_gated h_slow xtap0.slow {s_slow}
es_restored sum_restored sum_slow h_restored xtap0.restored {s_restored}
es_slow2 sum_slow2 sum_restored h_slow2 xtap0.slow2 {s_slow2}
es_sharp sum_sharp sum_slow2 h_sharp xtap0.sharp {s_sharp}
es_drive sum_drive sum_sharp h_drive xtap0.drive {s_drive}
es_tap sum_tap sum_drive h_tap tap0 {s_tap}
es_outb sum_outb sum_tap h_outb xtap0.outb {s_outb}
es_vc sum_vc sum_outb h_vc xtap0.vc {s_vc}
es_gated_0 sum_gated_0 sum_vc h_gated_0 xmux.gated_0 {s_gated_0}
es_gated_1 sum_gated_1 sum_gated_0 h_gated_1 xmux.gated_1 {s_gated_1}
es_gated_2 sum_gated_2 sum_gated_1 h_gated_2 xmux.gated_2 {s_gated_2}
es_muxout sum_muxout sum_gated_2 h_muxout muxout {s_muxout}
es_en_0 sum_en_0 sum_muxout h_en_0 xmux.en_0 {s_en_0}
es_enb_0 sum_enb_0 sum_en_0 h_enb_0 xmux.enb_0 {s_enb_0}
es_inb_0 sum_inb_0 sum_enb_0 h_inb_0 xmux.inb_0 {s_inb_0}
es_en_1 sum_en_1 sum_inb_0 h_en_1 xmux.en_1 {s_en_1}
es_enb_1 sum_enb_1 sum_en_1 h_enb_1 xmux.enb_1 {s_enb_1}
es_en_2 sum_en_2 sum_enb_1 h_en_2 xmux.en_2 {s_en_2}
es_enb_2 sum_enb_2 sum_en_2 h_enb_2 xmux.enb_2 {s_enb_2}
es_q1_0 sum_q1_0 sum_enb_2 h_q1_0 xmux.q1_0 {s_q1_0}
es_q2_0 sum_q2_0 sum_q1_0 h_q2_0 xmux.q2_0 {s_q2_0}
es_q1_1 sum_q1_1 sum_q2_0 h_q1_1 xmux.q1_1 {s_q1_1}
es_q2_1 sum_q2_1 sum_q1_1 h_q2_1 xmux.q2_1 {s_q2_1}
es_q1_2 sum_q1_2 sum_q2_1 h_q1_2 xmux.q1_2 {s_q1_2}
es_q2_2 sum_q2_2 sum_q1_2 h_q2_2 xmux.q2_2 {s_q2_2}
es_in_b sum_in_b sum_q2_2 h_in_b xout.in_b {s_in_b}
es_data sum_data sum_in_b h_data xout.data {s_data}
es_gate_p0 sum_gate_p0 sum_data h_gate_p0 xout.gate_p0 {s_gate_p0}
es_gate_p1 sum_gate_p1 sum_gate_p0 h_gate_p1 xout.gate_p1 {s_gate_p1}
es_gate_p2 sum_gate_p2 sum_gate_p1 h_gate_p2 xout.gate_p2 {s_gate_p2}
es_gate_p3 sum_gate_p3 sum_gate_p2 h_gate_p3 xout.gate_p3 {s_gate_p3}
es_gate_n0 sum_gate_n0 sum_gate_p3 h_gate_n0 xout.gate_n0 {s_gate_n0}
es_gate_n1 sum_gate_n1 sum_gate_n0 h_gate_n1 xout.gate_n1 {s_gate_n1}
es_gate_n2 sum_gate_n2 sum_gate_n1 h_gate_n2 xout.gate_n2 {s_gate_n2}
es_gate_n3 sum_gate_n3 sum_gate_n2 h_gate_n3 xout.gate_n3 {s_gate_n3}
es_pad sum_pad sum_gate_n3 h_pad clk_out {s_pad}
es_vt read sum_pad h_vt xout.vt {s_vt}

* The bias cell's start-up loop needs a guess near its operating point.
.nodeset v(xbias.fb)={0.445*vdd} v(xbias.rref)={0.2225*vdd} v(xbias.vref)={0.445*vdd}
.nodeset v(xbias.pbias)={vdd-0.56} v(xbias.load)={vdd-0.55} v(xbias.sense)={vdd-0.05}
.nodeset v(xbias.tail)=0.26 v(xbias.nbias)=0.37 v(iref_out)=0.54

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
