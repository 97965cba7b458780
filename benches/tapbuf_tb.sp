Tap buffer duty-cycle corrector at 1244.16 MHz with a 40 % input

.param period=803.75p duty_in=0.4 t_en=4n t_stop=200n

* SUPPLY AND ENABLE
Vdd vdd 0 {vdd}
Ven en_src 0 pwl(0 0 {t_en} 0 {t_en+50p} {vdd})
Ren en_src en 300

* CHAIN NODE
Vin in_src 0 pulse(0 {vdd} 0 30p 30p {duty_in*period-30p} {period})
Rin in_src in 300

X1 vdd 0 en in out aon tapbuf

* LOADS
Cout out 0 13f
Caon aon 0 3f

.options method=trap
.tran 4p {t_stop}

.control
run
let half = v(vdd)[0] / 2
let t_enable = 4e-9

* PER-CYCLE DUTY OF OUT
let late = t_enable
let sum = 0
let cycles = 0
let k = 1
while k < 240
  let t_next = 0
  meas tran t_rise when v(out)=$&half rise=$&k
  meas tran t_fall when v(out)=$&half fall=$&k
  let next = k + 1
  meas tran t_next when v(out)=$&half rise=$&next
  if t_next = 0
    break
  end
  let duty = 100 * (t_fall - t_rise) / (t_next - t_rise)
  if abs(duty - 50) > 1
    let late = t_next
  end
  if t_next > 150e-9
    let sum = sum + duty
    let cycles = cycles + 1
  end
  let k = k + 1
end
let duty_pct = sum / cycles
let settle_ns = (late - t_enable) * 1e9
echo "tapbuf.duty_pct = $&duty_pct"
echo "tapbuf.settle_ns = $&settle_ns"
meas tran supply_avg avg i(Vdd) from=150n to=200n
let supply_ua = -supply_avg * 1e6
echo "tapbuf.supply_ua = $&supply_ua"
.endc
.end
