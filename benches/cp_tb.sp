cp testbench: up and down currents against vctrl on the bias cell's reference
.include "corner.spice"
.param trim=3
.include "settings.spice"
.include "spice/wires/bias.spice"
.include "spice/wires/cp.spice"

Vdd vdd 0 {vdd}
Vss vss 0 0
Vtop top 0 {vdd-0.3}
Von on 0 {vdd}

* TRIM CODE
Vt0 t0 0 {vdd*(trim-2*floor(trim/2))}
Vt1 t1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
Vt2 t2 0 {vdd*floor(trim/4)}

* BIAS, one cell for each pump
Xbias_up vdd vss on vmid_up iref_up ivco_up idiv_up iout_up bias
Xwbias_up vss vmid_up iref_up ivco_up idiv_up iout_up wires_bias
Xbias_dn vdd vss on vmid_dn iref_dn ivco_dn idiv_dn iout_dn bias
Xwbias_dn vss vmid_dn iref_dn ivco_dn idiv_dn iout_dn wires_bias

* The other reference outputs end in diode loads near their real drain voltage.
XMlu1 ivco_up ivco_up vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1
XMlu2 idiv_up idiv_up vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1
XMlu3 iout_up iout_up vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1
XMld1 ivco_dn ivco_dn vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1
XMld2 idiv_dn idiv_dn vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1
XMld3 iout_dn iout_dn vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1

* PUMPS, up held on in one and down in the other
Xup vdd vss iref_up vmid_up on vss vss on t0 t1 t2 on vss vc_up win_up cp
Xwup vss vc_up wires_cp
Xdn vdd vss iref_dn vmid_dn vss on on vss t0 t1 t2 on vss vc_dn win_dn cp
Xwdn vss vc_dn wires_cp

* VCTRL
Vc vc 0 0.6
Vup vc vc_up 0
Vdn vc vc_dn 0

.control
set wr_singlescale
set wr_vecnames
* 1 mV steps, because 5 mV steps lost the operating point near 0.8 V at slow and -40 C,
* where the window comparator's upper half swings.
dc vc 1.1 0.2 -0.001
let iup = -i(vup)
let idn = i(vdn)
wrdata pump_dc.txt iup idn v(top) v(vmid_up)
.endc
.end
