pfd testbench: reset pulse, net pump charge of a 5 ps error, and input skew under unequal drives
.include "corner.spice"
.include "settings.spice"
.include "spice/wires/bias.spice"
.include "spice/wires/pfd.spice"
.include "spice/wires/cp.spice"
.include "spice/wires/tspc_div2.spice"

* Three detectors drive their own pumps into vctrl held at vdd/2: a at zero error,
* b with ref 5 ps early, c with fb 5 ps early. Two more, d and e, see the loop's unequal
* drives: ref through 200 Ohm with a 40 ps ramp, fb through 600 Ohm with a tanh edge of
* 60 ps (d) or 30 ps (e) from 20 to 80 %, each pin loaded by its counting stage.

Vdd vdd 0 {vdd}
Vss vss 0 0
Von on 0 {vdd}
.param period=6.430041n
.param half={period/2-30p}
.param tanh_slow={60p/1.3863}
.param tanh_fast={30p/1.3863}

* CLOCKS
Vref ref_src 0 pulse(0 {vdd} 1n 30p 30p {half} {period})
Vfb fb_src 0 pulse(0 {vdd} 1n 30p 30p {half} {period})
Vlate late_src 0 pulse(0 {vdd} 1.005n 30p 30p {half} {period})
Rref_a ref_src ref_a 300
Rfb_a fb_src fb_a 300
Rref_b ref_src ref_b 300
Rfb_b late_src fb_b 300
Rref_c late_src ref_c 300
Rfb_c fb_src fb_c 300

* UNEQUAL DRIVES
* Both sources cross mid-rail at 1.02 ns in every period.
Vref_l ref_l_src 0 pulse(0 {vdd} 1n 40p 40p {period/2-40p} {period})
Rref_d ref_l_src ref_d 200
Rref_e ref_l_src ref_e 200
Bfb_d fb_d_src 0 V = {vdd}/2*(tanh((time - {period}*floor(time/{period}) - 1.02n)/{tanh_slow})
+ - tanh((time - {period}*floor(time/{period}) - 1.02n - {period/2})/{tanh_slow}))
Bfb_e fb_e_src 0 V = {vdd}/2*(tanh((time - {period}*floor(time/{period}) - 1.02n)/{tanh_fast})
+ - tanh((time - {period}*floor(time/{period}) - 1.02n - {period/2})/{tanh_fast}))
Rfb_d fb_d_src fb_d 600
Rfb_e fb_e_src fb_e 600

* COUNTING STAGES ON D AND E
Xref2_d vdd vss ref_d ref2_d tspc_div2
Xfb2_d vdd vss fb_d fb2_d tspc_div2
Xref2_e vdd vss ref_e ref2_e tspc_div2
Xfb2_e vdd vss fb_e fb2_e tspc_div2
Xwref2_d vss ref2_d wires_tspc_div2
Xwfb2_d vss fb2_d wires_tspc_div2
Xwref2_e vss ref2_e wires_tspc_div2
Xwfb2_e vss fb2_e wires_tspc_div2

* DETECTORS
Xa vdd vss ref_a fb_a vss vss up_a upb_a dn_a dnb_a pfd
Xb vdd vss ref_b fb_b vss vss up_b upb_b dn_b dnb_b pfd
Xc vdd vss ref_c fb_c vss vss up_c upb_c dn_c dnb_c pfd
Xd vdd vss ref_d fb_d vss vss up_d upb_d dn_d dnb_d pfd
Xe vdd vss ref_e fb_e vss vss up_e upb_e dn_e dnb_e pfd

* WIRING
Xwa vss up_a upb_a dn_a dnb_a wires_pfd
Xwb vss up_b upb_b dn_b dnb_b wires_pfd
Xwc vss up_c upb_c dn_c dnb_c wires_pfd
Xwd vss up_d upb_d dn_d dnb_d wires_pfd
Xwe vss up_e upb_e dn_e dnb_e wires_pfd
* d and e drive their pump's switches as gate load alone.
Cup_d up_d vss 20f
Cupb_d upb_d vss 20f
Cdn_d dn_d vss 20f
Cdnb_d dnb_d vss 20f
Cup_e up_e vss 20f
Cupb_e upb_e vss 20f
Cdn_e dn_e vss 20f
Cdnb_e dnb_e vss 20f

* PUMPS AT TRIM 3
Xbias_a vdd vss on vmid_a iref_a ivco_a idiv_a iout_a bias
Xbias_b vdd vss on vmid_b iref_b ivco_b idiv_b iout_b bias
Xbias_c vdd vss on vmid_c iref_c ivco_c idiv_c iout_c bias
Xwbias_a vss vmid_a iref_a ivco_a idiv_a iout_a wires_bias
Xwbias_b vss vmid_b iref_b ivco_b idiv_b iout_b wires_bias
Xwbias_c vss vmid_c iref_c ivco_c idiv_c iout_c wires_bias
* The other reference outputs end in diode loads near their real drain voltage.
XMla1 ivco_a ivco_a vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1
XMla2 idiv_a idiv_a vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1
XMla3 iout_a iout_a vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1
XMlb1 ivco_b ivco_b vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1
XMlb2 idiv_b idiv_b vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1
XMlb3 iout_b iout_b vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1
XMlc1 ivco_c ivco_c vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1
XMlc2 idiv_c idiv_c vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1
XMlc3 iout_c iout_c vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1
Xcp_a vdd vss iref_a vmid_a up_a upb_a dn_a dnb_a on on vss on vss vc_a win_a cp
Xcp_b vdd vss iref_b vmid_b up_b upb_b dn_b dnb_b on on vss on vss vc_b win_b cp
Xcp_c vdd vss iref_c vmid_c up_c upb_c dn_c dnb_c on on vss on vss vc_c win_c cp
Vc vc 0 {vdd/2}
Va vc_a vc 0
Vb vc_b vc 0
Vcc vc_c vc 0

* Start every detector cleared, so no long first pulse upsets the dump nodes.
.ic v(xa.q_up)=0 v(xa.q_dn)=0 v(xb.q_up)=0 v(xb.q_dn)=0 v(xc.q_up)=0 v(xc.q_dn)=0
.ic v(xd.q_up)=0 v(xd.q_dn)=0 v(xe.q_up)=0 v(xe.q_dn)=0
* The counting stages start in their clock-high state, which has a DC solution.
.ic v(xref2_d.qb)={vdd} v(xref2_d.x)=0 v(xref2_d.y)=0 v(xref2_d.n1)={vdd} v(xref2_d.qi)=0 v(ref2_d)={vdd}
.ic v(xfb2_d.qb)={vdd} v(xfb2_d.x)=0 v(xfb2_d.y)=0 v(xfb2_d.n1)={vdd} v(xfb2_d.qi)=0 v(fb2_d)={vdd}
.ic v(xref2_e.qb)={vdd} v(xref2_e.x)=0 v(xref2_e.y)=0 v(xref2_e.n1)={vdd} v(xref2_e.qi)=0 v(ref2_e)={vdd}
.ic v(xfb2_e.qb)={vdd} v(xfb2_e.x)=0 v(xfb2_e.y)=0 v(xfb2_e.n1)={vdd} v(xfb2_e.qi)=0 v(fb2_e)={vdd}

.options method=trap
.tran 1p 20.1n 0 2p
.control
run
* charge into vctrl is positive
let qa = integ(i(va))
let qb = integ(i(vb))
let qc = integ(i(vcc))

* RESET PULSE AT ZERO ERROR
* Up current reaches vctrl while upb is low and down current while dn is high.
let vh = v(vdd)[0]/2
meas tran ua_on when v(upb_a)=$&vh fall=1 td=13.7n
meas tran ua_off when v(upb_a)=$&vh rise=1 td=13.7n
meas tran da_on when v(dn_a)=$&vh rise=1 td=13.7n
meas tran da_off when v(dn_a)=$&vh fall=1 td=13.7n
let reset_pulse_ps = (min(ua_off, da_off) - max(ua_on, da_on))*1e12
echo "pfd.reset_pulse_ps = $&reset_pulse_ps"

* NET CHARGE OF ONE CYCLE
meas tran qa0 find qa at=13.56n
meas tran qa1 find qa at=19.99n
meas tran qb0 find qb at=13.56n
meas tran qb1 find qb at=19.99n
meas tran qc0 find qc at=13.56n
meas tran qc1 find qc at=19.99n
let offset_fc = (qa1 - qa0)*1e15
let net_ref_early_fc = (qb1 - qb0)*1e15
let net_fb_early_fc = (qc1 - qc0)*1e15
echo "pfd.offset_fc = $&offset_fc"
echo "pfd.net_ref_early_fc = $&net_ref_early_fc"
echo "pfd.net_fb_early_fc = $&net_fb_early_fc"

* EQUIVALENT NET WIDTH AT THE PUMP CURRENT
let icp = (net_ref_early_fc - net_fb_early_fc)/10
let offset_ps = offset_fc/icp
let net_ref_early_ps = net_ref_early_fc/icp
let net_fb_early_ps = net_fb_early_fc/icp
let gain_ua = icp*1e3
echo "pfd.gain_ua = $&gain_ua"
echo "pfd.offset_ps = $&offset_ps"
echo "pfd.net_ref_early_ps = $&net_ref_early_ps"
echo "pfd.net_fb_early_ps = $&net_fb_early_ps"

* CHANGE FROM THE ZERO-ERROR CHARGE
let gain_ref_early_ps = net_ref_early_ps - offset_ps
let gain_fb_early_ps = net_fb_early_ps - offset_ps
echo "pfd.gain_ref_early_ps = $&gain_ref_early_ps"
echo "pfd.gain_fb_early_ps = $&gain_fb_early_ps"

* INPUT SKEW UNDER UNEQUAL DRIVES
* Delay from each pin's mid-rail crossing to its flip-flop clock, fb's less ref's, in the
* third period.
meas tran ref_d_pin when v(ref_d)=$&vh rise=3
meas tran fb_d_pin when v(fb_d)=$&vh rise=3
meas tran ref_d_clock when v(xd.clk_up)=$&vh rise=3
meas tran fb_d_clock when v(xd.clk_dn)=$&vh rise=3
meas tran ref_e_pin when v(ref_e)=$&vh rise=3
meas tran fb_e_pin when v(fb_e)=$&vh rise=3
meas tran ref_e_clock when v(xe.clk_up)=$&vh rise=3
meas tran fb_e_clock when v(xe.clk_dn)=$&vh rise=3
let skew_slow = ((fb_d_clock - fb_d_pin) - (ref_d_clock - ref_d_pin))*1e12
let skew_fast = ((fb_e_clock - fb_e_pin) - (ref_e_clock - ref_e_pin))*1e12
let input_delay = (ref_d_clock - ref_d_pin)*1e12
echo "pfd.input_skew_60_ps = $&skew_slow"
echo "pfd.input_skew_30_ps = $&skew_fast"
echo "pfd.ref_to_clock_ps = $&input_delay"

* PIN EDGES, 20 TO 80 %
let v20 = 0.2*v(vdd)[0]
let v80 = 0.8*v(vdd)[0]
meas tran ref_low when v(ref_d)=$&v20 rise=3
meas tran ref_high when v(ref_d)=$&v80 rise=3
meas tran slow_low when v(fb_d)=$&v20 rise=3
meas tran slow_high when v(fb_d)=$&v80 rise=3
meas tran fast_low when v(fb_e)=$&v20 rise=3
meas tran fast_high when v(fb_e)=$&v80 rise=3
let ref_edge = (ref_high - ref_low)*1e12
let slow_edge = (slow_high - slow_low)*1e12
let fast_edge = (fast_high - fast_low)*1e12
echo "pfd.ref_pin_edge_ps = $&ref_edge"
echo "pfd.fb_pin_edge_60_ps = $&slow_edge"
echo "pfd.fb_pin_edge_30_ps = $&fast_edge"
.endc
.end
