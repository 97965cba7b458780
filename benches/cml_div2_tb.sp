cml_div2 division ratio, supply current and tank loading

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vcell vdd_cell 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Iref vdd iref 20u

* TANK NODES, 0.5 V PEAK A SIDE
Vpdc tp0 0 {vdd}
Vndc tn0 0 {vdd}
Vp tp tp0 dc 0 ac 1 sin(0 0.5 4.97664e9 0 0 0)
Vn tn tn0 dc 0 sin(0 0.5 4.97664e9 0 0 180)
Rp tp clkp 150
Rn tn clkn 150

* DEVICE AND FIRST TWO CHAIN STAGES
Xdut vdd_cell vss en iref clkp clkn out cml_div2
Xfirst vdd vss out q1 tspc_div2
Xsecond vdd vss q1 q2 tspc_div2
XMtapn tap q1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMtapp tap q1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
Cout out 0 10f
Cq1 q1 0 10f
Cq2 q2 0 10f

* The symmetric DC point is metastable and only numerical noise would start the latches.
.ic v(xdut.mp)=1.1 v(xdut.mn)=0.8
.options method=trap

.control
let fosc = 4.97664e9
ac lin 1 $&fosc $&fosc
let cin = 1e15*imag(-i(vp)/v(clkp))/(2*pi*fosc)
echo "cin_ff = $&cin"

foreach fin 4.3e9 4.97664e9 5.8e9
  alter @vp[sin] = [ 0 0.5 $fin 0 0 0 ]
  alter @vn[sin] = [ 0 0.5 $fin 0 0 180 ]
  let step = 1/(50*$fin)
  let stop = 40/$fin
  tran $&step $&stop

  let period = 1/$fin
  let tstart = 20*period
  let half = 0.5*v(vdd)[0]

  meas tran first when v(out)=$&half rise=1 td=$&tstart
  meas tran last when v(out)=$&half rise=5 td=$&tstart
  meas tran icell avg i(vcell) from=$&first to=$&last
  let ratio = (last - first)/(4*period)
  let mhz = floor($fin/1e6)
  echo "div_ratio_$&mhz = $&ratio"
  if $fin = 4.97664e9
    let idd = -1e6*icell
    echo "idd_ua = $&idd"
  end
end
.endc
.end
