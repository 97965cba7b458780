* Development deck: Ambrate loop on behavioural blocks, averaged over a reference cycle
* Kept for reference. The transistor loop is in benches/loop.py.

.param vdd=1.2 icp=83.2u kvco=300e6 fref=155.52e6 n=32 r=13.9k c1=40p c2=1.7p
.param vlock=0.6 step=100

* DETECTOR AND PUMP
* err is the fb lag behind the reference in ps; the pump's mean current is Icp err / T
bpump 0 vctrl i = {icp} * v(err) * 1e-12 * {fref}

* FILTER
rzero vctrl zero {r}
cone zero 0 {c1}
ctwo vctrl 0 {c2}

* OSCILLATOR AND DIVIDER
* fb gains on the reference at (f - N fref) / (N fref) seconds per second
berr 0 err i = -{kvco} * (v(vctrl) - {vlock}) / ({n} * {fref}) * 1e12
cerr err 0 1
rerr err 0 1e15

.ic v(vctrl)={vlock} v(zero)={vlock} v(err)={step}
.tran 1n 2.5u uic
.control
run
meas tran err_end find v(err) at=2.5u
meas tran peak_v max v(vctrl)
meas tran settle_1pct when v(err)=1 cross=last
print err_end settle_1pct peak_v
.endc
.end
