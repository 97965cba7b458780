* Oscillator's varactor branch on vctrl, for the loop fit and the settling run
* Devices, sizes and junction areas are those of the drawn oscillator's merged extraction
* (vco: X7 and X9 on vctrl, X73 and X87 coupling, X53 and X69 bias). The loop bench checks
* them against the netlist under test before its fit, so keep the two in step.
*
* The tank's swing on the gates is carried by splitting each varactor (m=54) into three
* devices of m=18, whose gates sit offset from vgp or vgn by swing times the cosine of
* pi/12, 3pi/12 and 5pi/12, positive on the tankp side and negative on the tankn side.
* Those are the six Gauss-Chebyshev nodes of a sine, so vctrl sees the capacitance
* averaged over a cycle.
*
* Left out: the tank's ripple on vctrl, the change of the swing with vctrl, and the cell's
* own wiring on the gates to ground (119 fF in the extraction).
.subckt varactors vctrl vbq tankp tankn vss swing=0

* GATE BIAS
xbiasp vgp vbq vss rppd l=95.99999u w=0.5u
xbiasn vgn vbq vss rppd l=95.99999u w=0.5u

* COUPLING
xcouplep tankp vgp cap_cmim l=48u w=48u
xcouplen tankn vgn cap_cmim l=48u w=48u

* WIRING ON VCTRL
* The extraction's 207 fF from vctrl to ground and 43 fF from the two gates to vctrl, which
* the coupling capacitors tie to the tank, lumped as one load.
cwire vctrl vss 250f

* TANKP SIDE
vswingp1 vgp1 vgp {0.965925826*swing}
xvaractorp1 vctrl vgp1 vctrl vss sg13_lv_nmos ad=2.55787p pd=19.375u as=2.55787p ps=19.375u w=5u l=0.14u m=18 pre_layout=0 rfmode=1
vswingp2 vgp2 vgp {0.707106781*swing}
xvaractorp2 vctrl vgp2 vctrl vss sg13_lv_nmos ad=2.55787p pd=19.375u as=2.55787p ps=19.375u w=5u l=0.14u m=18 pre_layout=0 rfmode=1
vswingp3 vgp3 vgp {0.258819045*swing}
xvaractorp3 vctrl vgp3 vctrl vss sg13_lv_nmos ad=2.55787p pd=19.375u as=2.55787p ps=19.375u w=5u l=0.14u m=18 pre_layout=0 rfmode=1

* TANKN SIDE
* The extraction gives this varactor smaller junctions than its partner.
vswingn1 vgn1 vgn {-0.965925826*swing}
xvaractorn1 vctrl vgn1 vctrl vss sg13_lv_nmos ad=0.6625p pd=4.015u as=0.6625p ps=4.015u w=5u l=0.14u m=18 pre_layout=0 rfmode=1
vswingn2 vgn2 vgn {-0.707106781*swing}
xvaractorn2 vctrl vgn2 vctrl vss sg13_lv_nmos ad=0.6625p pd=4.015u as=0.6625p ps=4.015u w=5u l=0.14u m=18 pre_layout=0 rfmode=1
vswingn3 vgn3 vgn {-0.258819045*swing}
xvaractorn3 vctrl vgn3 vctrl vss sg13_lv_nmos ad=0.6625p pd=4.015u as=0.6625p ps=4.015u w=5u l=0.14u m=18 pre_layout=0 rfmode=1

.ends varactors
