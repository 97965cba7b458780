ratemux bench, six rate switches with the shortest high and low time of out

* TAP TIMING
* The taps line up as in the ripple chain. The /8 tap toggles one stage delay after a
* falling /4 edge, and the /32 tap two stage delays after a falling /8 edge.
.param t0=803.755p t1=1607.51p t2=6430.04p
.param stage=60p edge=30p
.param ckskew=20p
* A negative ckskew models a tap buffer output that lags its always-on inverter.
.param td0=200p
.param td1={td0+t0/2+stage}
.param td2={td1+t0+t1+2*stage}

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0
vload vdd_load 0 {vdd}

* TAPS AND ALWAYS-ON INVERTER OUTPUTS
vin0 in0_src 0 pulse(0 {vdd} {td0} {edge} {edge} {t0/2-edge} {t0})
vin1 in1_src 0 pulse(0 {vdd} {td1} {edge} {edge} {t1/2-edge} {t1})
vin2 in2_src 0 pulse(0 {vdd} {td2} {edge} {edge} {t2/2-edge} {t2})
vck0 ck0_src 0 pulse({vdd} 0 {td0+ckskew} {edge} {edge} {t0/2-edge} {t0})
vck1 ck1_src 0 pulse({vdd} 0 {td1+ckskew} {edge} {edge} {t1/2-edge} {t1})
vck2 ck2_src 0 pulse({vdd} 0 {td2+ckskew} {edge} {edge} {t2/2-edge} {t2})
rin0 in0_src in0 300
rin1 in1_src in1 300
rin2 in2_src in2 300
rck0 ck0_src ck0 300
rck1 ck1_src ck1 300
rck2 ck2_src ck2 300

* RESET AND SELECTS
* Switch order 0 1 2 0 2 1 0, at times that fall on unrelated tap phases.
.param s1=8.13n s2=16.47n s3=36.29n s4=56.71n s5=76.05n s6=96.38n
vrst rst_n 0 pwl(0 0 500p 0 530p {vdd})
vsel0 sel0 0 pwl(0 {vdd} {s1} {vdd} {s1+edge} 0 {s3} 0 {s3+edge} {vdd} {s4} {vdd} {s4+edge} 0 {s6} 0 {s6+edge} {vdd})
vsel1 sel1 0 pwl(0 0 {s1} 0 {s1+edge} {vdd} {s2} {vdd} {s2+edge} 0 {s5} 0 {s5+edge} {vdd} {s6} {vdd} {s6+edge} 0)
vsel2 sel2 0 pwl(0 0 {s2} 0 {s2+edge} {vdd} {s3} {vdd} {s3+edge} 0 {s4} 0 {s4+edge} {vdd} {s5} {vdd} {s5+edge} 0)

* DEVICE UNDER TEST
xdut vdd vss rst_n sel0 sel1 sel2 in0 in1 in2 ck0 ck1 ck2 out ratemux

* OUTPUT BUFFER INPUT
cwire out 0 10f
xloadp load out vdd_load vdd_load sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xloadn load out vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
cnext load 0 5f

.options method=trap
.save v(out) v(vdd) i(vvdd) v(xdut.q2_0) v(xdut.q2_1) v(xdut.q2_2)

.control
tran 2p 114n 0 4p

* EDGES OF OUT
let half = 0.5*v(vdd)[0]
let vo = v(out)
let tt = time
let n = length(tt)
let min_high = 1
let min_low = 1
let last_rise = -1
let last_fall = -1
let rises = 0
let first_rise = 0
let high_sum = 0
let high_last = 0
let i = 1
while i lt n
  let a = vo[i-1]
  let b = vo[i]
  if a lt half and b ge half
    let tc = tt[i-1] + (half-a)*(tt[i]-tt[i-1])/(b-a)
    if last_fall gt 0
      let low = tc - last_fall
      if low lt min_low
        let min_low = low
      end
    end
    if tc ge 104e-9
      if rises eq 0
        let first_rise = tc
      else
        let high_sum = high_sum + high_last
      end
      let rises = rises + 1
    end
    let last_rise = tc
  end
  if a ge half and b lt half
    let tc = tt[i-1] + (half-a)*(tt[i]-tt[i-1])/(b-a)
    if last_rise gt 0
      let high_last = tc - last_rise
      if high_last lt min_high
        let min_high = high_last
      end
    end
    let last_fall = tc
  end
  let i = i + 1
end

* FIGURES
let min_high_ps = min_high*1e12
let min_low_ps = min_low*1e12
echo "min_high_ps = $&min_high_ps"
echo "min_low_ps = $&min_low_ps"
echo "rise_count = $&rises"
if rises gt 1
  let duty_pct = 100*high_sum/(last_rise-first_rise)
  echo "duty_pct = $&duty_pct"
end
let supply = 1
meas tran supply avg i(vvdd) from=104n to=114n
if supply lt 0
  let power_uw = -supply*v(vdd)[0]*1e6
  echo "power_uw = $&power_uw"
end
.endc

.end
