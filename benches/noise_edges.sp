Ambrate edge noise: one transient of the divider chain, detector and output path for the edges' bias points
.include "corner.spice"

* DEFAULTS
.param tank_hz=4976.64meg
.param swing=0.8           $ the tank's differential peak
.param tank_ohms=100       $ each tank side's source impedance
.param ref_at=1.1n         $ the reference's rising edge, half way up
.param edge=40p            $ reference and control edges, 0 to 100 %
.param source_ohms=200     $ reference driver and logic outputs
.param vlock={vdd/2}
.param trim=3
.param stop=1.8n           $ the first output edge has passed the pad by 1.65 ns
.param maxstep=4p          $ 10 steps or more on every edge of the path
.include "settings.spice"

.include "spice/ambrate_analog.spice"

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
von on_src 0 {vdd}
ron on_src on {source_ohms}
voff off_src 0 0
roff off_src off {source_ohms}
vtrim0 trim0 0 {vdd*(trim-2*floor(trim/2))}
vtrim1 trim1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim2 trim2 0 {vdd*floor(trim/4)}
vvctrl vctrl 0 {vlock}

* TANK
* A sine of the running tank's swing stands in for the oscillator, whose own noise is
* counted elsewhere.
vtankp tankp_src 0 dc {vdd} sin({vdd} {swing/2} {tank_hz} 0 0 0)
rtankp tankp_src tankp {tank_ohms}
vtankn tankn_src 0 dc {vdd} sin({vdd} {swing/2} {tank_hz} 0 0 180)
rtankn tankn_src tankn {tank_ohms}

* REFERENCE
vref ref_src 0 pulse(0 {vdd} {ref_at-edge/2} {edge} {edge} {1/(tank_hz/32)/2-edge} {32/tank_hz})
rref ref_src ref_clk {source_ohms}

* BIAS
xbias vdd 0 on vmid iref_cp iref_vco iref_div iref_out bias
xwbias 0 vmid iref_cp iref_vco iref_div iref_out wires_bias

* DETECTOR AND PUMP
xpfd vdd 0 ref_clk fb off off up upb dn dnb pfd
xwpfd 0 up upb dn dnb wires_pfd
xcp vdd 0 iref_cp vmid up upb dn dnb trim0 trim1 trim2 on off vctrl vwin cp

* DIVIDER CHAIN
xcml vdd 0 on iref_div tankp tankn div2 cml_div2
xwcml 0 div2 wires_cml_div2
xdiv4 vdd 0 div2 div4 tspc_div2
xwdiv4 0 div4 wires_tspc_div2
xdiv8 vdd 0 div4 div8 tspc_div2
xwdiv8 0 div8 wires_tspc_div2
xdiv16 vdd 0 div8 div16 tspc_div2
xwdiv16 0 div16 wires_tspc_div2
xdiv32 vdd 0 div16 fb tspc_div2
xwdiv32 0 fb wires_tspc_div2
xfb2 vdd 0 fb fb2 tspc_div2
xwfb2 0 fb2 wires_tspc_div2
xref2 vdd 0 ref_clk ref2 tspc_div2
xwref2 0 ref2 wires_tspc_div2

* OUTPUT PATH AT 1244.16 MHZ
xtap0 vdd 0 on div4 tap0 aon0 tapbuf
xwtap0 0 tap0 aon0 wires_tapbuf
xtap1 vdd 0 off div8 tap1 aon1 tapbuf
xwtap1 0 tap1 aon1 wires_tapbuf
xtap2 vdd 0 off fb tap2 aon2 tapbuf
xwtap2 0 tap2 aon2 wires_tapbuf
xmux vdd 0 on on off off tap0 tap1 tap2 aon0 aon1 aon2 muxout ratemux
xwmux 0 muxout wires_ratemux
xout vdd 0 muxout iref_out on on on on on on clk_out outbuf
xwout 0 clk_out wires_outbuf
cpad clk_out 0 1p

* START
* div2 starts high and every TSPC stage of the loop low with its clock low, about to rise,
* so that the chain ripples up to fb on div2's first rising edge, and fb rises near 1.2 ns,
* just after the reference. The counting stages start high, their clocks low.
.ic v(tankp)={vdd} v(tankn)={vdd} v(xcml.mp)={vdd-0.1} v(xcml.mn)={vdd-0.4} v(div2)={vdd}
.ic v(xdiv4.qb)=0 v(xdiv4.x)=0 v(xdiv4.y)={vdd} v(xdiv4.n1)={vdd} v(xdiv4.qi)={vdd} v(div4)=0
.ic v(xdiv8.qb)=0 v(xdiv8.x)={vdd} v(xdiv8.y)={vdd} v(xdiv8.n1)={vdd} v(xdiv8.qi)={vdd} v(div8)=0
.ic v(xdiv16.qb)=0 v(xdiv16.x)={vdd} v(xdiv16.y)={vdd} v(xdiv16.n1)={vdd} v(xdiv16.qi)={vdd} v(div16)=0
.ic v(xdiv32.qb)=0 v(xdiv32.x)={vdd} v(xdiv32.y)={vdd} v(xdiv32.n1)={vdd} v(xdiv32.qi)={vdd} v(fb)=0
.ic v(xfb2.qb)={vdd} v(xfb2.x)=0 v(xfb2.y)={vdd} v(xfb2.n1)=0 v(xfb2.qi)=0 v(fb2)={vdd}
.ic v(xref2.qb)={vdd} v(xref2.x)=0 v(xref2.y)={vdd} v(xref2.n1)=0 v(xref2.qi)=0 v(ref2)={vdd}

* The detector starts cleared, its disable latches in the state that holds up and dn off.
.ic v(xpfd.q_up)=0 v(xpfd.q_dn)=0
.ic v(xpfd.qn_up)={vdd} v(xpfd.dis_up)={vdd} v(xpfd.disn_up)=0
.ic v(xpfd.qn_dn)={vdd} v(xpfd.dis_dn)={vdd} v(xpfd.disn_dn)=0

* The bias cell's start-up loop needs a guess near its operating point.
.nodeset v(xbias.fb)={0.445*vdd} v(xbias.rref)={0.2225*vdd} v(xbias.vref)={0.445*vdd}
.nodeset v(xbias.pbias)={vdd-0.56} v(xbias.load)={vdd-0.55} v(xbias.sense)={vdd-0.05}
.nodeset v(xbias.tail)=0.26 v(xbias.nbias)=0.37 v(iref_out)=0.54

* The tap buffer, the mux and the driver start from the settled state of the buffer bench at
* 1244.16 MHz (benches/buffer_states), whose .ic lines for xtap0, xmux and xout the bench
* includes, so that the mux has loaded the tap's select and the tap's corrector and the
* driver's trim stand at their settled values.

.options method=trap
.csparam t_stop={stop}
.csparam max_step={maxstep}

.control
set wr_singlescale
set wr_vecnames
tran 0.5p $&t_stop 0 $&max_step
wrdata chain.txt v(tankp) v(tankn) v(xcml.ckp) v(xcml.ckn) v(xcml.mp) v(xcml.mn) v(xcml.sp) v(xcml.sn)
+ v(xcml.x) v(xcml.x1) v(xcml.x2) v(div2)
+ v(xdiv4.x) v(xdiv4.y) v(xdiv4.qb) v(xdiv4.qi) v(div4)
+ v(xdiv8.x) v(xdiv8.y) v(xdiv8.qb) v(xdiv8.qi) v(div8)
+ v(xdiv16.x) v(xdiv16.y) v(xdiv16.qb) v(xdiv16.qi) v(div16)
+ v(xdiv32.x) v(xdiv32.y) v(xdiv32.qb) v(xdiv32.qi) v(fb)
wrdata detector.txt v(ref_clk) v(fb) v(xpfd.refselb) v(xpfd.clk_up) v(xpfd.rin_up) v(xpfd.dis_up) v(xpfd.disn_up)
+ v(xpfd.qn_up) v(xpfd.q_up) v(xpfd.up_a) v(up) v(xpfd.up_c) v(upb)
+ v(xpfd.fbselb) v(xpfd.clk_dn) v(xpfd.rin_dn) v(xpfd.dis_dn) v(xpfd.disn_dn)
+ v(xpfd.qn_dn) v(xpfd.q_dn) v(xpfd.dn_a) v(dn) v(xpfd.dn_c) v(dnb)
+ v(xpfd.pre) v(xpfd.delay) v(xpfd.rstb) v(xpfd.rst) v(xpfd.rst_arm)
wrdata output.txt v(div4) v(aon0) v(xtap0.gated) v(xtap0.slow) v(xtap0.restored) v(xtap0.slow2) v(xtap0.sharp)
+ v(xtap0.drive) v(tap0) v(xtap0.outb) v(xtap0.vc)
+ v(xmux.gated_0) v(xmux.gated_1) v(xmux.gated_2) v(muxout) v(xmux.en_0) v(xmux.enb_0) v(xmux.inb_0)
+ v(xmux.en_1) v(xmux.enb_1) v(xmux.en_2) v(xmux.enb_2)
+ v(xmux.q1_0) v(xmux.q2_0) v(xmux.q1_1) v(xmux.q2_1) v(xmux.q1_2) v(xmux.q2_2)
+ v(xout.in_b) v(xout.data) v(xout.gate_p0) v(xout.gate_p1) v(xout.gate_p2) v(xout.gate_p3)
+ v(xout.gate_n0) v(xout.gate_n1) v(xout.gate_n2) v(xout.gate_n3) v(clk_out) v(xout.vt)
quit
.endc

.end
