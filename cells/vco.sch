v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1200 -800 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -1200 -780 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -1200 -760 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -1200 -750 0 0 {name=p13 lab=vco_fast}
C {devices/ipin.sym} -1200 -740 0 0 {name=p4 lab=vctrl}
C {devices/ipin.sym} -1200 -720 0 0 {name=p5 lab=vmid}
C {devices/ipin.sym} -1200 -700 0 0 {name=p6 lab=band0}
C {devices/ipin.sym} -1200 -680 0 0 {name=p7 lab=band1}
C {devices/ipin.sym} -1200 -660 0 0 {name=p8 lab=band2}
C {devices/ipin.sym} -1200 -640 0 0 {name=p9 lab=band3}
C {devices/ipin.sym} -1200 -620 0 0 {name=p10 lab=iref}
C {devices/iopin.sym} -1200 -600 0 0 {name=p11 lab=tankp}
C {devices/iopin.sym} -1200 -580 0 0 {name=p12 lab=tankn}
T {cross-coupled pair, 336u/0.13u each, 56 fingers of 6u} -200 -860 0 0 0.3 0.3 {}
T {wider adds more tank capacitance than gm; width sets the band centre} -200 -830 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -700 0 0 {name=M1 l=0.13u w=336u ng=56 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -220 -700 0 0 {name=l1 lab=tankn}
C {devices/lab_pin.sym} -180 -730 0 1 {name=l2 lab=tankp}
C {devices/lab_pin.sym} -180 -670 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} -180 -700 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -700 0 0 {name=M2 l=0.13u w=336u ng=56 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l5 lab=tankp}
C {devices/lab_pin.sym} 20 -730 0 1 {name=l6 lab=tankn}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l8 lab=vss}
T {tail 6 mA, 300:1 cascoded mirror} -1000 -500 0 0 0.3 0.3 {}
T {5.1 mA at slow on the bias cell's 17 uA, for a start-up gain above 3} -1000 -470 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -380 0 0 {name=M3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1020 -380 0 0 {name=l9 lab=vcasc}
C {devices/lab_pin.sym} -980 -410 0 1 {name=l10 lab=iref}
C {devices/lab_pin.sym} -980 -350 0 1 {name=l11 lab=xref}
C {devices/lab_pin.sym} -980 -380 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -260 0 0 {name=M4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1020 -260 0 0 {name=l13 lab=iref}
C {devices/lab_pin.sym} -980 -290 0 1 {name=l14 lab=xref}
C {devices/lab_pin.sym} -980 -230 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} -980 -260 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -380 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -820 -380 0 0 {name=l17 lab=vcasc}
C {devices/lab_pin.sym} -780 -410 0 1 {name=l18 lab=pbias}
C {devices/lab_pin.sym} -780 -350 0 1 {name=l19 lab=xcopy}
C {devices/lab_pin.sym} -780 -380 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -260 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -820 -260 0 0 {name=l21 lab=iref}
C {devices/lab_pin.sym} -780 -290 0 1 {name=l22 lab=xcopy}
C {devices/lab_pin.sym} -780 -230 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} -780 -260 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -380 0 0 {name=M7 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -620 -380 0 0 {name=l25 lab=pbias}
C {devices/lab_pin.sym} -580 -410 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} -580 -350 0 1 {name=l27 lab=pbias}
C {devices/lab_pin.sym} -580 -380 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -380 0 0 {name=M8 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -420 -380 0 0 {name=l29 lab=pbias}
C {devices/lab_pin.sym} -380 -410 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} -380 -350 0 1 {name=l31 lab=vcasc}
C {devices/lab_pin.sym} -380 -380 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -260 0 0 {name=M9 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -420 -260 0 0 {name=l33 lab=vcasc}
C {devices/lab_pin.sym} -380 -290 0 1 {name=l34 lab=vcasc}
C {devices/lab_pin.sym} -380 -230 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} -380 -260 0 1 {name=l36 lab=vss}
T {cascode bias, weak diode} -400 -200 0 0 0.3 0.3 {}
T {enable} -200 -540 0 0 0.3 0.3 {}
T {M17 supplies the tail current from vdd while en is low, so the mirror and its cascode stay} -200 -600 0 0 0.3 0.3 {}
T {at their working point and the pair starts on the full current. 96u holds tail at 0.97 V at slow} -200 -570 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -460 0 0 {name=M17 l=0.13u w=96u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -220 -460 0 0 {name=l41 lab=en}
C {devices/lab_pin.sym} -180 -490 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} -180 -430 0 1 {name=l43 lab=tail}
C {devices/lab_pin.sym} -180 -460 0 1 {name=l44 lab=vdd}
T {start-up, bypasses of M3 and M5 on vmid} -1000 -170 0 0 0.3 0.3 {}
T {they conduct only while vcasc is low, so the bias cannot rest at zero current} -1000 -140 0 0 0.3 0.3 {}
T {CV holds XM13's gate (vcascq) against the tail's step at the enable and its ripple in the running state} -400 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -400 -60 0 0 {name=CV model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 -90 0 1 {name=l57 lab=vcascq}
C {devices/lab_pin.sym} -400 -30 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -60 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1020 -60 0 0 {name=l37 lab=vmid}
C {devices/lab_pin.sym} -980 -90 0 1 {name=l38 lab=iref}
C {devices/lab_pin.sym} -980 -30 0 1 {name=l39 lab=xref}
C {devices/lab_pin.sym} -980 -60 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -60 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -820 -60 0 0 {name=l45 lab=vmid}
C {devices/lab_pin.sym} -780 -90 0 1 {name=l46 lab=pbias}
C {devices/lab_pin.sym} -780 -30 0 1 {name=l47 lab=xcopy}
C {devices/lab_pin.sym} -780 -60 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -380 0 0 {name=M13 l=0.5u w=600u ng=300 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -380 0 0 {name=l49 lab=vcascq}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l50 lab=tail}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l51 lab=ytail}
C {devices/lab_pin.sym} 20 -380 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -260 0 0 {name=M14 l=0.5u w=600u ng=300 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l53 lab=irefq}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l54 lab=ytail}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l56 lab=vss}
T {varactors, AC-coupled, 27 x 10u/0.14u a side} 300 -920 0 0 0.3 0.3 {}
T {0.14u adds about 15 % to Kvco at every lock point, since the overlap capacitance stays fixed} 300 -890 0 0 0.3 0.3 {}
T {m=27 is drawn as 27 instances, each with its own substrate ties} 300 -830 0 0 0.3 0.3 {}
T {3.5 pF coupling keeps 86 to 92 % of the varactor swing; 50 k bias resistors} 300 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 250 -760 0 0 {name=CC1 model=cap_cmim w=48e-6 l=48e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 250 -790 0 1 {name=l301 lab=tankp}
C {devices/lab_pin.sym} 250 -730 0 1 {name=l302 lab=vgp}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -700 0 0 {name=MV1 l=0.14u w=10u ng=2 m=27 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {devices/lab_pin.sym} 380 -700 0 0 {name=l303 lab=vgp}
C {devices/lab_pin.sym} 420 -730 0 1 {name=l304 lab=vctrl}
C {devices/lab_pin.sym} 420 -670 0 1 {name=l305 lab=vctrl}
C {devices/lab_pin.sym} 420 -700 0 1 {name=l306 lab=vss}
C {sg13g2_pr/rppd.sym} 550 -760 0 0 {name=RB1 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 550 -790 0 1 {name=l307 lab=vbq}
C {devices/lab_pin.sym} 550 -730 0 1 {name=l308 lab=vgp}
C {sg13g2_pr/cap_cmim.sym} 250 -460 0 0 {name=CC2 model=cap_cmim w=48e-6 l=48e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 250 -490 0 1 {name=l309 lab=tankn}
C {devices/lab_pin.sym} 250 -430 0 1 {name=l310 lab=vgn}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -400 0 0 {name=MV2 l=0.14u w=10u ng=2 m=27 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l311 lab=vgn}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l312 lab=vctrl}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l313 lab=vctrl}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l314 lab=vss}
C {sg13g2_pr/rppd.sym} 550 -460 0 0 {name=RB2 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 550 -490 0 1 {name=l315 lab=vbq}
C {devices/lab_pin.sym} 550 -430 0 1 {name=l316 lab=vgn}
T {varactor gate bias, vmid plus one PMOS gate-source drop} 700 -1030 0 0 0.3 0.3 {}
T {MP1 at 2.2u/0.5u holds vb about 0.44 V above vmid, so the varactors' step lies inside the lock range} 700 -970 0 0 0.3 0.3 {}
T {and the drawn Kvco stays above 215 MHz/V from vmid - 0.22 V to vmid + 0.22 V at every corner} 700 -940 0 0 0.3 0.3 {}
T {tracks the varactor threshold over process and temperature} 700 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -900 0 0 {name=MP2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -900 0 0 {name=l317 lab=pbias}
C {devices/lab_pin.sym} 820 -930 0 1 {name=l318 lab=vdd}
C {devices/lab_pin.sym} 820 -870 0 1 {name=l319 lab=vb}
C {devices/lab_pin.sym} 820 -900 0 1 {name=l320 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -700 0 0 {name=MP1 l=0.5u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l321 lab=vmid}
C {devices/lab_pin.sym} 820 -730 0 1 {name=l322 lab=vb}
C {devices/lab_pin.sym} 820 -670 0 1 {name=l323 lab=vss}
C {devices/lab_pin.sym} 820 -700 0 1 {name=l324 lab=vb}
C {sg13g2_pr/cap_cmim.sym} 950 -600 0 0 {name=CB model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 950 -630 0 1 {name=l325 lab=vb}
C {devices/lab_pin.sym} 950 -570 0 1 {name=l326 lab=vss}
T {binary bank, LSB cap 4.11u square, switch 12u} -1000 0 0 0 0.3 0.3 {}
T {LSB keeps the step under 33 MHz at slow, the largest} -1000 60 0 0 0.3 0.3 {}
T {switch terminals at vdd when off} -1000 30 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 150 0 0 {name=MB0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1020 150 0 0 {name=l201 lab=band0}
C {devices/lab_pin.sym} -980 120 0 1 {name=l202 lab=vdd}
C {devices/lab_pin.sym} -980 180 0 1 {name=l203 lab=band0_n}
C {devices/lab_pin.sym} -980 150 0 1 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 270 0 0 {name=MB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1020 270 0 0 {name=l205 lab=band0}
C {devices/lab_pin.sym} -980 240 0 1 {name=l206 lab=band0_n}
C {devices/lab_pin.sym} -980 300 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} -980 270 0 1 {name=l208 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -850 150 0 0 {name=C0 model=cap_cmim w=4.11e-6 l=4.11e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -850 120 0 1 {name=l209 lab=tankp}
C {devices/lab_pin.sym} -850 180 0 1 {name=l210 lab=bank0p}
C {sg13g2_pr/cap_cmim.sym} -700 150 0 0 {name=C1 model=cap_cmim w=4.11e-6 l=4.11e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -700 120 0 1 {name=l211 lab=tankn}
C {devices/lab_pin.sym} -700 180 0 1 {name=l212 lab=bank0n}
C {sg13g2_pr/sg13_lv_nmos.sym} -850 300 0 0 {name=MB2 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -870 300 0 0 {name=l213 lab=band0}
C {devices/lab_pin.sym} -830 270 0 1 {name=l214 lab=bank0p}
C {devices/lab_pin.sym} -830 330 0 1 {name=l215 lab=bank0n}
C {devices/lab_pin.sym} -830 300 0 1 {name=l216 lab=vss}
C {sg13g2_pr/rppd.sym} -850 450 0 0 {name=R0 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -850 420 0 1 {name=l217 lab=bank0p}
C {devices/lab_pin.sym} -850 480 0 1 {name=l218 lab=band0_n}
C {sg13g2_pr/rppd.sym} -700 450 0 0 {name=R1 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -700 420 0 1 {name=l219 lab=bank0n}
C {devices/lab_pin.sym} -700 480 0 1 {name=l220 lab=band0_n}
C {sg13g2_pr/sg13_lv_pmos.sym} -550 150 0 0 {name=MB4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -570 150 0 0 {name=l221 lab=band1}
C {devices/lab_pin.sym} -530 120 0 1 {name=l222 lab=vdd}
C {devices/lab_pin.sym} -530 180 0 1 {name=l223 lab=band1_n}
C {devices/lab_pin.sym} -530 150 0 1 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -550 270 0 0 {name=MB5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -570 270 0 0 {name=l225 lab=band1}
C {devices/lab_pin.sym} -530 240 0 1 {name=l226 lab=band1_n}
C {devices/lab_pin.sym} -530 300 0 1 {name=l227 lab=vss}
C {devices/lab_pin.sym} -530 270 0 1 {name=l228 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -400 150 0 0 {name=C2 model=cap_cmim w=4.11e-6 l=4.11e-6 m=2 spiceprefix=X}
C {devices/lab_pin.sym} -400 120 0 1 {name=l229 lab=tankp}
C {devices/lab_pin.sym} -400 180 0 1 {name=l230 lab=bank1p}
C {sg13g2_pr/cap_cmim.sym} -250 150 0 0 {name=C3 model=cap_cmim w=4.11e-6 l=4.11e-6 m=2 spiceprefix=X}
C {devices/lab_pin.sym} -250 120 0 1 {name=l231 lab=tankn}
C {devices/lab_pin.sym} -250 180 0 1 {name=l232 lab=bank1n}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 300 0 0 {name=MB6 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -420 300 0 0 {name=l233 lab=band1}
C {devices/lab_pin.sym} -380 270 0 1 {name=l234 lab=bank1p}
C {devices/lab_pin.sym} -380 330 0 1 {name=l235 lab=bank1n}
C {devices/lab_pin.sym} -380 300 0 1 {name=l236 lab=vss}
C {sg13g2_pr/rppd.sym} -400 450 0 0 {name=R2 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 420 0 1 {name=l237 lab=bank1p}
C {devices/lab_pin.sym} -400 480 0 1 {name=l238 lab=band1_n}
C {sg13g2_pr/rppd.sym} -250 450 0 0 {name=R3 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -250 420 0 1 {name=l239 lab=bank1n}
C {devices/lab_pin.sym} -250 480 0 1 {name=l240 lab=band1_n}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 150 0 0 {name=MB8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -120 150 0 0 {name=l241 lab=band2}
C {devices/lab_pin.sym} -80 120 0 1 {name=l242 lab=vdd}
C {devices/lab_pin.sym} -80 180 0 1 {name=l243 lab=band2_n}
C {devices/lab_pin.sym} -80 150 0 1 {name=l244 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 270 0 0 {name=MB9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -120 270 0 0 {name=l245 lab=band2}
C {devices/lab_pin.sym} -80 240 0 1 {name=l246 lab=band2_n}
C {devices/lab_pin.sym} -80 300 0 1 {name=l247 lab=vss}
C {devices/lab_pin.sym} -80 270 0 1 {name=l248 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 50 150 0 0 {name=C4 model=cap_cmim w=4.11e-6 l=4.11e-6 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 50 120 0 1 {name=l249 lab=tankp}
C {devices/lab_pin.sym} 50 180 0 1 {name=l250 lab=bank2p}
C {sg13g2_pr/cap_cmim.sym} 200 150 0 0 {name=C5 model=cap_cmim w=4.11e-6 l=4.11e-6 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 200 120 0 1 {name=l251 lab=tankn}
C {devices/lab_pin.sym} 200 180 0 1 {name=l252 lab=bank2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 50 300 0 0 {name=MB10 l=0.13u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 30 300 0 0 {name=l253 lab=band2}
C {devices/lab_pin.sym} 70 270 0 1 {name=l254 lab=bank2p}
C {devices/lab_pin.sym} 70 330 0 1 {name=l255 lab=bank2n}
C {devices/lab_pin.sym} 70 300 0 1 {name=l256 lab=vss}
C {sg13g2_pr/rppd.sym} 50 450 0 0 {name=R4 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 50 420 0 1 {name=l257 lab=bank2p}
C {devices/lab_pin.sym} 50 480 0 1 {name=l258 lab=band2_n}
C {sg13g2_pr/rppd.sym} 200 450 0 0 {name=R5 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 420 0 1 {name=l259 lab=bank2n}
C {devices/lab_pin.sym} 200 480 0 1 {name=l260 lab=band2_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 150 0 0 {name=MB12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 330 150 0 0 {name=l261 lab=band3}
C {devices/lab_pin.sym} 370 120 0 1 {name=l262 lab=vdd}
C {devices/lab_pin.sym} 370 180 0 1 {name=l263 lab=band3_n}
C {devices/lab_pin.sym} 370 150 0 1 {name=l264 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 270 0 0 {name=MB13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 330 270 0 0 {name=l265 lab=band3}
C {devices/lab_pin.sym} 370 240 0 1 {name=l266 lab=band3_n}
C {devices/lab_pin.sym} 370 300 0 1 {name=l267 lab=vss}
C {devices/lab_pin.sym} 370 270 0 1 {name=l268 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 150 0 0 {name=C6 model=cap_cmim w=4.11e-6 l=4.11e-6 m=8 spiceprefix=X}
C {devices/lab_pin.sym} 500 120 0 1 {name=l269 lab=tankp}
C {devices/lab_pin.sym} 500 180 0 1 {name=l270 lab=bank3p}
C {sg13g2_pr/cap_cmim.sym} 650 150 0 0 {name=C7 model=cap_cmim w=4.11e-6 l=4.11e-6 m=8 spiceprefix=X}
C {devices/lab_pin.sym} 650 120 0 1 {name=l271 lab=tankn}
C {devices/lab_pin.sym} 650 180 0 1 {name=l272 lab=bank3n}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MB14 l=0.13u w=96u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 300 0 0 {name=l273 lab=band3}
C {devices/lab_pin.sym} 520 270 0 1 {name=l274 lab=bank3p}
C {devices/lab_pin.sym} 520 330 0 1 {name=l275 lab=bank3n}
C {devices/lab_pin.sym} 520 300 0 1 {name=l276 lab=vss}
C {sg13g2_pr/rppd.sym} 500 450 0 0 {name=R6 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 420 0 1 {name=l277 lab=bank3p}
C {devices/lab_pin.sym} 500 480 0 1 {name=l278 lab=band3_n}
C {sg13g2_pr/rppd.sym} 650 450 0 0 {name=R7 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 650 420 0 1 {name=l279 lab=bank3n}
C {devices/lab_pin.sym} 650 480 0 1 {name=l280 lab=band3_n}
T {tail mirror gate filter, 4 x 49 k rppd and 4 x 2.5 pF, 80 kHz before XM14's gate adds to the cap} 1200 -1000 0 0 0.3 0.3 {}
T {it keeps the flicker of XM4, most of the tail's noise, off XM14 above the corner} 1200 -970 0 0 0.3 0.3 {}
T {200 k of the RB1 unit holds the cap to four 41u squares, and its own noise stays small} 1200 -940 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1200 -860 0 0 {name=RT1 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -890 0 1 {name=l401 lab=iref}
C {devices/lab_pin.sym} 1200 -830 0 1 {name=l402 lab=irefq1}
C {sg13g2_pr/rppd.sym} 1350 -860 0 0 {name=RT2 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1350 -890 0 1 {name=l403 lab=irefq1}
C {devices/lab_pin.sym} 1350 -830 0 1 {name=l404 lab=irefq2}
C {sg13g2_pr/rppd.sym} 1500 -860 0 0 {name=RT3 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 -890 0 1 {name=l405 lab=irefq2}
C {devices/lab_pin.sym} 1500 -830 0 1 {name=l406 lab=irefq3}
C {sg13g2_pr/rppd.sym} 1650 -860 0 0 {name=RT4 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1650 -890 0 1 {name=l407 lab=irefq3}
C {devices/lab_pin.sym} 1650 -830 0 1 {name=l408 lab=irefq}
C {sg13g2_pr/cap_cmim.sym} 1800 -860 0 0 {name=CT model=cap_cmim w=41e-6 l=41e-6 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -890 0 1 {name=l409 lab=irefq}
C {devices/lab_pin.sym} 1800 -830 0 1 {name=l410 lab=vss}
T {MT shorts them while vco_fast is high, so irefq settles with the bias. iref sits near 0.47 V, so an NMOS passes it} 1200 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -680 0 0 {name=MT l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -680 0 0 {name=l411 lab=vco_fast}
C {devices/lab_pin.sym} 1220 -710 0 1 {name=l412 lab=iref}
C {devices/lab_pin.sym} 1220 -650 0 1 {name=l413 lab=irefq}
C {devices/lab_pin.sym} 1220 -680 0 1 {name=l414 lab=vss}
T {varactor bias filter, the same 200 k and 10 pF between vb and RB1, RB2} 1200 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1200 -460 0 0 {name=RV1 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -490 0 1 {name=l415 lab=vb}
C {devices/lab_pin.sym} 1200 -430 0 1 {name=l416 lab=vbq1}
C {sg13g2_pr/rppd.sym} 1350 -460 0 0 {name=RV2 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1350 -490 0 1 {name=l417 lab=vbq1}
C {devices/lab_pin.sym} 1350 -430 0 1 {name=l418 lab=vbq2}
C {sg13g2_pr/rppd.sym} 1500 -460 0 0 {name=RV3 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 -490 0 1 {name=l419 lab=vbq2}
C {devices/lab_pin.sym} 1500 -430 0 1 {name=l420 lab=vbq3}
C {sg13g2_pr/rppd.sym} 1650 -460 0 0 {name=RV4 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1650 -490 0 1 {name=l421 lab=vbq3}
C {devices/lab_pin.sym} 1650 -430 0 1 {name=l422 lab=vbq}
C {sg13g2_pr/cap_cmim.sym} 1800 -460 0 0 {name=CVB model=cap_cmim w=41e-6 l=41e-6 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -490 0 1 {name=l423 lab=vbq}
C {devices/lab_pin.sym} 1800 -430 0 1 {name=l424 lab=vss}
T {vb sits near 1.05 V, which an NMOS alone would not pass, so the switch is a transmission gate} 1200 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -280 0 0 {name=MVN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -280 0 0 {name=l425 lab=vco_fast}
C {devices/lab_pin.sym} 1220 -310 0 1 {name=l426 lab=vb}
C {devices/lab_pin.sym} 1220 -250 0 1 {name=l427 lab=vbq}
C {devices/lab_pin.sym} 1220 -280 0 1 {name=l428 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -280 0 0 {name=MVP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 -280 0 0 {name=l429 lab=vco_fast_n}
C {devices/lab_pin.sym} 1420 -310 0 1 {name=l430 lab=vb}
C {devices/lab_pin.sym} 1420 -250 0 1 {name=l431 lab=vbq}
C {devices/lab_pin.sym} 1420 -280 0 1 {name=l432 lab=vdd}
T {vco_fast inverter} 1600 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -280 0 0 {name=MFP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 -280 0 0 {name=l433 lab=vco_fast}
C {devices/lab_pin.sym} 1620 -310 0 1 {name=l434 lab=vdd}
C {devices/lab_pin.sym} 1620 -250 0 1 {name=l435 lab=vco_fast_n}
C {devices/lab_pin.sym} 1620 -280 0 1 {name=l436 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -160 0 0 {name=MFN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 -160 0 0 {name=l437 lab=vco_fast}
C {devices/lab_pin.sym} 1620 -190 0 1 {name=l438 lab=vco_fast_n}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l439 lab=vss}
C {devices/lab_pin.sym} 1620 -160 0 1 {name=l440 lab=vss}
T {vb boost, while vco_fast is high MP3 and MP5, eight units of MP2 and MP1, drive vb as well} 1200 -80 0 0 0.3 0.3 {}
T {MP2 alone took 5 us to bring vb and CVB within 5 mV at typical. The same current density keeps vb within 6 mV} 1200 -50 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 40 0 0 {name=MP3 l=0.5u w=0.5u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 40 0 0 {name=l501 lab=pbias}
C {devices/lab_pin.sym} 1220 10 0 1 {name=l502 lab=vdd}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l503 lab=vbup}
C {devices/lab_pin.sym} 1220 40 0 1 {name=l504 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 40 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 40 0 0 {name=l505 lab=vco_fast_n}
C {devices/lab_pin.sym} 1420 10 0 1 {name=l506 lab=vbup}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l507 lab=vb}
C {devices/lab_pin.sym} 1420 40 0 1 {name=l508 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 180 0 0 {name=MP5 l=0.5u w=2.2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 180 0 0 {name=l509 lab=vmid}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l510 lab=vb}
C {devices/lab_pin.sym} 1220 210 0 1 {name=l511 lab=vbdn}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l512 lab=vb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 180 0 0 {name=MN5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 180 0 0 {name=l513 lab=vco_fast}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l514 lab=vbdn}
C {devices/lab_pin.sym} 1420 210 0 1 {name=l515 lab=vss}
C {devices/lab_pin.sym} 1420 180 0 1 {name=l516 lab=vss}
T {cascode gate filter, 4 x 49 k rppd into CV, 230 kHz; XM13's gate only, so the reference cascodes keep vcasc} 1200 300 0 0 0.3 0.3 {}
T {it keeps the noise of XM6 to XM9 and of iref, which reach vcasc, off the tail cascode between 1 and 10 MHz} 1200 330 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1200 420 0 0 {name=RC1 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 390 0 1 {name=l601 lab=vcasc}
C {devices/lab_pin.sym} 1200 450 0 1 {name=l602 lab=vcascq1}
C {sg13g2_pr/rppd.sym} 1350 420 0 0 {name=RC2 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1350 390 0 1 {name=l603 lab=vcascq1}
C {devices/lab_pin.sym} 1350 450 0 1 {name=l604 lab=vcascq2}
C {sg13g2_pr/rppd.sym} 1500 420 0 0 {name=RC3 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 390 0 1 {name=l605 lab=vcascq2}
C {devices/lab_pin.sym} 1500 450 0 1 {name=l606 lab=vcascq3}
C {sg13g2_pr/rppd.sym} 1650 420 0 0 {name=RC4 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1650 390 0 1 {name=l607 lab=vcascq3}
C {devices/lab_pin.sym} 1650 450 0 1 {name=l608 lab=vcascq}
T {vcasc sits near 0.72 V, so its bypass on vco_fast is a transmission gate as well} 1200 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MCN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l609 lab=vco_fast}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l610 lab=vcasc}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l611 lab=vcascq}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l612 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=MCP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l613 lab=vco_fast_n}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l614 lab=vcasc}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l615 lab=vcascq}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l616 lab=vdd}
