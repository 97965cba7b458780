cp bench: up and down currents against vctrl at trim 3

Vdd vdd 0 {vdd}
Vmid vmid 0 {vdd/2}
Von on 0 {vdd}
Voff off 0 0
Vtop top 0 {vdd-0.3}

* BIAS
Iref_up vdd iref_up 20u
Iref_dn vdd iref_dn 20u

* PUMPS
Xup vdd 0 iref_up vmid on off off on on on off on off vc_up cp
Xdn vdd 0 iref_dn vmid off on on off on on off on off vc_dn cp

* VCTRL
Vc vc 0 0.6
Vup vc vc_up 0
Vdn vc vc_dn 0

.options method=trap
.control
dc vc 0.2 1.1 0.01
let vtop = v(top)[0]
let vmid = v(vmid)[0]
let iup = -i(vup)*1e6
let idn = i(vdn)*1e6
meas dc iup_0p26_ua find iup at=0.26
meas dc idn_0p26_ua find idn at=0.26
meas dc iup_0p3_ua find iup at=0.3
meas dc idn_0p3_ua find idn at=0.3
meas dc iup_mid_ua find iup at=$&vmid
meas dc idn_mid_ua find idn at=$&vmid
meas dc iup_top_ua find iup at=$&vtop
meas dc idn_top_ua find idn at=$&vtop

* WORST CASE OVER THE WINDOW
let lo = 0
let hi = 0
let k = 0
while k < length(v(vc))
  if v(vc)[k] < 0.2999
    let lo = k + 1
  end
  if v(vc)[k] < vtop + 0.0001
    let hi = k
  end
  let k = k + 1
end
let iwin = iup[lo,hi]
let dwin = idn[lo,hi]
let iup_min_ua = vecmin(iwin)
let iup_max_ua = vecmax(iwin)
let idn_min_ua = vecmin(dwin)
let idn_max_ua = vecmax(dwin)
let mismatch_pct = vecmax(abs(200*(iwin-dwin)/(iwin+dwin)))
echo "cp.iup_min_ua = $&iup_min_ua"
echo "cp.iup_max_ua = $&iup_max_ua"
echo "cp.idn_min_ua = $&idn_min_ua"
echo "cp.idn_max_ua = $&idn_max_ua"
echo "cp.mismatch_pct = $&mismatch_pct"
.endc
.end
