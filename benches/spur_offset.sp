Ambrate pump offset: detector and pump into a held vctrl, driven as the settling run
.include "corner.spice"

* DEFAULTS
.param trim=3
.param vhold={vdd/2}
.param fb_gain=47          $ tanh slope of the fb edge, 30 ps from 20 to 80 %; the bench takes the chain's
.param delay=-30p          $ fb behind the reference, at the sources
.param slide=5p            $ added to delay each cycle once the pump has settled
.param settle=12           $ cycles before the slide starts
.param cycles=16
.param edge=40p            $ reference edges, 0 to 100 %
.param source_ohms=200     $ reference driver
.param fb_ohms=600         $ output resistance of the last TSPC stage
.param fref=155.52e6
.param period={1/fref}
.param start=0.5n          $ first reference edge, half way up
.param maxstep=10p
.include "settings.spice"
.include "spice/wires/bias.spice"
.include "spice/wires/pfd.spice"
.include "spice/wires/tspc_div2.spice"

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
von on 0 {vdd}
voff off 0 0
vtrim0 trim0 0 {vdd*(trim-2*floor(trim/2))}
vtrim1 trim1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim2 trim2 0 {vdd*floor(trim/4)}

* CLOCKS
* The slide starts half a period before the reference edge that ends the settling
* cycles, where fb is flat, and adds slide each cycle from there on.
vref ref_src 0 pulse(0 {vdd} {start-edge/2} {edge} {edge} {period/2-edge} {period})
rref ref_src ref_clk {source_ohms}
bfb fb_src 0 v = {vdd} * 0.5 * (1 + tanh({fb_gain} * sin(2 * pi * {fref} * (time - {start} - {delay}
+ - {slide} * max(0, time - {start} - ({settle} - 0.5) * {period}) / {period}))))
rfb fb_src fb {fb_ohms}
xwfb 0 fb wires_tspc_div2

* COUNTING STAGES
xref2 vdd 0 ref_clk ref2 tspc_div2
xwref2 0 ref2 wires_tspc_div2
xfb2 vdd 0 fb fb2 tspc_div2
xwfb2 0 fb2 wires_tspc_div2

* BIAS
xbias vdd 0 on vmid iref_cp iref_vco iref_div iref_out bias
xwbias 0 vmid iref_cp iref_vco iref_div iref_out wires_bias
* The other reference outputs end in diode loads near their real drain voltage.
xml1 iref_vco iref_vco 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xml2 iref_div iref_div 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xml3 iref_out iref_out 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1

* DETECTOR AND PUMP
xpfd vdd 0 ref_clk fb off off up upb dn dnb pfd
xwpfd 0 up upb dn dnb wires_pfd
xcp vdd 0 iref_cp vmid up upb dn dnb trim0 trim1 trim2 on off vctrl vwin cp

* HELD VCTRL
vhold vctrl 0 {vhold}

* Both counting stages start with the clock low and q high, since their dynamic nodes
* have no DC solution of their own, and the detector starts cleared, so no long first
* pulse upsets the pump's dump node.
.ic v(xref2.qb)={vdd} v(xref2.x)=0 v(xref2.y)={vdd} v(xref2.n1)=0 v(xref2.qi)=0 v(ref2)={vdd}
.ic v(xfb2.qb)={vdd} v(xfb2.x)=0 v(xfb2.y)={vdd} v(xfb2.n1)=0 v(xfb2.qi)=0 v(fb2)={vdd}
.ic v(xpfd.q_up)=0 v(xpfd.q_dn)=0

* With reltol at a fifth of ngspice's default and a 10 ps step, the offset reads within
* 0.35 ps of a 5 ps run at every corner. A 20 ps step read 1.3 ps short at fast.
.options method=trap reltol=2e-4
.save v(ref_clk) v(fb) i(vhold)
* The run stops half a period after the last reference edge, where its cycle ends.
.tran 1p {start+(cycles-0.5)*period+edge} 0 {maxstep}

.control
set wr_singlescale
set wr_vecnames
run
let charge = integ(i(vhold))
wrdata offset.txt v(ref_clk) v(fb) charge
quit
.endc
.end
