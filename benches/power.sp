Ambrate whole transistor deck in lock at one rate, with the output path preset, for supply power
.include "corner.spice"

* DEFAULTS
.param band=8 rate=0 trim=3
.param vlock=0.6           $ vctrl and the filter's inner node at the start
.param ref_delay=7n        $ first reference edge, half way up
.param stop=11n
.param maxstep=4p
.param kick=0.05           $ half the tank's starting difference, sets the first amplitude
.param edge=40p            $ reference and control edges, 0 to 100 %
.param source_ohms=200     $ reference driver and logic outputs
.param period=6.430041152e-9
* Tap correctors start at mid-rail. At typical rate 0 one 50 mV higher, nearer its
* settled value, moved the supply power by under 1 uW.
.param vc0={vdd/2} vc1={vdd/2} vc2={vdd/2}
.param vtrim={vdd/2}          $ the driver's fine trim
.include "settings.spice"

.include "spice/ambrate_analog.spice"

* CONTROLS FROM THE RATE
.param on_tap0={rate==0} on_tap1={rate==1} on_tap2={rate==2}
.param on_seg1={rate<2} on_seg2={rate==0} on_seg3={rate==0}
.param on_obias1={rate==0} on_obias0={rate<2}

* SUPPLY
vdd vdd 0 {vdd}

* REFERENCE
vref ref_src 0 pulse(0 {vdd} {ref_delay-edge/2} {edge} {edge} {period/2-edge} {period})
rref ref_src ref_clk {source_ohms}

* CONTROLS, THROUGH THE LOGIC'S OUTPUT IMPEDANCE
* Reset is released and the selected tap is on from the start, as they are in lock.
vrst_n rst_n_src 0 {vdd}
rrst_n rst_n_src rst_n {source_ohms}
vbias_en bias_en_src 0 {vdd}
rbias_en bias_en_src bias_en {source_ohms}
vvco_en vco_en_src 0 {vdd}
rvco_en vco_en_src vco_en {source_ohms}
vvco_fast vco_fast_src 0 0
rvco_fast vco_fast_src vco_fast {source_ohms}
vcp_en cp_en_src 0 {vdd}
rcp_en cp_en_src cp_en {source_ohms}
vhold hold_src 0 0
rhold hold_src hold {source_ohms}
vbypass bypass_src 0 0
rbypass bypass_src bypass {source_ohms}
vext ext_src 0 0
rext ext_src ext_clk {source_ohms}
vband0 band0_src 0 {vdd*(band-2*floor(band/2))}
rband0 band0_src band0 {source_ohms}
vband1 band1_src 0 {vdd*(floor(band/2)-2*floor(band/4))}
rband1 band1_src band1 {source_ohms}
vband2 band2_src 0 {vdd*(floor(band/4)-2*floor(band/8))}
rband2 band2_src band2 {source_ohms}
vband3 band3_src 0 {vdd*floor(band/8)}
rband3 band3_src band3 {source_ohms}
vtrim0 trim0_src 0 {vdd*(trim-2*floor(trim/2))}
rtrim0 trim0_src trim0 {source_ohms}
vtrim1 trim1_src 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
rtrim1 trim1_src trim1 {source_ohms}
vtrim2 trim2_src 0 {vdd*floor(trim/4)}
rtrim2 trim2_src trim2 {source_ohms}
vtap_en0 tap_en0_src 0 {vdd*on_tap0}
rtap_en0 tap_en0_src tap_en0 {source_ohms}
vtap_en1 tap_en1_src 0 {vdd*on_tap1}
rtap_en1 tap_en1_src tap_en1 {source_ohms}
vtap_en2 tap_en2_src 0 {vdd*on_tap2}
rtap_en2 tap_en2_src tap_en2 {source_ohms}
vsel0 sel0_src 0 {vdd*on_tap0}
rsel0 sel0_src sel0 {source_ohms}
vsel1 sel1_src 0 {vdd*on_tap1}
rsel1 sel1_src sel1 {source_ohms}
vsel2 sel2_src 0 {vdd*on_tap2}
rsel2 sel2_src sel2 {source_ohms}
vseg0 seg0_src 0 {vdd}
rseg0 seg0_src seg0 {source_ohms}
vseg1 seg1_src 0 {vdd*on_seg1}
rseg1 seg1_src seg1 {source_ohms}
vseg2 seg2_src 0 {vdd*on_seg2}
rseg2 seg2_src seg2 {source_ohms}
vseg3 seg3_src 0 {vdd*on_seg3}
rseg3 seg3_src seg3 {source_ohms}
vobias0 obias0_src 0 {vdd*on_obias0}
robias0 obias0_src obias0 {source_ohms}
vobias1 obias1_src 0 {vdd*on_obias1}
robias1 obias1_src obias1 {source_ohms}

* ANALOG TOP AND PAD
xana vdd 0 ref_clk ext_clk rst_n bias_en vco_en vco_fast cp_en hold bypass band0 band1 band2 band3
+ trim0 trim1 trim2 tap_en0 tap_en1 tap_en2 sel0 sel1 sel2 seg0 seg1 seg2 seg3 obias0 obias1
+ clk_out clk_log clk_fbc fb2 vwin vctrl fb tankp tankn ambrate_analog
cpad clk_out 0 1p

* START IN LOCK
* vctrl and the filter sit at the lock voltage. The tank starts from a difference of
* 2 kick, which the coil turns into a current near the settled amplitude's, and the
* divider's master latch is tipped off its metastable symmetric point.
.ic v(vctrl)={vlock} v(xana.xlpf.zero)={vlock}
.ic v(tankp)={vdd+kick} v(tankn)={vdd-kick} v(xana.xcml.mp)={vdd-0.1} v(xana.xcml.mn)={vdd-0.4}

* The detector starts cleared. fb starts high, and with its clock high the fb side's
* disable latch has two DC states, so it is placed in the one that holds dn off, or the
* pump can drain vctrl until the first reference edge.
.ic v(xana.xpfd.q_up)=0 v(xana.xpfd.q_dn)=0
.ic v(xana.xpfd.qn_dn)={vdd} v(xana.xpfd.dis_dn)={vdd} v(xana.xpfd.disn_dn)=0

* The TSPC stages' dynamic nodes have no DC solution at slow and fast, and ngspice then
* finds no operating point. Each chain stage starts in its clock-high state with its
* output high, and the reference's first counting stage, whose clock starts low, in the
* matching state with its clock low.
* div16 starts low instead, and fb's stage in its clock-low state, so that fb first
* falls on div8's first rising edge and rises one div8 period sooner than from the
* all-high state. The 155.52 MHz run then ends 1.6 ns earlier.
.ic v(xana.div2)={vdd}
.ic v(xana.xdiv4.qb)={vdd} v(xana.xdiv4.x)=0 v(xana.xdiv4.y)=0 v(xana.xdiv4.n1)={vdd} v(xana.xdiv4.qi)=0 v(xana.div4)={vdd}
.ic v(xana.xdiv8.qb)={vdd} v(xana.xdiv8.x)=0 v(xana.xdiv8.y)=0 v(xana.xdiv8.n1)={vdd} v(xana.xdiv8.qi)=0 v(xana.div8)={vdd}
.ic v(xana.xdiv16.qb)=0 v(xana.xdiv16.x)=0 v(xana.xdiv16.y)={vdd} v(xana.xdiv16.n1)={vdd} v(xana.xdiv16.qi)={vdd} v(xana.div16)=0
.ic v(xana.xdiv32.qb)={vdd} v(xana.xdiv32.x)=0 v(xana.xdiv32.y)={vdd} v(xana.xdiv32.n1)=0 v(xana.xdiv32.qi)=0 v(fb)={vdd}
.ic v(xana.xfb2.qb)={vdd} v(xana.xfb2.x)=0 v(xana.xfb2.y)=0 v(xana.xfb2.n1)={vdd} v(xana.xfb2.qi)=0 v(fb2)={vdd}
.ic v(xana.xfb4.qb)={vdd} v(xana.xfb4.x)=0 v(xana.xfb4.y)=0 v(xana.xfb4.n1)={vdd} v(xana.xfb4.qi)=0 v(clk_fbc)={vdd}
.ic v(xana.xref2.qb)={vdd} v(xana.xref2.x)=0 v(xana.xref2.y)={vdd} v(xana.xref2.n1)=0 v(xana.xref2.qi)=0 v(xana.ref2)={vdd}
.ic v(xana.xref4.qb)={vdd} v(xana.xref4.x)=0 v(xana.xref4.y)=0 v(xana.xref4.n1)={vdd} v(xana.xref4.qi)=0 v(clk_log)={vdd}

* OUTPUT PATH PRESET
* The rate mux has loaded the select of the tap that is on and its enable latch holds it
* open, because that latch has no DC state of its own while the tap's clock is high. The
* tap's corrector starts near its settled voltage with both output averages at mid-rail,
* and so does the driver's fine trim, so the run need not wait tens of ns for them.
.ic v(xana.xmux.q1_0)={vdd*on_tap0} v(xana.xmux.q2_0)={vdd*on_tap0}
.ic v(xana.xmux.q1_1)={vdd*on_tap1} v(xana.xmux.q2_1)={vdd*on_tap1}
.ic v(xana.xmux.q1_2)={vdd*on_tap2} v(xana.xmux.q2_2)={vdd*on_tap2}
.ic v(xana.xmux.en_0)={vdd*on_tap0} v(xana.xmux.enb_0)={vdd*(1-on_tap0)}
.ic v(xana.xmux.en_1)={vdd*on_tap1} v(xana.xmux.enb_1)={vdd*(1-on_tap1)}
.ic v(xana.xmux.en_2)={vdd*on_tap2} v(xana.xmux.enb_2)={vdd*(1-on_tap2)}
.ic v(xana.xtap0.vc)={on_tap0*vc0} v(xana.xtap0.vc_hold)={on_tap0*vc0} v(xana.xtap0.preset)={on_tap0*vc0+(1-on_tap0)*vdd}
.ic v(xana.xtap1.vc)={on_tap1*vc1} v(xana.xtap1.vc_hold)={on_tap1*vc1} v(xana.xtap1.preset)={on_tap1*vc1+(1-on_tap1)*vdd}
.ic v(xana.xtap2.vc)={on_tap2*vc2} v(xana.xtap2.vc_hold)={on_tap2*vc2} v(xana.xtap2.preset)={on_tap2*vc2+(1-on_tap2)*vdd}
.ic v(xana.xtap0.avg_out)={on_tap0*vdd/2} v(xana.xtap0.avg_outb)={on_tap0*vdd/2}
.ic v(xana.xtap1.avg_out)={on_tap1*vdd/2} v(xana.xtap1.avg_outb)={on_tap1*vdd/2}
.ic v(xana.xtap2.avg_out)={on_tap2*vdd/2} v(xana.xtap2.avg_outb)={on_tap2*vdd/2}
.ic v(xana.xout.vt)={vtrim} v(xana.xout.average)={vdd/2} v(xana.xout.mid)={vdd/2}

* OPERATING POINT
* The plain Newton solve fails on this deck, so noopiter skips it and gminsteps=0 leaves
* source stepping from a guess of the bias cell's start-up loop. That finds the operating
* point in about 5 s, against 24 s for gmin stepping, ngspice's first resort, and the
* failed solve cost another 3 s. Every node lands within 3 uV of the solve without
* noopiter.
.nodeset v(xana.xbias.fb)={0.445*vdd} v(xana.xbias.rref)={0.2225*vdd} v(xana.xbias.vref)={0.445*vdd}
.nodeset v(xana.xbias.pbias)={vdd-0.56} v(xana.xbias.load)={vdd-0.55} v(xana.xbias.sense)={vdd-0.05}
.nodeset v(xana.xbias.tail)=0.26 v(xana.xbias.nbias)=0.37 v(xana.iref_out)=0.54

.options method=trap gminsteps=0 noopiter
.save v(ref_clk) v(fb) v(tankp) v(tankn) v(vctrl) v(clk_out) i(vdd) v(xana.xtap0.vc) v(xana.xtap1.vc) v(xana.xtap2.vc)
.tran 1p {stop} 0 {maxstep}

.control
set wr_singlescale
set wr_vecnames
run
wrdata power.txt v(ref_clk) v(fb) v(tankp) v(tankn) v(vctrl) v(clk_out) i(vdd) v(xana.xtap0.vc) v(xana.xtap1.vc) v(xana.xtap2.vc)
quit
.endc
.end
