Ambrate detector and pump: reset pulse and net charge a cycle near zero phase error
* Two detectors drive their own pumps into vctrl held at vhold, one with fb late by err
* and one with fb early by err. Each pump takes its current from its own bias cell. The
* reference and fb are driven as in the settling run, so that the offset read at the
* detector's pins is the one that the loop settles to.
.include "corner.spice"

* DEFAULTS
.param trim=3
.param vhold={vdd/2}
.param err=10p
.param edge=40p            $ reference edges, 0 to 100 %
.param source_ohms=200     $ reference driver
.param fb_ohms=600         $ output resistance of the last TSPC stage
.param fb_gain=47          $ tanh slope of the fb edge, 30 ps from 20 to 80 %
.param fref=155.52e6
.param period={1/fref}
.param start=0.3n          $ first reference edge, half way up
.param maxstep=4p
.param cycles=8            $ the net charge is read over the last of these, once the pump's inner nodes settle
.include "settings.spice"

.include "spice/ambrate_analog.spice"

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
von on 0 {vdd}
voff off 0 0
vtrim0 trim0 0 {vdd*(trim-2*floor(trim/2))}
vtrim1 trim1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim2 trim2 0 {vdd*floor(trim/4)}

* CLOCKS
vref ref_src 0 pulse(0 {vdd} {start-edge/2} {edge} {edge} {period/2-edge} {period})
rref_l ref_src ref_l {source_ohms}
rref_e ref_src ref_e {source_ohms}
bfb_l late_src 0 v = {vdd} * 0.5 * (1 + tanh({fb_gain} * sin(2 * pi * {fref} * (time - {start} - {err}))))
bfb_e early_src 0 v = {vdd} * 0.5 * (1 + tanh({fb_gain} * sin(2 * pi * {fref} * (time - {start} + {err}))))
rfb_l late_src fb_l {fb_ohms}
rfb_e early_src fb_e {fb_ohms}
xwfb_l 0 fb_l wires_tspc_div2
xwfb_e 0 fb_e wires_tspc_div2

* BIAS
xbias_l vdd 0 on vmid_l iref_l ivco_l idiv_l iout_l bias
xwbias_l 0 vmid_l iref_l ivco_l idiv_l iout_l wires_bias
xbias_e vdd 0 on vmid_e iref_e ivco_e idiv_e iout_e bias
xwbias_e 0 vmid_e iref_e ivco_e idiv_e iout_e wires_bias

* DETECTORS
xpfd_l vdd 0 ref_l fb_l off off up_l upb_l dn_l dnb_l pfd
xwpfd_l 0 up_l upb_l dn_l dnb_l wires_pfd
xpfd_e vdd 0 ref_e fb_e off off up_e upb_e dn_e dnb_e pfd
xwpfd_e 0 up_e upb_e dn_e dnb_e wires_pfd

* PUMPS
xcp_l vdd 0 iref_l vmid_l up_l upb_l dn_l dnb_l trim0 trim1 trim2 on off vc_l vwin_l cp
xwcp_l 0 vc_l wires_cp
xcp_e vdd 0 iref_e vmid_e up_e upb_e dn_e dnb_e trim0 trim1 trim2 on off vc_e vwin_e cp
xwcp_e 0 vc_e wires_cp
vc vc 0 {vhold}
vsense_l vc vc_l 0
vsense_e vc vc_e 0

* Every detector starts cleared, so no long first pulse upsets the pump's dump node.
.ic v(xpfd_l.q_up)=0 v(xpfd_l.q_dn)=0 v(xpfd_e.q_up)=0 v(xpfd_e.q_dn)=0

.options method=trap
.tran 1p {start+(cycles-0.1)*period} 0 {maxstep}
.csparam t_from={start+(cycles-1.25)*period}
.csparam t_to={start+(cycles-0.25)*period}
.csparam t_find={start+(cycles-1.1)*period}

.control
run
* charge into vctrl is positive
let q_l = -integ(i(vsense_l))
let q_e = -integ(i(vsense_e))

* RESET PULSE
* Up current flows while upb is low, and down current while dn is high. Both flow
* together for the reset pulse, whatever the error.
let half = v(vdd)[0] / 2
meas tran up_on when v(upb_l)=$&half fall=1 td=$&t_find
meas tran up_off when v(upb_l)=$&half rise=1 td=$&t_find
meas tran down_on when v(dn_l)=$&half rise=1 td=$&t_find
meas tran down_off when v(dn_l)=$&half fall=1 td=$&t_find
let reset_s = min(up_off, down_off) - max(up_on, down_on)
echo "reset_s = $&reset_s"

* ERROR AT THE DETECTOR'S PINS
meas tran ref_late when v(ref_l)=$&half rise=1 td=$&t_find
meas tran fb_late when v(fb_l)=$&half rise=1 td=$&t_find
meas tran ref_early when v(ref_e)=$&half rise=1 td=$&t_find
meas tran fb_early when v(fb_e)=$&half rise=1 td=$&t_find
let error_late_s = fb_late - ref_late
let error_early_s = fb_early - ref_early
echo "error_late_s = $&error_late_s"
echo "error_early_s = $&error_early_s"

* NET CHARGE OF ONE CYCLE
meas tran ql0 find q_l at=$&t_from
meas tran ql1 find q_l at=$&t_to
meas tran qe0 find q_e at=$&t_from
meas tran qe1 find q_e at=$&t_to
let charge_late_c = ql1 - ql0
let charge_early_c = qe1 - qe0
echo "charge_late_c = $&charge_late_c"
echo "charge_early_c = $&charge_early_c"
quit
.endc
.end
