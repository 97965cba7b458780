tspc_div2 clock-to-output delays at 2488.32 MHz

.param period=401.878p

* SUPPLY AND CLOCK
* The clock starts high and its first rising edge is clock edge 1.
Vdd vdd 0 {vdd}
Vcell vdd_cell 0 {vdd}
Vss vss 0 0
Vsrc src 0 pulse({vdd} 0 100p 35p 35p 166p {period})
Rsrc src clk 300

* DEVICE AND ITS REAL LOAD
Xdut vdd_cell vss clk q tspc_div2
Xnext vdd vss q q2 tspc_div2
XMtapn tap q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMtapp tap q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
Cwire q 0 10f
Cnext q2 0 10f

* Both stages start in the state that they hold with their clock high, because their
* dynamic nodes have no DC solution of their own. Then clock edge k launches the k-th
* output edge of the device (falls on odd k, rises on even k), at any delay.
.ic v(xdut.qb)={vdd} v(xdut.x)=0 v(xdut.y)=0 v(xdut.n1)={vdd} v(xdut.qi)=0 v(q)={vdd}
.ic v(xnext.qb)={vdd} v(xnext.x)=0 v(xnext.y)=0 v(xnext.n1)={vdd} v(xnext.qi)=0 v(q2)={vdd}

.options method=trap
.tran 2p 5n

.control
run
let half = 0.5*v(vdd)[0]
let period = 401.878e-12

* output edges 8 to 10 and the clock edges that launched them
meas tran rise_a when v(q)=$&half rise=4
meas tran fall_a when v(q)=$&half fall=5
meas tran rise_b when v(q)=$&half rise=5
meas tran launch_fall when v(clk)=$&half rise=9
meas tran launch_rise when v(clk)=$&half rise=10
meas tran first_fall when v(q)=$&half fall=1
meas tran first_clock when v(clk)=$&half rise=1

let delay_rise = 1e12*(rise_b - launch_rise)
let delay_fall = 1e12*(fall_a - launch_fall)
let duty = 100*(fall_a - rise_a)/(rise_b - rise_a)
meas tran icell avg i(vcell) from=$&rise_a to=$&rise_b
let idd = -1e6*icell

* A missed or extra toggle breaks the count, so the figures are then left out.
let cycle_error = abs((rise_b - rise_a)/(2*period) - 1)
if cycle_error > 0.02
  echo "tspc count check failed: q period is not two clock periods"
else
  if first_fall < first_clock
    echo "tspc count check failed: q fell before the first clock edge"
  else
    echo "delay_rise_ps = $&delay_rise"
    echo "delay_fall_ps = $&delay_fall"
    echo "duty_pct = $&duty"
    echo "idd_ua = $&idd"
  end
end
.endc
.end
