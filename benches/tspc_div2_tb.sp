tspc_div2 clock-to-output delays at 2488.32 MHz

* SUPPLY AND CLOCK
Vdd vdd 0 {vdd}
Vcell vdd_cell 0 {vdd}
Vss vss 0 0
Vsrc src 0 pulse(0 {vdd} 0 35p 35p 166p 401.878p)
Rsrc src clk 300

* DEVICE AND ITS REAL LOAD
Xdut vdd_cell vss clk q tspc_div2
Xnext vdd vss q q2 tspc_div2
XMtapn tap q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMtapp tap q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
Cwire q 0 10f
Cnext q2 0 10f

.options method=trap
.tran 2p 5n

.control
run
let half = 0.5*v(vdd)[0]
let period = 401.878e-12

* one whole q cycle after start-up
meas tran rise_a when v(q)=$&half rise=1 td=3n
meas tran fall_a when v(q)=$&half fall=1 td=$&rise_a
meas tran rise_b when v(q)=$&half rise=1 td=$&fall_a
let duty = 100*(fall_a - rise_a)/(rise_b - rise_a)
meas tran icell avg i(vcell) from=$&rise_a to=$&rise_b
let idd = -1e6*icell

* clock edges that launched them
let from_rise = rise_b - 0.95*period
let from_fall = fall_a - 0.95*period
meas tran launch_rise when v(clk)=$&half rise=1 td=$&from_rise
meas tran launch_fall when v(clk)=$&half rise=1 td=$&from_fall
let delay_rise = 1e12*(rise_b - launch_rise)
let delay_fall = 1e12*(fall_a - launch_fall)

echo "delay_rise_ps = $&delay_rise"
echo "delay_fall_ps = $&delay_fall"
echo "duty_pct = $&duty"
echo "idd_ua = $&idd"
.endc
.end
