Ambrate output path at one rate: last chain stages, tap buffers, rate mux and driver into the pad

.include "corner.spice"

* RATE SETTINGS, rate 0 (1244.16 MHz) by default
.param en0=1 en1=0 en2=0
.param seg0=1 seg1=1 seg2=1 seg3=1
.param obias0=1 obias1=1
.param period=803.755p edge=35p
.param t_stop={12*period} t_step={period/100}

* START STATE
* With whole_state=1 a state file included through corner.spice sets every node, as an
* earlier run of this deck ended. Otherwise the run starts from DC with the correctors
* at the values below.
.param whole_state=0
.param vc0={vdd/2} hold0={vdd/2} average0={vdd/2} averageb0={vdd/2}
.param vc1={vdd/2} hold1={vdd/2} average1={vdd/2} averageb1={vdd/2}
.param vc2={vdd/2} hold2={vdd/2} average2={vdd/2} averageb2={vdd/2}
.param vtrim={vdd/2} pad_average={vdd/2}

.include "settings.spice"

.include "spice/wires/tspc_div2.spice"
.include "spice/wires/tapbuf.spice"
.include "spice/wires/ratemux.spice"
.include "spice/wires/outbuf.spice"
.include "spice/wires/bias.spice"

* SUPPLY
vdd vdd 0 {vdd}

* CHAIN
* The tap's own TSPC stage, clocked at twice the tap rate with the edges of the stage
* above it and loaded by the stage below. The 4 fF is the detector input, which only the
* 155.52 MHz tap drives. All three tap buffers hang on this one node, so the off taps'
* always-on inverters load it too. The clock falls at once, so that the tap's first high
* phase is as short as the chain allows.
vclock clock_src 0 pulse({vdd} 0 0 {edge} {edge} {period/4-edge} {period/2})
rclock clock_src clock 300
xstage vdd 0 clock chain tspc_div2
xwstage 0 chain wires_tspc_div2
xnext vdd 0 chain next tspc_div2
xwnext 0 next wires_tspc_div2
cpfd chain 0 4f

* LOGIC CONTROLS, through the logic's output impedance
vrst rst_n_src 0 {vdd}
rrst rst_n_src rst_n 200
vbias_en bias_en_src 0 {vdd}
rbias_en bias_en_src bias_en 200
vtap_en0 tap_en0_src 0 {vdd*en0}
rtap_en0 tap_en0_src tap_en0 200
vtap_en1 tap_en1_src 0 {vdd*en1}
rtap_en1 tap_en1_src tap_en1 200
vtap_en2 tap_en2_src 0 {vdd*en2}
rtap_en2 tap_en2_src tap_en2 200
vseg0 seg0_src 0 {vdd*seg0}
rseg0 seg0_src seg0 200
vseg1 seg1_src 0 {vdd*seg1}
rseg1 seg1_src seg1 200
vseg2 seg2_src 0 {vdd*seg2}
rseg2 seg2_src seg2 200
vseg3 seg3_src 0 {vdd*seg3}
rseg3 seg3_src seg3 200
vobias0 obias0_src 0 {vdd*obias0}
robias0 obias0_src obias0 200
vobias1 obias1_src 0 {vdd*obias1}
robias1 obias1_src obias1 200

* BIAS
xbias vdd 0 bias_en vmid iref_cp iref_vco iref_div iref_out bias
xwbias 0 vmid iref_cp iref_vco iref_div iref_out wires_bias

* OUTPUT PATH
* On the chip each tap buffer hangs on a chain node of its own, so only the tap that is on
* is simulated. An off tap holds its output low, and its always-on inverter clocks only
* mux flip-flops that keep their state, so both are held low here.
.if (en0 == 1)
xtap0 vdd 0 tap_en0 chain tap0 aon0 tapbuf
xwtap0 0 tap0 aon0 wires_tapbuf
.else
voff0 tap0 0 0
vaon0 aon0 0 0
.endif
.if (en1 == 1)
xtap1 vdd 0 tap_en1 chain tap1 aon1 tapbuf
xwtap1 0 tap1 aon1 wires_tapbuf
.else
voff1 tap1 0 0
vaon1 aon1 0 0
.endif
.if (en2 == 1)
xtap2 vdd 0 tap_en2 chain tap2 aon2 tapbuf
xwtap2 0 tap2 aon2 wires_tapbuf
.else
voff2 tap2 0 0
vaon2 aon2 0 0
.endif
xmux vdd 0 rst_n tap_en0 tap_en1 tap_en2 tap0 tap1 tap2 aon0 aon1 aon2 muxout ratemux
xwmux 0 muxout wires_ratemux
xout vdd 0 muxout iref_out obias0 obias1 seg0 seg1 seg2 seg3 clk_out outbuf
xwout 0 clk_out wires_outbuf

* PAD
cpad clk_out 0 1p

.if (whole_state == 0)

* DC START
* The TSPC stages' dynamic nodes have no DC operating point at slow and fast, so each
* starts in its clock-high state.
.ic v(xstage.qb)={vdd} v(xstage.x)=0 v(xstage.y)=0 v(xstage.n1)={vdd} v(xstage.qi)=0 v(chain)={vdd}
.ic v(xnext.qb)={vdd} v(xnext.x)=0 v(xnext.y)=0 v(xnext.n1)={vdd} v(xnext.qi)=0 v(next)={vdd}

* The bias cell's start-up loop needs a guess near its operating point to avoid gmin stepping.
.nodeset v(xbias.fb)={0.445*vdd} v(xbias.rref)={0.2225*vdd} v(xbias.vref)={0.445*vdd}
.nodeset v(xbias.pbias)={vdd-0.56} v(xbias.load)={vdd-0.55} v(xbias.sense)={vdd-0.05}
.nodeset v(xbias.tail)=0.26 v(xbias.nbias)=0.37 v(iref_out)=0.54

* The rate mux has already loaded the select of the tap that is on.
.ic v(xmux.q1_0)={vdd*en0} v(xmux.q2_0)={vdd*en0}
.ic v(xmux.q1_1)={vdd*en1} v(xmux.q2_1)={vdd*en1}
.ic v(xmux.q1_2)={vdd*en2} v(xmux.q2_2)={vdd*en2}
.ic v(xmux.en_0)={vdd*en0} v(xmux.enb_0)={vdd-vdd*en0}
.ic v(xmux.en_1)={vdd*en1} v(xmux.enb_1)={vdd-vdd*en1}
.ic v(xmux.en_2)={vdd*en2} v(xmux.enb_2)={vdd-vdd*en2}

* Each corrector starts from the values above instead of its reset value.
.ic v(xout.vt)={vtrim} v(xout.average)={pad_average} v(xout.mid)={vdd/2}
.if (en0 == 1)
.ic v(xtap0.vc)={vc0} v(xtap0.vc_hold)={hold0} v(xtap0.preset)={hold0}
.ic v(xtap0.avg_out)={average0} v(xtap0.avg_outb)={averageb0}
.endif
.if (en1 == 1)
.ic v(xtap1.vc)={vc1} v(xtap1.vc_hold)={hold1} v(xtap1.preset)={hold1}
.ic v(xtap1.avg_out)={average1} v(xtap1.avg_outb)={averageb1}
.endif
.if (en2 == 1)
.ic v(xtap2.vc)={vc2} v(xtap2.vc_hold)={hold2} v(xtap2.preset)={hold2}
.ic v(xtap2.avg_out)={average2} v(xtap2.avg_outb)={averageb2}
.endif

.endif

.options method=trap
.tran {t_step} {t_stop} 0 {t_step}

.control
set wr_singlescale
set wr_vecnames
run
* every node at the end, for the next run's start state
set filetype=binary
write state.raw
wrdata pad.txt v(clk_out) v(muxout) v(tap0) v(tap1) v(tap2) v(xout.vt) v(xout.average)
quit
.endc
.end
