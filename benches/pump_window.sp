pump_window: switching points of the window comparator on vctrl against 0.28 V and vdd - 0.28 V
.include "spice/wires/bias.spice"
.include "spice/wires/cp.spice"

* vctrl is swept up through both thresholds and back, at 0.5 mV/us near each one.
.param low=0.28
.param high={vdd-0.28}
.param span=0.015

Vdd vdd 0 {vdd}
Vss vss 0 0

* CONTROLS, FROM THE LOGIC'S OUTPUTS
Von on_src 0 {vdd}
Ron on_src on 1k
Voff off_src 0 0
Roff off_src off 1k

* BIAS
Xbias vdd vss on vmid iref_cp iref_vco iref_div iref_out bias
Xwbias vss vmid iref_cp iref_vco iref_div iref_out wires_bias
* The other reference outputs end in diode loads near their real drain voltage.
XMl1 iref_vco iref_vco vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1
XMl2 iref_div iref_div vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1
XMl3 iref_out iref_out vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1

* PUMP, ENABLED AND IDLE AT TRIM 3
Xcp vdd vss iref_cp vmid off on off on on on off on off vctrl vwin cp
Xwcp vss vctrl wires_cp

* VCTRL SWEEP
Vctrl vsweep 0 pwl(0 {low-2*span} 2u {low-span} 62u {low+span} 64u {high-span} 124u {high+span}
+ 128u {high+span} 130u {high+span} 190u {high-span} 192u {low+span} 252u {low-span} 256u {low-2*span})
Rctrl vsweep vctrl 100

* SYNCHRONISER INPUT
* a flip-flop's D input and its wire
XMsyncp sync_n vwin vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMsyncn sync_n vwin vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Cwin vwin vss 5f

.options method=trap
.tran 10n 256u 0 50n
.control
run
let half = v(vdd)[0]/2
let low = 0.28
let high = v(vdd)[0] - 0.28

* SWITCHING POINTS
meas tran t_low_up when v(vwin)=$&half rise=1
meas tran t_high_up when v(vwin)=$&half fall=1
meas tran t_high_down when v(vwin)=$&half rise=2
meas tran t_low_down when v(vwin)=$&half fall=2
meas tran low_up_v find v(vctrl) at=$&t_low_up
meas tran high_up_v find v(vctrl) at=$&t_high_up
meas tran high_down_v find v(vctrl) at=$&t_high_down
meas tran low_down_v find v(vctrl) at=$&t_low_down

* Each point must come in its own part of the sweep, or the figures are left out.
if (t_low_up > 2u) & (t_low_up < 62u) & (t_high_up > 64u) & (t_high_up < 124u) & (t_high_down > 130u) & (t_high_down < 190u) & (t_low_down > 192u) & (t_low_down < 252u)
  let low_up_error = 1e3*(low_up_v - low)
  let low_down_error = 1e3*(low_down_v - low)
  let high_up_error = 1e3*(high_up_v - high)
  let high_down_error = 1e3*(high_down_v - high)
  let low_error = max(abs(low_up_error), abs(low_down_error))
  let high_error = max(abs(high_up_error), abs(high_down_error))
  let low_hysteresis = 1e3*(low_up_v - low_down_v)
  let high_hysteresis = 1e3*(high_up_v - high_down_v)
  echo "low_up_v = $&low_up_v"
  echo "low_down_v = $&low_down_v"
  echo "high_up_v = $&high_up_v"
  echo "high_down_v = $&high_down_v"
  echo "low_up_error_mv = $&low_up_error"
  echo "low_down_error_mv = $&low_down_error"
  echo "high_up_error_mv = $&high_up_error"
  echo "high_down_error_mv = $&high_down_error"
  echo "low_error_mv = $&low_error"
  echo "high_error_mv = $&high_error"
  echo "low_hysteresis_mv = $&low_hysteresis"
  echo "high_hysteresis_mv = $&high_hysteresis"
else
  echo "pump_window check failed: vwin did not switch once in each part of the sweep"
end

* SUPPLY CURRENT OF THE PUMP CELL, IDLE
meas tran icell avg i(vdd) from=62.5u to=63.5u
let idd_ua = -1e6*icell
echo "idle_supply_ua = $&idd_ua"
.endc
.end
