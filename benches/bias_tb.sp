bias generator: power-up ramps, output currents, vmid, en low and output compliance

* POWER-UP, FAST RAMP
vfast vdd_fast 0 pwl 0 0 100n 0 110n {vdd}
xfast vdd_fast 0 vdd_fast vmid_fast cp_fast vco_fast div_fast out_fast bias
vcp_fast cp_fast cp_fast_d 0
vvco_fast vco_fast vco_fast_d 0
vdiv_fast div_fast div_fast_d 0
vout_fast out_fast out_fast_d 0
xload1 cp_fast_d cp_fast_d 0 0 sg13_lv_nmos w=2u l=1u
xload2 vco_fast_d vco_fast_d 0 0 sg13_lv_nmos w=2u l=1u
xload3 div_fast_d div_fast_d 0 0 sg13_lv_nmos w=2u l=1u
xload4 out_fast_d out_fast_d 0 0 sg13_lv_nmos w=2u l=1u

* POWER-UP, SLOW RAMP
vslow vdd_slow 0 pwl 0 0 100n 0 10.1u {vdd}
xslow vdd_slow 0 vdd_slow vmid_slow cp_slow vco_slow div_slow out_slow bias
vcp_slow cp_slow cp_slow_d 0
vvco_slow vco_slow vco_slow_d 0
vdiv_slow div_slow div_slow_d 0
vout_slow out_slow out_slow_d 0
xload5 cp_slow_d cp_slow_d 0 0 sg13_lv_nmos w=2u l=1u
xload6 vco_slow_d vco_slow_d 0 0 sg13_lv_nmos w=2u l=1u
xload7 div_slow_d div_slow_d 0 0 sg13_lv_nmos w=2u l=1u
xload8 out_slow_d out_slow_d 0 0 sg13_lv_nmos w=2u l=1u

* EN LOW
voff vdd_off 0 {vdd}
xoff vdd_off 0 0 vmid_off cp_off vco_off div_off out_off bias
vcp_off cp_off cp_off_d 0
xload9 cp_off_d cp_off_d 0 0 sg13_lv_nmos w=2u l=1u
xload10 vco_off vco_off 0 0 sg13_lv_nmos w=2u l=1u
xload11 div_off div_off 0 0 sg13_lv_nmos w=2u l=1u
xload12 out_off out_off 0 0 sg13_lv_nmos w=2u l=1u

* COMPLIANCE
vcomp vdd_comp 0 {vdd}
xcomp vdd_comp 0 vdd_comp vmid_comp cp_comp vco_comp div_comp out_comp bias
vcp_comp cp_comp 0 0.55
xload13 vco_comp vco_comp 0 0 sg13_lv_nmos w=2u l=1u
xload14 div_comp div_comp 0 0 sg13_lv_nmos w=2u l=1u
xload15 out_comp out_comp 0 0 sg13_lv_nmos w=2u l=1u

.options method=trap
.control
* output current against its node voltage
dc vcp_comp 0.3 0.8 0.01
let icomp = 1e6 * i(vcp_comp)
let inom = icomp[25]
let errmax = 100 * (vecmax(icomp) - inom) / inom
let errmin = 100 * (vecmin(icomp) - inom) / inom
echo "bias.comp_iref_ua_at_0v55 = $&inom"
echo "bias.comp_err_max_pct = $&errmax"
echo "bias.comp_err_min_pct = $&errmin"

* power-up
tran 2n 14u 0 20n
meas tran i_cp avg i(vcp_fast) from=13u to=14u
meas tran i_vco avg i(vvco_fast) from=13u to=14u
meas tran i_div avg i(vdiv_fast) from=13u to=14u
meas tran i_out avg i(vout_fast) from=13u to=14u
meas tran v_mid avg v(vmid_fast) from=13u to=14u
meas tran i_sup avg i(vfast) from=13u to=14u
meas tran i_cp_slow avg i(vcp_slow) from=13u to=14u
meas tran i_vco_slow avg i(vvco_slow) from=13u to=14u
meas tran i_div_slow avg i(vdiv_slow) from=13u to=14u
meas tran i_out_slow avg i(vout_slow) from=13u to=14u
meas tran v_mid_slow avg v(vmid_slow) from=13u to=14u
meas tran i_cp_off avg i(vcp_off) from=13u to=14u
meas tran v_mid_off avg v(vmid_off) from=13u to=14u
meas tran i_sup_off avg i(voff) from=13u to=14u
meas tran i_peak max i(vcp_fast) from=100n to=13u
meas tran i_peak_slow max i(vcp_slow) from=100n to=13u
let thr = 0.95 * i_cp
let thr_slow = 0.95 * i_cp_slow
meas tran t_cross when i(vcp_fast)=$&thr rise=1
meas tran t_cross_slow when i(vcp_slow)=$&thr_slow rise=1

let iref_cp_ua = 1e6 * i_cp
let iref_vco_ua = 1e6 * i_vco
let iref_div_ua = 1e6 * i_div
let iref_out_ua = 1e6 * i_out
let supply_ua = -1e6 * i_sup
let own_ua = supply_ua - iref_cp_ua - iref_vco_ua - iref_div_ua - iref_out_ua
let power_mw = -1e3 * i_sup * v(vdd_fast)[length(time) - 1]
let t95_ramp10ns_ns = 1e9 * (t_cross - 100n)
let overshoot_ramp10ns_pct = 100 * (i_peak - i_cp) / i_cp
let ramp10us_iref_cp_ua = 1e6 * i_cp_slow
let ramp10us_iref_vco_ua = 1e6 * i_vco_slow
let ramp10us_iref_div_ua = 1e6 * i_div_slow
let ramp10us_iref_out_ua = 1e6 * i_out_slow
let t95_ramp10us_us = 1e6 * (t_cross_slow - 100n)
let overshoot_ramp10us_pct = 100 * (i_peak_slow - i_cp_slow) / i_cp_slow
let off_iref_cp_na = 1e9 * i_cp_off
let off_supply_ua = -1e6 * i_sup_off
echo "bias.iref_cp_ua = $&iref_cp_ua"
echo "bias.iref_vco_ua = $&iref_vco_ua"
echo "bias.iref_div_ua = $&iref_div_ua"
echo "bias.iref_out_ua = $&iref_out_ua"
echo "bias.vmid_v = $&v_mid"
echo "bias.supply_ua = $&supply_ua"
echo "bias.own_ua = $&own_ua"
echo "bias.power_mw = $&power_mw"
echo "bias.t95_ramp10ns_ns = $&t95_ramp10ns_ns"
echo "bias.overshoot_ramp10ns_pct = $&overshoot_ramp10ns_pct"
echo "bias.ramp10us_iref_cp_ua = $&ramp10us_iref_cp_ua"
echo "bias.ramp10us_iref_vco_ua = $&ramp10us_iref_vco_ua"
echo "bias.ramp10us_iref_div_ua = $&ramp10us_iref_div_ua"
echo "bias.ramp10us_iref_out_ua = $&ramp10us_iref_out_ua"
echo "bias.ramp10us_vmid_v = $&v_mid_slow"
echo "bias.t95_ramp10us_us = $&t95_ramp10us_us"
echo "bias.overshoot_ramp10us_pct = $&overshoot_ramp10us_pct"
echo "bias.off_iref_cp_na = $&off_iref_cp_na"
echo "bias.off_vmid_v = $&v_mid_off"
echo "bias.off_supply_ua = $&off_supply_ua"
.endc
.end
