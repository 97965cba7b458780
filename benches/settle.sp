Ambrate settling run: transistor detector, pump, filter and bias around a fitted oscillator and divider
.include "corner.spice"

* DEFAULTS
* The oscillator's tuning curve, Hz against vctrl in V, is fitted at the corner.
.param k0=4.8e9 k1=3e8 k2=0 k3=0
.param target=4.97664e9
.param fref=155.52e6
.param vlock=0.6           $ vctrl and the filter's inner node at the start
.param lead0=0             $ fb lead at the start, ps against an exact fref from time zero
.param ref_delay=1.6075n   $ first reference edge, half way up
.param stop=2.5u
.param maxstep=80p
.param trim=3
.param edge=40p            $ reference and control edges, 0 to 100 %
.param source_ohms=200     $ reference driver and logic outputs
.param fb_ohms=600         $ output resistance of the last TSPC stage
.param fb_gain=47          $ tanh slope of the fb edge, 30 ps from 20 to 80 %; the loop bench takes the chain's
.param vbq=1.0             $ the varactors' filtered bias, as the running oscillator holds it
.param vtank=1.2           $ mean of the tank nodes
.param gate_swing=0.45     $ amplitude of the tank's swing on the varactor gates
.include "settings.spice"

.include "spice/ambrate_analog.spice"
.include "spice/varactors.spice"

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vbias_en bias_en_src 0 {vdd}
rbias_en bias_en_src bias_en {source_ohms}
vcp_en cp_en_src 0 {vdd}
rcp_en cp_en_src cp_en {source_ohms}
vhold hold_src 0 0
rhold hold_src hold {source_ohms}
vbypass bypass_src 0 0
rbypass bypass_src bypass {source_ohms}
vext ext_src 0 0
rext ext_src ext_clk {source_ohms}
vtrim0 trim0_src 0 {vdd*(trim-2*floor(trim/2))}
rtrim0 trim0_src trim0 {source_ohms}
vtrim1 trim1_src 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
rtrim1 trim1_src trim1 {source_ohms}
vtrim2 trim2_src 0 {vdd*floor(trim/4)}
rtrim2 trim2_src trim2 {source_ohms}

* REFERENCE
vref ref_src 0 pulse(0 {vdd} {ref_delay-edge/2} {edge} {edge} {1/(2*fref)-edge} {1/fref})
rref ref_src ref_clk {source_ohms}

* BIAS, DETECTOR, PUMP AND FILTER ON TRANSISTORS
xbias vdd 0 bias_en vmid iref_cp iref_vco iref_div iref_out bias
xwbias 0 vmid iref_cp iref_vco iref_div iref_out wires_bias
xpfd vdd 0 ref_clk fb ext_clk bypass up upb dn dnb pfd
xwpfd 0 up upb dn dnb wires_pfd
xcp vdd 0 iref_cp vmid up upb dn dnb trim0 trim1 trim2 cp_en hold vctrl vwin cp
xwcp 0 vctrl wires_cp
xlpf vctrl 0 lpf
xwlpf 0 vctrl wires_lpf

* OSCILLATOR AND DIVIDER, FITTED
* lead integrates the oscillator's frequency error, so fb runs lead ps ahead of an exact
* fref. A constant divider delay only shifts the starting phase, which lead0 sets.
blead 0 lead i = (({k0} + {k1}*v(vctrl) + {k2}*v(vctrl)*v(vctrl) + {k3}*v(vctrl)*v(vctrl)*v(vctrl)) / {target} - 1) * 1e12
clead lead 0 1
rlead lead 0 1e15
bfb fb_src 0 v = {vdd} * 0.5 * (1 + tanh({fb_gain} * sin(2 * pi * {fref} * (time + v(lead) * 1e-12))))
rfb fb_src fb {fb_ohms}
xwfb 0 fb wires_tspc_div2

* COUNTING STAGES
* The first stage of each counting clock loads ref_clk and fb as in the loop. Without them
* the settling run read its offset 2.4 to 2.6 ps less negative than the offset deck, which
* has them.
xref2 vdd 0 ref_clk ref2 tspc_div2
xwref2 0 ref2 wires_tspc_div2
xfb2 vdd 0 fb fb2 tspc_div2
xwfb2 0 fb2 wires_tspc_div2

* OSCILLATOR'S VARACTORS
* The drawn oscillator's varactors on vctrl with their coupling capacitors and gate
* resistors (spice/varactors.spice). The tank nodes sit at their running mean, vbq at
* vb's and the gates carry the tank's swing, so vctrl sees the capacitance averaged over
* a cycle. The tank's ripple on vctrl, the swing's change with vctrl and the cell's own
* wiring are left out.
vvbq vbq 0 {vbq}
vtank tank 0 {vtank}
xvaractors vctrl vbq tank tank 0 varactors swing={gate_swing}

* START
* The counting stages start with the clock low and q high, since their dynamic nodes have
* no DC solution of their own.
.ic v(vctrl)={vlock} v(xlpf.zero)={vlock} v(lead)={lead0}
.ic v(xpfd.q_up)=0 v(xpfd.q_dn)=0
.ic v(xref2.qb)={vdd} v(xref2.x)=0 v(xref2.y)={vdd} v(xref2.n1)=0 v(xref2.qi)=0 v(ref2)={vdd}
.ic v(xfb2.qb)={vdd} v(xfb2.x)=0 v(xfb2.y)={vdd} v(xfb2.n1)=0 v(xfb2.qi)=0 v(fb2)={vdd}

* Seven times tighter local error than ngspice's default, so that the steps gather on the
* reference, fb and pump edges and the long step serves only between them.
.options method=trap trtol=1
.save v(ref_clk) v(fb) v(vctrl) v(lead)
.tran 1p {stop} 0 {maxstep}

.control
set wr_singlescale
set wr_vecnames
run
wrdata settle.txt v(ref_clk) v(fb) v(vctrl) v(lead)
quit
.endc
.end
