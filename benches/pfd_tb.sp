pfd testbench: reset pulse at zero phase error and the net pump charge of a 5 ps error
.include "corner.spice"
.include "settings.spice"
.include "spice/wires/bias.spice"
.include "spice/wires/pfd.spice"
.include "spice/wires/cp.spice"

* Three detectors drive their own pumps into vctrl held at vdd/2: a at zero error,
* b with ref 5 ps early, c with fb 5 ps early.

Vdd vdd 0 {vdd}
Vss vss 0 0
Von on 0 {vdd}
.param period=6.430041n
.param half={period/2-30p}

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

* DETECTORS
Xa vdd vss ref_a fb_a vss vss up_a upb_a dn_a dnb_a pfd
Xb vdd vss ref_b fb_b vss vss up_b upb_b dn_b dnb_b pfd
Xc vdd vss ref_c fb_c vss vss up_c upb_c dn_c dnb_c pfd

* WIRING
Xwa vss up_a upb_a dn_a dnb_a wires_pfd
Xwb vss up_b upb_b dn_b dnb_b wires_pfd
Xwc vss up_c upb_c dn_c dnb_c wires_pfd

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
Xcp_a vdd vss iref_a vmid_a up_a upb_a dn_a dnb_a on on vss on vss vc_a cp
Xcp_b vdd vss iref_b vmid_b up_b upb_b dn_b dnb_b on on vss on vss vc_b cp
Xcp_c vdd vss iref_c vmid_c up_c upb_c dn_c dnb_c on on vss on vss vc_c cp
Vc vc 0 {vdd/2}
Va vc_a vc 0
Vb vc_b vc 0
Vcc vc_c vc 0

* Start every detector cleared, so no long first pulse upsets the dump nodes.
.ic v(xa.q_up)=0 v(xa.q_dn)=0 v(xb.q_up)=0 v(xb.q_dn)=0 v(xc.q_up)=0 v(xc.q_dn)=0

.options method=trap
.tran 2p 20.1n 0 10p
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
.endc
.end
