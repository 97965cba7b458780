Ambrate detector noise: short-circuit noise current of one node, the detector held at a crossing
.include "corner.spice"

* DEFAULTS
* Every gate's output node is held where the edge deck's transient has it at the crossing,
* and the inputs stand where they are then. The series nodes of the gates find their own.
.param v_ref=0 v_fb=0
.param v_refselb=0 s_refselb=0 v_clk_up=0 s_clk_up=0 v_rin_up=0 s_rin_up=0
.param v_dis_up=0 s_dis_up=0 v_disn_up=0 s_disn_up=0 v_qn_up=0 s_qn_up=0 v_q_up=0 s_q_up=0
.param v_up_a=0 s_up_a=0 v_up=0 s_up=0 v_up_c=0 s_up_c=0 v_upb=0 s_upb=0
.param v_fbselb=0 s_fbselb=0 v_clk_dn=0 s_clk_dn=0 v_rin_dn=0 s_rin_dn=0
.param v_dis_dn=0 s_dis_dn=0 v_disn_dn=0 s_disn_dn=0 v_qn_dn=0 s_qn_dn=0 v_q_dn=0 s_q_dn=0
.param v_dn_a=0 s_dn_a=0 v_dn=0 s_dn=0 v_dn_c=0 s_dn_c=0 v_dnb=0 s_dnb=0 v_pre=0 s_pre=0
.param v_delay=0 s_delay=0 v_rstb=0 s_rstb=0 v_rst=0 s_rst=0 v_rst_arm=0 s_rst_arm=0
.param tie=1
.param fstart=10k fstop=20g
.include "settings.spice"

.include "spice/ambrate_analog.spice"

* SUPPLY AND INPUTS
vdd vdd 0 dc {vdd} ac 1  $ the input that .noise needs, never read
vref ref 0 {v_ref}
vfb fb 0 {v_fb}
vext ext_clk 0 0
vbypass bypass 0 0

* DETECTOR
xpfd vdd 0 ref fb ext_clk bypass up upb dn dnb pfd

* HELD NODES
* Each node is held at its value at the crossing through a noiseless tie. The bench sets
* s_NAME to 1 (or -1 for a pair's other side) on the crossing node, and read sums the
* selected ties' voltages, which is the short-circuit noise current through 1 Ohm.
vh_refselb h_refselb 0 {v_refselb}
rh_refselb h_refselb xpfd.refselb {tie} noisy=0
vh_clk_up h_clk_up 0 {v_clk_up}
rh_clk_up h_clk_up xpfd.clk_up {tie} noisy=0
vh_rin_up h_rin_up 0 {v_rin_up}
rh_rin_up h_rin_up xpfd.rin_up {tie} noisy=0
vh_dis_up h_dis_up 0 {v_dis_up}
rh_dis_up h_dis_up xpfd.dis_up {tie} noisy=0
vh_disn_up h_disn_up 0 {v_disn_up}
rh_disn_up h_disn_up xpfd.disn_up {tie} noisy=0
vh_qn_up h_qn_up 0 {v_qn_up}
rh_qn_up h_qn_up xpfd.qn_up {tie} noisy=0
vh_q_up h_q_up 0 {v_q_up}
rh_q_up h_q_up xpfd.q_up {tie} noisy=0
vh_up_a h_up_a 0 {v_up_a}
rh_up_a h_up_a xpfd.up_a {tie} noisy=0
vh_up h_up 0 {v_up}
rh_up h_up up {tie} noisy=0
vh_up_c h_up_c 0 {v_up_c}
rh_up_c h_up_c xpfd.up_c {tie} noisy=0
vh_upb h_upb 0 {v_upb}
rh_upb h_upb upb {tie} noisy=0
vh_fbselb h_fbselb 0 {v_fbselb}
rh_fbselb h_fbselb xpfd.fbselb {tie} noisy=0
vh_clk_dn h_clk_dn 0 {v_clk_dn}
rh_clk_dn h_clk_dn xpfd.clk_dn {tie} noisy=0
vh_rin_dn h_rin_dn 0 {v_rin_dn}
rh_rin_dn h_rin_dn xpfd.rin_dn {tie} noisy=0
vh_dis_dn h_dis_dn 0 {v_dis_dn}
rh_dis_dn h_dis_dn xpfd.dis_dn {tie} noisy=0
vh_disn_dn h_disn_dn 0 {v_disn_dn}
rh_disn_dn h_disn_dn xpfd.disn_dn {tie} noisy=0
vh_qn_dn h_qn_dn 0 {v_qn_dn}
rh_qn_dn h_qn_dn xpfd.qn_dn {tie} noisy=0
vh_q_dn h_q_dn 0 {v_q_dn}
rh_q_dn h_q_dn xpfd.q_dn {tie} noisy=0
vh_dn_a h_dn_a 0 {v_dn_a}
rh_dn_a h_dn_a xpfd.dn_a {tie} noisy=0
vh_dn h_dn 0 {v_dn}
rh_dn h_dn dn {tie} noisy=0
vh_dn_c h_dn_c 0 {v_dn_c}
rh_dn_c h_dn_c xpfd.dn_c {tie} noisy=0
vh_dnb h_dnb 0 {v_dnb}
rh_dnb h_dnb dnb {tie} noisy=0
vh_pre h_pre 0 {v_pre}
rh_pre h_pre xpfd.pre {tie} noisy=0
vh_delay h_delay 0 {v_delay}
rh_delay h_delay xpfd.delay {tie} noisy=0
vh_rstb h_rstb 0 {v_rstb}
rh_rstb h_rstb xpfd.rstb {tie} noisy=0
vh_rst h_rst 0 {v_rst}
rh_rst h_rst xpfd.rst {tie} noisy=0
vh_rst_arm h_rst_arm 0 {v_rst_arm}
rh_rst_arm h_rst_arm xpfd.rst_arm {tie} noisy=0

* READ
es_refselb sum_refselb 0 h_refselb xpfd.refselb {s_refselb}
es_clk_up sum_clk_up sum_refselb h_clk_up xpfd.clk_up {s_clk_up}
es_rin_up sum_rin_up sum_clk_up h_rin_up xpfd.rin_up {s_rin_up}
es_dis_up sum_dis_up sum_rin_up h_dis_up xpfd.dis_up {s_dis_up}
es_disn_up sum_disn_up sum_dis_up h_disn_up xpfd.disn_up {s_disn_up}
es_qn_up sum_qn_up sum_disn_up h_qn_up xpfd.qn_up {s_qn_up}
es_q_up sum_q_up sum_qn_up h_q_up xpfd.q_up {s_q_up}
es_up_a sum_up_a sum_q_up h_up_a xpfd.up_a {s_up_a}
es_up sum_up sum_up_a h_up up {s_up}
es_up_c sum_up_c sum_up h_up_c xpfd.up_c {s_up_c}
es_upb sum_upb sum_up_c h_upb upb {s_upb}
es_fbselb sum_fbselb sum_upb h_fbselb xpfd.fbselb {s_fbselb}
es_clk_dn sum_clk_dn sum_fbselb h_clk_dn xpfd.clk_dn {s_clk_dn}
es_rin_dn sum_rin_dn sum_clk_dn h_rin_dn xpfd.rin_dn {s_rin_dn}
es_dis_dn sum_dis_dn sum_rin_dn h_dis_dn xpfd.dis_dn {s_dis_dn}
es_disn_dn sum_disn_dn sum_dis_dn h_disn_dn xpfd.disn_dn {s_disn_dn}
es_qn_dn sum_qn_dn sum_disn_dn h_qn_dn xpfd.qn_dn {s_qn_dn}
es_q_dn sum_q_dn sum_qn_dn h_q_dn xpfd.q_dn {s_q_dn}
es_dn_a sum_dn_a sum_q_dn h_dn_a xpfd.dn_a {s_dn_a}
es_dn sum_dn sum_dn_a h_dn dn {s_dn}
es_dn_c sum_dn_c sum_dn h_dn_c xpfd.dn_c {s_dn_c}
es_dnb sum_dnb sum_dn_c h_dnb dnb {s_dnb}
es_pre sum_pre sum_dnb h_pre xpfd.pre {s_pre}
es_delay sum_delay sum_pre h_delay xpfd.delay {s_delay}
es_rstb sum_rstb sum_delay h_rstb xpfd.rstb {s_rstb}
es_rst sum_rst sum_rstb h_rst xpfd.rst {s_rst}
es_rst_arm read sum_rst h_rst_arm xpfd.rst_arm {s_rst_arm}

* The shunts (1 TOhm from every node) let the operating point converge without gmin stepping.
.options sparse rshunt=1e12
.csparam f_start={fstart}
.csparam f_stop={fstop}

.control
set wr_singlescale
set wr_vecnames
op
wrdata held.txt v(read)
noise v(read) vdd dec 10 $&f_start $&f_stop
setplot previous
wrdata spectrum.txt onoise_spectrum
quit
.endc

.end
