Output buffer into the 1 pF pad at 1244.16 MHz, rate 0 settings

.param period=803.75p t_stop=20n

* SUPPLY AND SETTINGS
Vdd vdd 0 {vdd}
Iref 0 iref 20u
Vhigh high 0 {vdd}

* RATE MUX OUTPUT
Vin in_src 0 pulse(0 {vdd} 0 30p 30p {period/2-30p} {period})
Rin in_src in 300

X1 vdd 0 in iref high high high high high high pad outbuf

* PAD
Cpad pad 0 1p

.options method=trap
.tran 2p {t_stop}

.control
run
let vtop = v(vdd)[0]
let half = vtop / 2
let low20 = 0.2 * vtop
let high80 = 0.8 * vtop
let t_rise = 0
let t_fall = 0
let t_next = 0
meas tran t_rise when v(pad)=$&half rise=10
meas tran t_fall when v(pad)=$&half fall=10
meas tran t_next when v(pad)=$&half rise=11
if t_fall < t_rise
  meas tran t_fall when v(pad)=$&half fall=11
end
let duty_pct = 0
if t_next > t_rise
  let duty_pct = 100 * (t_fall - t_rise) / (t_next - t_rise)
end
let rise_a = 0
let rise_b = 0
let fall_a = 0
let fall_b = 0
meas tran rise_a when v(pad)=$&low20 rise=10
meas tran rise_b when v(pad)=$&high80 rise=10
meas tran fall_a when v(pad)=$&high80 fall=10
meas tran fall_b when v(pad)=$&low20 fall=10
let rise_ps = (rise_b - rise_a) * 1e12
let fall_ps = (fall_b - fall_a) * 1e12
meas tran supply_avg avg i(Vdd) from=8.0375n to=16.075n
let supply_ma = -supply_avg * 1e3
* PRINT ONLY WHAT WAS MEASURED
if t_next > t_rise
  echo "outbuf.duty_pct = $&duty_pct"
end
if rise_b > rise_a
  echo "outbuf.rise_ps = $&rise_ps"
end
if fall_b > fall_a
  echo "outbuf.fall_ps = $&fall_ps"
end
echo "outbuf.supply_ma = $&supply_ma"
.endc
.end
