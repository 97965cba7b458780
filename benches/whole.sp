Ambrate whole transistor deck: every analog block, the coil and the wire loads, started in lock
.include "corner.spice"

* DEFAULTS
.param band=8 rate=0 trim=3
.param cp_on=1            $ 0 leaves the pump off, to read what else moves vctrl
.param outputs=1          $ 0 leaves out the rate mux and the output buffer
.param vlock=0.6           $ the filter's inner node at the start, and vctrl once the tank runs
.param vstep=0             $ vctrl's rise as the tank starts
.param preset_vgp=0 preset_vgn=0 preset_vb=0 preset_vcasc=0 preset_iref=0  $ 0 leaves them at the operating point
.param preset_vcascq=0     $ the tail cascode's filtered gate, set with the others
.param preset_vbq=0 preset_irefq=0  $ the filtered varactor bias and tail gate, 0 as above
.param ref_delay=4.2n      $ first reference edge, half way up; fb first rises near 4.3 ns
.param stop=80n
.param maxstep=4p
.param kick=0.05           $ half the tank's starting difference, sets the first amplitude
.param edge=40p            $ reference and control edges, 0 to 100 %
.param source_ohms=200     $ reference driver and logic outputs
.param period=6.430041152e-9
.include "settings.spice"

.include "spice/ambrate_analog.spice"

* CONTROLS FROM THE RATE
.param on_tap0={outputs*(rate==0)} on_tap1={outputs*(rate==1)} on_tap2={outputs*(rate==2)}
.param on_seg1={rate<2} on_seg2={rate==0} on_seg3={rate==0}
.param on_obias1={rate==0} on_obias0={rate<2}

* SUPPLY
vdd vdd 0 {vdd}

* REFERENCE
vref ref_src 0 pulse(0 {vdd} {ref_delay-edge/2} {edge} {edge} {period/2-edge} {period})
rref ref_src ref_clk {source_ohms}

* STATIC CONTROLS, THROUGH THE LOGIC'S OUTPUT IMPEDANCE
vbias_en bias_en_src 0 {vdd}
rbias_en bias_en_src bias_en {source_ohms}
vvco_en vco_en_src 0 {vdd}
rvco_en vco_en_src vco_en {source_ohms}
vvco_fast vco_fast_src 0 0
rvco_fast vco_fast_src vco_fast {source_ohms}
vcp_en cp_en_src 0 {vdd*cp_on}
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

* STEPPED CONTROLS
* The selected tap buffer is enabled after the operating point, as the logic does after
* reset, because with it on ngspice finds no operating point. Its corrector presets itself
* to near vdd/2 at that edge. Without the output path every tap buffer stays off, which
* leaves the divider chain the same load.
vtap_en0 tap_en0_src 0 pwl(0 0 0.5n 0 {0.5n+edge} {vdd*on_tap0})
rtap_en0 tap_en0_src tap_en0 {source_ohms}
vtap_en1 tap_en1_src 0 pwl(0 0 0.5n 0 {0.5n+edge} {vdd*on_tap1})
rtap_en1 tap_en1_src tap_en1 {source_ohms}
vtap_en2 tap_en2_src 0 pwl(0 0 0.5n 0 {0.5n+edge} {vdd*on_tap2})
rtap_en2 tap_en2_src tap_en2 {source_ohms}

.if (outputs == 1)
* OUTPUT PATH CONTROLS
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
vrst_n rst_n_src 0 pwl(0 0 1n 0 {1n+edge} {vdd})
rrst_n rst_n_src rst_n {source_ohms}

* ANALOG TOP AND PAD
xana vdd 0 ref_clk ext_clk rst_n bias_en vco_en vco_fast cp_en hold bypass band0 band1 band2 band3
+ trim0 trim1 trim2 tap_en0 tap_en1 tap_en2 sel0 sel1 sel2 seg0 seg1 seg2 seg3 obias0 obias1
+ clk_out clk_log clk_fbc fb2 vwin vctrl fb tankp tankn ambrate_analog
cpad clk_out 0 1p

.else
* LOOP ALONE
xana vdd 0 ref_clk ext_clk bias_en vco_en vco_fast cp_en hold bypass band0 band1 band2 band3
+ trim0 trim1 trim2 tap_en0 tap_en1 tap_en2 clk_log clk_fbc fb2 vwin vctrl fb tankp tankn ambrate_loop
.endif

* START IN LOCK
* The filter's inner node sits at the lock voltage. The tank starts from a difference of
* 2 kick, which the coil turns into a current near the settled amplitude's, and the
* divider's master latch is tipped off its metastable symmetric point.
.ic v(xana.xlpf.zero)={vlock}
.ic v(tankp)={vdd+kick} v(tankn)={vdd-kick} v(xana.xcml.mp)={vdd-0.1} v(xana.xcml.mn)={vdd-0.4}

* As the tank starts, the varactors' channel charge lifts vctrl by some 20 mV within a
* nanosecond, which would then drain into C1 through the ten cycles, and the kick and the
* swing move the varactor gates, vb, the tail's cascode bias and iref_vco, which take 20 to
* 200 ns to come back and move the frequency by several MHz meanwhile. vctrl and those
* nodes are therefore preset by the shifts that the oscillator deck shows at the lock
* point, so that each starts where the locked loop holds it.
.ic v(vctrl)={vlock-vstep}
.if (preset_vb > 0)
.ic v(xana.xvco.vgp)={preset_vgp} v(xana.xvco.vgn)={preset_vgn} v(xana.xvco.vb)={preset_vb}
.ic v(xana.xvco.vcasc)={preset_vcasc} v(xana.iref_vco)={preset_iref} v(xana.xvco.vcascq)={preset_vcascq}
.endif

* vco_fast is low in lock, so the filtered varactor bias and tail gate hold their start for
* the whole run and are preset at the running means of vb and iref_vco (see benches/oscillator.sp).
.if (preset_vbq > 0)
.ic v(xana.xvco.vbq)={preset_vbq} v(xana.xvco.irefq)={preset_irefq}
.endif

* The detector starts cleared. fb starts high, and with its clock high the fb side's
* disable latch has two DC states, so it is placed in the one that holds dn off.
* Otherwise the operating point at slow can come out with dn on until the first
* reference edge.
.ic v(xana.xpfd.q_up)=0 v(xana.xpfd.q_dn)=0
.ic v(xana.xpfd.qn_dn)={vdd} v(xana.xpfd.dis_dn)={vdd} v(xana.xpfd.disn_dn)=0

* The TSPC stages' dynamic nodes have no DC solution at slow and fast, and ngspice then
* finds no operating point, so every stage starts in a defined state. div2 starts high.
* div4, div8 and div16 start low and about to rise, div4 just after a rising clock edge
* and the others with their clocks low, and fb starts high with its clock low. On div2's
* first rising edge the chain ripples up and fb falls, about 1 ns in, and fb first rises
* 16 oscillator cycles later, near 4.3 ns, rather than 32 cycles later with every stage
* high. The ten cycles and the filter's charge, read a quarter period ahead of the first
* fb edge, then begin after the tank's start (about 2 ns). fb's counting divider and the
* reference's start as before: the first in its clock-high state, the reference's, whose
* clock starts low, in the matching state with its clock low.
.ic v(xana.div2)={vdd}
.ic v(xana.xdiv4.qb)=0 v(xana.xdiv4.x)=0 v(xana.xdiv4.y)={vdd} v(xana.xdiv4.n1)={vdd} v(xana.xdiv4.qi)={vdd} v(xana.div4)=0
.ic v(xana.xdiv8.qb)=0 v(xana.xdiv8.x)={vdd} v(xana.xdiv8.y)={vdd} v(xana.xdiv8.n1)={vdd} v(xana.xdiv8.qi)={vdd} v(xana.div8)=0
.ic v(xana.xdiv16.qb)=0 v(xana.xdiv16.x)={vdd} v(xana.xdiv16.y)={vdd} v(xana.xdiv16.n1)={vdd} v(xana.xdiv16.qi)={vdd} v(xana.div16)=0
.ic v(xana.xdiv32.qb)={vdd} v(xana.xdiv32.x)=0 v(xana.xdiv32.y)={vdd} v(xana.xdiv32.n1)=0 v(xana.xdiv32.qi)=0 v(fb)={vdd}
.ic v(xana.xfb2.qb)={vdd} v(xana.xfb2.x)=0 v(xana.xfb2.y)=0 v(xana.xfb2.n1)={vdd} v(xana.xfb2.qi)=0 v(fb2)={vdd}
.ic v(xana.xfb4.qb)={vdd} v(xana.xfb4.x)=0 v(xana.xfb4.y)=0 v(xana.xfb4.n1)={vdd} v(xana.xfb4.qi)=0 v(clk_fbc)={vdd}
.ic v(xana.xref2.qb)={vdd} v(xana.xref2.x)=0 v(xana.xref2.y)={vdd} v(xana.xref2.n1)=0 v(xana.xref2.qi)=0 v(xana.ref2)={vdd}
.ic v(xana.xref4.qb)={vdd} v(xana.xref4.x)=0 v(xana.xref4.y)=0 v(xana.xref4.n1)={vdd} v(xana.xref4.qi)=0 v(clk_log)={vdd}

.options method=trap
.save v(ref_clk) v(fb) v(tankp) v(tankn) v(vctrl) v(xana.xlpf.zero) v(xana.xvco.vgp) v(xana.xvco.vgn) v(xana.xvco.vb) v(xana.xvco.vcasc) v(xana.iref_vco) i(vdd)
.tran 1p {stop} 0 {maxstep}

.control
set wr_singlescale
set wr_vecnames
run
wrdata whole.txt v(ref_clk) v(fb) v(tankp) v(tankn) v(vctrl) v(xana.xlpf.zero) v(xana.xvco.vgp) v(xana.xvco.vgn) v(xana.xvco.vb) v(xana.xvco.vcasc) v(xana.iref_vco) i(vdd)
quit
.endc
.end
