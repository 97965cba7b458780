pump_hold: vctrl held at vmid with the pump disabled while the detector runs on unequal clocks
.include "spice/wires/bias.spice"
.include "spice/wires/pfd.spice"
.include "spice/wires/cp.spice"
.include "spice/wires/lpf.spice"
.include "spice/wires/tspc_div2.spice"

* The band search's state: hold high and cp_en low, with ref at 155.52 MHz and fb at the
* 150 MHz that a band below the target gives.
.param ref_period=6.430041n
.param fb_period=6.666667n
.param stop=2u
.param tanh_edge={50p/1.3863}

Vdd vdd 0 {vdd}
Vss vss 0 0

* CONTROLS, FROM THE LOGIC'S OUTPUTS
Von on_src 0 {vdd}
Ron on_src on 1k
Voff off_src 0 0
Roff off_src off 1k

* CLOCKS
Vref ref_src 0 pulse(0 {vdd} 1n 40p 40p {ref_period/2-40p} {ref_period})
Rref ref_src ref_clk 200
Bfb fb_src 0 V = {vdd}/2*(tanh((time - {fb_period}*floor(time/{fb_period}) - 1.5n)/{tanh_edge})
+ - tanh((time - {fb_period}*floor(time/{fb_period}) - 1.5n - {fb_period/2})/{tanh_edge}))
Rfb fb_src fb 600

* COUNTING STAGES
Xref2 vdd vss ref_clk ref2 tspc_div2
Xwref2 vss ref2 wires_tspc_div2
Xfb2 vdd vss fb fb2 tspc_div2
Xwfb2 vss fb2 wires_tspc_div2

* BIAS, DETECTOR, PUMP, FILTER
Xbias vdd vss on vmid iref_cp iref_vco iref_div iref_out bias
Xwbias vss vmid iref_cp iref_vco iref_div iref_out wires_bias
* The other reference outputs end in diode loads near their real drain voltage.
XMl1 iref_vco iref_vco vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1
XMl2 iref_div iref_div vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1
XMl3 iref_out iref_out vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1
Xpfd vdd vss ref_clk fb off off up upb dn dnb pfd
Xwpfd vss up upb dn dnb wires_pfd
* trim 3
Xcp vdd vss iref_cp vmid_hold up upb dn dnb on on off off on vctrl vwin cp
Xwcp vss vctrl wires_cp
Vhold vmid vmid_hold 0
Xlpf vctrl vss lpf
Xwlpf vss vctrl wires_lpf

.ic v(xref2.qb)={vdd} v(xref2.x)=0 v(xref2.y)=0 v(xref2.n1)={vdd} v(xref2.qi)=0 v(ref2)={vdd}
.ic v(xfb2.qb)={vdd} v(xfb2.x)=0 v(xfb2.y)=0 v(xfb2.n1)={vdd} v(xfb2.qi)=0 v(fb2)={vdd}
.ic v(xpfd.q_up)=0 v(xpfd.q_dn)=0

.options method=trap
.tran 10p {stop} 0 50p
.control
run

* The detector must have sent its pulses, or the figures are left out.
meas tran up_pulse_100 when v(up)={vdd/2} rise=100
if up_pulse_100 > 0
  let start = v(vmid)[0]
  let excursion = abs(v(vctrl) - start)
  meas tran excursion_max max excursion from=10n
  let excursion_mv = 1e3*excursion_max
  echo "excursion_mv = $&excursion_mv"

  * current from vctrl into vmid through the hold switch
  meas tran hold_current avg i(vhold) from=100n
  let hold_current_na = 1e9*hold_current
  echo "hold_current_na = $&hold_current_na"
end
.endc
.end
