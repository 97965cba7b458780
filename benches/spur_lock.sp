spur bench: detector, pump and filter in lock, vctrl free, fb at the static offset
.include "corner.spice"
.param shift=0
.param trim=3
.param delay=0
.param cycles=6
.param lead=0.5n           $ first reference edge
.param maxstep=20p
.param period=6.430041n
.param edge=40p            $ reference edges, 0 to 100 %
.param rsource=200         $ reference driver
.param fb_ohms=600         $ output resistance of the last TSPC stage
.param fb_gain=47          $ tanh slope of the fb edge, 30 ps from 20 to 80 %; the bench takes the chain's
.include "settings.spice"
.include "spice/wires/bias.spice"
.include "spice/wires/pfd.spice"
.include "spice/wires/cp.spice"
.include "spice/wires/lpf.spice"
.include "spice/wires/tspc_div2.spice"

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Vss vss 0 0
Von on 0 {vdd}
Vt0 t0 0 {vdd*(trim-2*floor(trim/2))}
Vt1 t1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
Vt2 t2 0 {vdd*floor(trim/4)}

* CLOCKS
Vref ref_drive 0 pulse(0 {vdd} {lead-edge/2} {edge} {edge} {period/2-edge} {period})
Rref ref_drive ref_clk {rsource}
Bfb fb_drive 0 v = {vdd} * 0.5 * (1 + tanh({fb_gain} * sin(2 * pi * (time - {lead} - {delay}) / {period})))
Rfb fb_drive fb {fb_ohms}

* NEXT STAGES ON THE CLOCKS
Xref2 vdd vss ref_clk ref2 tspc_div2
Xwref2 vss ref2 wires_tspc_div2
Xfb2 vdd vss fb fb2 tspc_div2
Xwfb2 vss fb2 wires_tspc_div2
Xwfb vss fb wires_tspc_div2

* BIAS
Xbias vdd vss on vmid iref_cp iref_vco iref_div iref_out bias
Xwbias vss vmid iref_cp iref_vco iref_div iref_out wires_bias
* The other reference outputs end in diode loads near their real drain voltage.
XMl1 iref_vco iref_vco vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1
XMl2 iref_div iref_div vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1
XMl3 iref_out iref_out vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1

* DETECTOR, PUMP, FILTER
Xpfd vdd vss ref_clk fb vss vss up upb dn dnb pfd
Xwpfd vss up upb dn dnb wires_pfd
Xcp vdd vss iref_cp vmid up upb dn dnb t0 t1 t2 on vss vctrl vwin cp
Xwcp vss vctrl wires_cp
Xlpf vctrl vss lpf
Xwlpf vss vctrl wires_lpf


* Start both counting stages with the clock low and q high, since their
* dynamic nodes have no DC solution of their own.
.ic v(xref2.qb)={vdd} v(xref2.x)=0 v(xref2.y)={vdd} v(xref2.n1)=0 v(xref2.qi)=0 v(ref2)={vdd}
.ic v(xfb2.qb)={vdd} v(xfb2.x)=0 v(xfb2.y)={vdd} v(xfb2.n1)=0 v(xfb2.qi)=0 v(fb2)={vdd}
* Start the filter at the chosen vctrl and the detector cleared, so no long first
* pulse upsets the dump node.
.ic v(vctrl)={vdd/2+shift} v(xlpf.zero)={vdd/2+shift} v(xpfd.q_up)=0 v(xpfd.q_dn)=0

.options method=trap
.save v(ref_clk) v(fb) v(vctrl)
* The run stops half a period after the last reference edge, where its cycle ends.
.tran 2p {lead+(cycles-0.5)*period+edge} 0 {maxstep}

.control
set wr_singlescale
set wr_vecnames
run
wrdata lock.txt v(ref_clk) v(fb) v(vctrl)
.endc
.end
