v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -800 -1000 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -800 -960 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -800 -920 0 0 {name=p3 lab=iref}
C {devices/ipin.sym} -800 -880 0 0 {name=p4 lab=vmid}
C {devices/ipin.sym} -800 -840 0 0 {name=p5 lab=up}
C {devices/ipin.sym} -800 -800 0 0 {name=p6 lab=upb}
C {devices/ipin.sym} -800 -760 0 0 {name=p7 lab=dn}
C {devices/ipin.sym} -800 -720 0 0 {name=p8 lab=dnb}
C {devices/ipin.sym} -800 -680 0 0 {name=p9 lab=trim0}
C {devices/ipin.sym} -800 -640 0 0 {name=p10 lab=trim1}
C {devices/ipin.sym} -800 -600 0 0 {name=p11 lab=trim2}
C {devices/ipin.sym} -800 -560 0 0 {name=p12 lab=en}
C {devices/ipin.sym} -800 -520 0 0 {name=p13 lab=hold}
C {devices/iopin.sym} -800 -480 0 0 {name=p14 lab=vctrl}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -860 0 0 {name=Menbp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 -890 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -620 -860 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} -580 -830 0 1 {name=l3 lab=enb}
C {devices/lab_pin.sym} -580 -860 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -740 0 0 {name=Menbn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -580 -770 0 1 {name=l5 lab=enb}
C {devices/lab_pin.sym} -620 -740 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} -580 -710 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -580 -740 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -450 -860 0 0 {name=Mholdbp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -430 -890 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -470 -860 0 0 {name=l10 lab=hold}
C {devices/lab_pin.sym} -430 -830 0 1 {name=l11 lab=holdb}
C {devices/lab_pin.sym} -430 -860 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 -740 0 0 {name=Mholdbn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -430 -770 0 1 {name=l13 lab=holdb}
C {devices/lab_pin.sym} -470 -740 0 0 {name=l14 lab=hold}
C {devices/lab_pin.sym} -430 -710 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} -430 -740 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -860 0 0 {name=Mtrimb0p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -890 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -320 -860 0 0 {name=l18 lab=trim0}
C {devices/lab_pin.sym} -280 -830 0 1 {name=l19 lab=trimb0}
C {devices/lab_pin.sym} -280 -860 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -740 0 0 {name=Mtrimb0n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -770 0 1 {name=l21 lab=trimb0}
C {devices/lab_pin.sym} -320 -740 0 0 {name=l22 lab=trim0}
C {devices/lab_pin.sym} -280 -710 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} -280 -740 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -860 0 0 {name=Mtrimb1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -130 -890 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -170 -860 0 0 {name=l26 lab=trim1}
C {devices/lab_pin.sym} -130 -830 0 1 {name=l27 lab=trimb1}
C {devices/lab_pin.sym} -130 -860 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 -740 0 0 {name=Mtrimb1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -130 -770 0 1 {name=l29 lab=trimb1}
C {devices/lab_pin.sym} -170 -740 0 0 {name=l30 lab=trim1}
C {devices/lab_pin.sym} -130 -710 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} -130 -740 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -860 0 0 {name=Mtrimb2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -890 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -20 -860 0 0 {name=l34 lab=trim2}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l35 lab=trimb2}
C {devices/lab_pin.sym} 20 -860 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -740 0 0 {name=Mtrimb2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l37 lab=trimb2}
C {devices/lab_pin.sym} -20 -740 0 0 {name=l38 lab=trim2}
C {devices/lab_pin.sym} 20 -710 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 20 -740 0 1 {name=l40 lab=vss}
C {sg13g2_pr/rppd.sym} -600 -400 0 0 {name=Rn w=1e-6 l=50e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -600 -430 0 0 {name=l41 lab=iref}
C {devices/lab_pin.sym} -600 -370 0 0 {name=l42 lab=nbias}
T {cascode gate 0.26 V above nbias, so the mirrors clear their switch drop} -580 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 -400 0 0 {name=Mcr l=0.5u w=7.50u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -430 -430 0 1 {name=l43 lab=nbias}
C {devices/lab_pin.sym} -470 -400 0 0 {name=l44 lab=iref}
C {devices/lab_pin.sym} -430 -370 0 1 {name=l45 lab=nref}
C {devices/lab_pin.sym} -430 -400 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 -280 0 0 {name=Mr l=1u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -430 -310 0 1 {name=l47 lab=nrefm}
C {devices/lab_pin.sym} -470 -280 0 0 {name=l48 lab=nbias}
C {devices/lab_pin.sym} -430 -250 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} -430 -280 0 1 {name=l50 lab=vss}
T {20 uA, 0.8 uA a finger} -420 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -250 0 0 {name=Moff l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -580 -280 0 1 {name=l51 lab=nbias}
C {devices/lab_pin.sym} -620 -250 0 0 {name=l52 lab=enb}
C {devices/lab_pin.sym} -580 -220 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} -580 -250 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -560 0 0 {name=Mp l=1u w=50u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -590 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} -320 -560 0 0 {name=l56 lab=pbias}
C {devices/lab_pin.sym} -280 -530 0 1 {name=l57 lab=prefm}
C {devices/lab_pin.sym} -280 -560 0 1 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -440 0 0 {name=Mpc l=0.5u w=15.00u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -470 0 1 {name=l59 lab=pref}
C {devices/lab_pin.sym} -320 -440 0 0 {name=l60 lab=pcas}
C {devices/lab_pin.sym} -280 -410 0 1 {name=l61 lab=pbias}
C {devices/lab_pin.sym} -280 -440 0 1 {name=l62 lab=vdd}
C {sg13g2_pr/rppd.sym} -180 -340 0 0 {name=Rp w=1e-6 l=50e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -180 -370 0 0 {name=l63 lab=pbias}
C {devices/lab_pin.sym} -180 -310 0 0 {name=l64 lab=pcas}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -280 0 0 {name=Mnpc l=0.5u w=7.50u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -310 0 1 {name=l65 lab=pcas}
C {devices/lab_pin.sym} -320 -280 0 0 {name=l66 lab=iref}
C {devices/lab_pin.sym} -280 -250 0 1 {name=l67 lab=npx}
C {devices/lab_pin.sym} -280 -280 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -160 0 0 {name=Mnp l=1u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -190 0 1 {name=l69 lab=npx}
C {devices/lab_pin.sym} -320 -160 0 0 {name=l70 lab=nbias}
C {devices/lab_pin.sym} -280 -130 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} -280 -160 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -560 0 0 {name=Mpoff l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -160 -590 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} -200 -560 0 0 {name=l74 lab=en}
C {devices/lab_pin.sym} -160 -530 0 1 {name=l75 lab=pbias}
C {devices/lab_pin.sym} -160 -560 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -560 0 0 {name=Msfix l=1u w=130u ng=65 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -590 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} -20 -560 0 0 {name=l78 lab=pbias}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l79 lab=pmf}
C {devices/lab_pin.sym} 20 -560 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -560 0 0 {name=Msb0 l=1u w=26u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -590 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 180 -560 0 0 {name=l86 lab=pgate0}
C {devices/lab_pin.sym} 220 -530 0 1 {name=l87 lab=pm0}
C {devices/lab_pin.sym} 220 -560 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -680 0 0 {name=Mpp0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -710 0 1 {name=l93 lab=pbias}
C {devices/lab_pin.sym} 280 -680 0 0 {name=l94 lab=trimb0}
C {devices/lab_pin.sym} 320 -650 0 1 {name=l95 lab=pgate0}
C {devices/lab_pin.sym} 320 -680 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -560 0 0 {name=Mpu0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -590 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 280 -560 0 0 {name=l98 lab=trim0}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l99 lab=pgate0}
C {devices/lab_pin.sym} 320 -560 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -560 0 0 {name=Msb1 l=1u w=52u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -590 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 380 -560 0 0 {name=l102 lab=pgate1}
C {devices/lab_pin.sym} 420 -530 0 1 {name=l103 lab=pm1}
C {devices/lab_pin.sym} 420 -560 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -680 0 0 {name=Mpp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -710 0 1 {name=l109 lab=pbias}
C {devices/lab_pin.sym} 480 -680 0 0 {name=l110 lab=trimb1}
C {devices/lab_pin.sym} 520 -650 0 1 {name=l111 lab=pgate1}
C {devices/lab_pin.sym} 520 -680 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -560 0 0 {name=Mpu1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -590 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 480 -560 0 0 {name=l114 lab=trim1}
C {devices/lab_pin.sym} 520 -530 0 1 {name=l115 lab=pgate1}
C {devices/lab_pin.sym} 520 -560 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -560 0 0 {name=Msb2 l=1u w=104u ng=52 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -590 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 580 -560 0 0 {name=l118 lab=pgate2}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l119 lab=pm2}
C {devices/lab_pin.sym} 620 -560 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -680 0 0 {name=Mpp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -710 0 1 {name=l125 lab=pbias}
C {devices/lab_pin.sym} 680 -680 0 0 {name=l126 lab=trimb2}
C {devices/lab_pin.sym} 720 -650 0 1 {name=l127 lab=pgate2}
C {devices/lab_pin.sym} 720 -680 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -560 0 0 {name=Mpu2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -590 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 680 -560 0 0 {name=l130 lab=trim2}
C {devices/lab_pin.sym} 720 -530 0 1 {name=l131 lab=pgate2}
C {devices/lab_pin.sym} 720 -560 0 1 {name=l132 lab=vdd}
T {13 fingers a unit, 10.4 uA} 0 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=Mkfix l=1u w=65u ng=65 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 250 0 1 {name=l137 lab=nmf}
C {devices/lab_pin.sym} -20 280 0 0 {name=l138 lab=nbias}
C {devices/lab_pin.sym} 20 310 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 20 280 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 280 0 0 {name=Mkb0 l=1u w=13u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 250 0 1 {name=l145 lab=nm0}
C {devices/lab_pin.sym} 180 280 0 0 {name=l146 lab=ngate0}
C {devices/lab_pin.sym} 220 310 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 220 280 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=Mnp0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 1 {name=l149 lab=nbias}
C {devices/lab_pin.sym} 280 400 0 0 {name=l150 lab=trim0}
C {devices/lab_pin.sym} 320 430 0 1 {name=l151 lab=ngate0}
C {devices/lab_pin.sym} 320 400 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 280 0 0 {name=Mnd0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 250 0 1 {name=l153 lab=ngate0}
C {devices/lab_pin.sym} 280 280 0 0 {name=l154 lab=trimb0}
C {devices/lab_pin.sym} 320 310 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 320 280 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 280 0 0 {name=Mkb1 l=1u w=26u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 250 0 1 {name=l161 lab=nm1}
C {devices/lab_pin.sym} 380 280 0 0 {name=l162 lab=ngate1}
C {devices/lab_pin.sym} 420 310 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 420 280 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=Mnp1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 1 {name=l165 lab=nbias}
C {devices/lab_pin.sym} 480 400 0 0 {name=l166 lab=trim1}
C {devices/lab_pin.sym} 520 430 0 1 {name=l167 lab=ngate1}
C {devices/lab_pin.sym} 520 400 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 280 0 0 {name=Mnd1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 250 0 1 {name=l169 lab=ngate1}
C {devices/lab_pin.sym} 480 280 0 0 {name=l170 lab=trimb1}
C {devices/lab_pin.sym} 520 310 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 520 280 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 280 0 0 {name=Mkb2 l=1u w=52u ng=52 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 250 0 1 {name=l177 lab=nm2}
C {devices/lab_pin.sym} 580 280 0 0 {name=l178 lab=ngate2}
C {devices/lab_pin.sym} 620 310 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 620 280 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=Mnp2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 1 {name=l181 lab=nbias}
C {devices/lab_pin.sym} 680 400 0 0 {name=l182 lab=trim2}
C {devices/lab_pin.sym} 720 430 0 1 {name=l183 lab=ngate2}
C {devices/lab_pin.sym} 720 400 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 280 0 0 {name=Mnd2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 250 0 1 {name=l185 lab=ngate2}
C {devices/lab_pin.sym} 680 280 0 0 {name=l186 lab=trimb2}
C {devices/lab_pin.sym} 720 310 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 720 280 0 1 {name=l188 lab=vss}
T {fixed 5 units, trim 1 2 4} 0 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=Mbt l=1u w=50u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 1 {name=l205 lab=ntail}
C {devices/lab_pin.sym} 880 100 0 0 {name=l206 lab=nbias}
C {devices/lab_pin.sym} 920 130 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 920 100 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -20 0 0 {name=Mb1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -50 0 1 {name=l209 lab=nload}
C {devices/lab_pin.sym} 780 -20 0 0 {name=l210 lab=vctrl}
C {devices/lab_pin.sym} 820 10 0 1 {name=l211 lab=ntail}
C {devices/lab_pin.sym} 820 -20 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -20 0 0 {name=Mb2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=l213 lab=dump}
C {devices/lab_pin.sym} 980 -20 0 0 {name=l214 lab=dump}
C {devices/lab_pin.sym} 1020 10 0 1 {name=l215 lab=ntail}
C {devices/lab_pin.sym} 1020 -20 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -140 0 0 {name=Mb3 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 780 -140 0 0 {name=l218 lab=nload}
C {devices/lab_pin.sym} 820 -110 0 1 {name=l219 lab=nload}
C {devices/lab_pin.sym} 820 -140 0 1 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -140 0 0 {name=Mb4 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l221 lab=vdd}
C {devices/lab_pin.sym} 980 -140 0 0 {name=l222 lab=nload}
C {devices/lab_pin.sym} 1020 -110 0 1 {name=l223 lab=dump}
C {devices/lab_pin.sym} 1020 -140 0 1 {name=l224 lab=vdd}
T {NMOS half for high vctrl} 1050 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -260 0 0 {name=Mbpt l=1u w=100u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -290 0 1 {name=l225 lab=vdd}
C {devices/lab_pin.sym} 1280 -260 0 0 {name=l226 lab=pbias}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=l227 lab=ptail}
C {devices/lab_pin.sym} 1320 -260 0 1 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -140 0 0 {name=Mb5 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l229 lab=ptail}
C {devices/lab_pin.sym} 1180 -140 0 0 {name=l230 lab=vctrl}
C {devices/lab_pin.sym} 1220 -110 0 1 {name=l231 lab=pload}
C {devices/lab_pin.sym} 1220 -140 0 1 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -140 0 0 {name=Mb6 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l233 lab=ptail}
C {devices/lab_pin.sym} 1380 -140 0 0 {name=l234 lab=dump}
C {devices/lab_pin.sym} 1420 -110 0 1 {name=l235 lab=dump}
C {devices/lab_pin.sym} 1420 -140 0 1 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -20 0 0 {name=Mb7 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -50 0 1 {name=l237 lab=pload}
C {devices/lab_pin.sym} 1180 -20 0 0 {name=l238 lab=pload}
C {devices/lab_pin.sym} 1220 10 0 1 {name=l239 lab=vss}
C {devices/lab_pin.sym} 1220 -20 0 1 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -20 0 0 {name=Mb8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -50 0 1 {name=l241 lab=dump}
C {devices/lab_pin.sym} 1380 -20 0 0 {name=l242 lab=pload}
C {devices/lab_pin.sym} 1420 10 0 1 {name=l243 lab=vss}
C {devices/lab_pin.sym} 1420 -20 0 1 {name=l244 lab=vss}
T {PMOS half for low vctrl} 1450 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=Cdump model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l245 lab=dump}
C {devices/lab_pin.sym} 600 30 0 0 {name=l246 lab=vss}
T {2p on dump} 620 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=Mhn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=l247 lab=vctrl}
C {devices/lab_pin.sym} 580 300 0 0 {name=l248 lab=hold}
C {devices/lab_pin.sym} 620 330 0 1 {name=l249 lab=vmid}
C {devices/lab_pin.sym} 620 300 0 1 {name=l250 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 180 0 0 {name=Mhp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 150 0 1 {name=l251 lab=vctrl}
C {devices/lab_pin.sym} 580 180 0 0 {name=l252 lab=holdb}
C {devices/lab_pin.sym} 620 210 0 1 {name=l253 lab=vmid}
C {devices/lab_pin.sym} 620 180 0 1 {name=l254 lab=vdd}
T {REFERENCE SWITCH REPLICAS} -1040 -660 0 0 0.3 0.3 {}
T {always-on copies of the steering switches at the same current density, so the mirrors see the pump's drain voltage} -1040 -630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -560 0 0 {name=Mpr l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -980 -590 0 1 {name=l300 lab=prefm}
C {devices/lab_pin.sym} -1020 -560 0 0 {name=l301 lab=vss}
C {devices/lab_pin.sym} -980 -530 0 1 {name=l302 lab=pref}
C {devices/lab_pin.sym} -980 -560 0 1 {name=l303 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -280 0 0 {name=Mnr l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -980 -310 0 1 {name=l304 lab=nref}
C {devices/lab_pin.sym} -1020 -280 0 0 {name=l305 lab=vdd}
C {devices/lab_pin.sym} -980 -250 0 1 {name=l306 lab=nrefm}
C {devices/lab_pin.sym} -980 -280 0 1 {name=l307 lab=vss}
T {STEERING, ONE SLICE A MIRROR UNIT} 1660 -500 0 0 0.3 0.3 {}
T {The switches sit on each unit's mirror drain, one mirror drop from the rail at any vctrl, so they switch at the same instant across the window. Each unit has its own switches, cascodes and Cxn, so trim scales them all together.} 1660 -470 0 0 0.15 0.15 {}
T {Cxn, 8 fF a unit, balances the charge that the cascode sources return to vctrl after each pulse, which is larger on the PMOS side.} 1660 -440 0 0 0.15 0.15 {}
T {switches 1u a unit, cascodes at the reference density} 1660 -410 0 0 0.15 0.15 {}
T {FIXED, 5 UNITS} 1700 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -320 0 0 {name=Mupf l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -350 0 1 {name=l400 lab=pmf}
C {devices/lab_pin.sym} 1680 -320 0 0 {name=l401 lab=upb}
C {devices/lab_pin.sym} 1720 -290 0 1 {name=l402 lab=xuf}
C {devices/lab_pin.sym} 1720 -320 0 1 {name=l403 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -320 0 0 {name=Mupdf l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 -350 0 1 {name=l404 lab=pmf}
C {devices/lab_pin.sym} 1880 -320 0 0 {name=l405 lab=up}
C {devices/lab_pin.sym} 1920 -290 0 1 {name=l406 lab=xudf}
C {devices/lab_pin.sym} 1920 -320 0 1 {name=l407 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -200 0 0 {name=Mcuf l=0.5u w=39u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -230 0 1 {name=l408 lab=xuf}
C {devices/lab_pin.sym} 1680 -200 0 0 {name=l409 lab=pcas}
C {devices/lab_pin.sym} 1720 -170 0 1 {name=l410 lab=vctrl}
C {devices/lab_pin.sym} 1720 -200 0 1 {name=l411 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -200 0 0 {name=Mcudf l=0.5u w=39u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 -230 0 1 {name=l412 lab=xudf}
C {devices/lab_pin.sym} 1880 -200 0 0 {name=l413 lab=pcas}
C {devices/lab_pin.sym} 1920 -170 0 1 {name=l414 lab=dump}
C {devices/lab_pin.sym} 1920 -200 0 1 {name=l415 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -40 0 0 {name=Mcnf l=0.5u w=19.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -70 0 1 {name=l416 lab=vctrl}
C {devices/lab_pin.sym} 1680 -40 0 0 {name=l417 lab=iref}
C {devices/lab_pin.sym} 1720 -10 0 1 {name=l418 lab=xnf}
C {devices/lab_pin.sym} 1720 -40 0 1 {name=l419 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -40 0 0 {name=Mcndf l=0.5u w=19.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 -70 0 1 {name=l420 lab=dump}
C {devices/lab_pin.sym} 1880 -40 0 0 {name=l421 lab=iref}
C {devices/lab_pin.sym} 1920 -10 0 1 {name=l422 lab=xndf}
C {devices/lab_pin.sym} 1920 -40 0 1 {name=l423 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 80 0 0 {name=Mdnf l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 50 0 1 {name=l424 lab=xnf}
C {devices/lab_pin.sym} 1680 80 0 0 {name=l425 lab=dn}
C {devices/lab_pin.sym} 1720 110 0 1 {name=l426 lab=nmf}
C {devices/lab_pin.sym} 1720 80 0 1 {name=l427 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 80 0 0 {name=Mdndf l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 50 0 1 {name=l428 lab=xndf}
C {devices/lab_pin.sym} 1880 80 0 0 {name=l429 lab=dnb}
C {devices/lab_pin.sym} 1920 110 0 1 {name=l430 lab=nmf}
C {devices/lab_pin.sym} 1920 80 0 1 {name=l431 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 200 0 0 {name=Cxnf model=cap_cmim w=5.1e-6 l=5.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 170 0 0 {name=l432 lab=xnf}
C {devices/lab_pin.sym} 1600 230 0 0 {name=l433 lab=vss}
T {TRIM BIT 0, 1 UNIT} 2100 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -320 0 0 {name=Mup0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -350 0 1 {name=l440 lab=pm0}
C {devices/lab_pin.sym} 2080 -320 0 0 {name=l441 lab=upb}
C {devices/lab_pin.sym} 2120 -290 0 1 {name=l442 lab=xu0}
C {devices/lab_pin.sym} 2120 -320 0 1 {name=l443 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -320 0 0 {name=Mupd0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -350 0 1 {name=l444 lab=pm0}
C {devices/lab_pin.sym} 2280 -320 0 0 {name=l445 lab=up}
C {devices/lab_pin.sym} 2320 -290 0 1 {name=l446 lab=xud0}
C {devices/lab_pin.sym} 2320 -320 0 1 {name=l447 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -200 0 0 {name=Mcu0 l=0.5u w=7.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -230 0 1 {name=l448 lab=xu0}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l449 lab=pcas}
C {devices/lab_pin.sym} 2120 -170 0 1 {name=l450 lab=vctrl}
C {devices/lab_pin.sym} 2120 -200 0 1 {name=l451 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -200 0 0 {name=Mcud0 l=0.5u w=7.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -230 0 1 {name=l452 lab=xud0}
C {devices/lab_pin.sym} 2280 -200 0 0 {name=l453 lab=pcas}
C {devices/lab_pin.sym} 2320 -170 0 1 {name=l454 lab=dump}
C {devices/lab_pin.sym} 2320 -200 0 1 {name=l455 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -40 0 0 {name=Mcn0 l=0.5u w=3.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -70 0 1 {name=l456 lab=vctrl}
C {devices/lab_pin.sym} 2080 -40 0 0 {name=l457 lab=iref}
C {devices/lab_pin.sym} 2120 -10 0 1 {name=l458 lab=xn0}
C {devices/lab_pin.sym} 2120 -40 0 1 {name=l459 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -40 0 0 {name=Mcnd0 l=0.5u w=3.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -70 0 1 {name=l460 lab=dump}
C {devices/lab_pin.sym} 2280 -40 0 0 {name=l461 lab=iref}
C {devices/lab_pin.sym} 2320 -10 0 1 {name=l462 lab=xnd0}
C {devices/lab_pin.sym} 2320 -40 0 1 {name=l463 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 80 0 0 {name=Mdn0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 50 0 1 {name=l464 lab=xn0}
C {devices/lab_pin.sym} 2080 80 0 0 {name=l465 lab=dn}
C {devices/lab_pin.sym} 2120 110 0 1 {name=l466 lab=nm0}
C {devices/lab_pin.sym} 2120 80 0 1 {name=l467 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 80 0 0 {name=Mdnd0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 50 0 1 {name=l468 lab=xnd0}
C {devices/lab_pin.sym} 2280 80 0 0 {name=l469 lab=dnb}
C {devices/lab_pin.sym} 2320 110 0 1 {name=l470 lab=nm0}
C {devices/lab_pin.sym} 2320 80 0 1 {name=l471 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 200 0 0 {name=Cxn0 model=cap_cmim w=2.25e-6 l=2.25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 170 0 0 {name=l472 lab=xn0}
C {devices/lab_pin.sym} 2000 230 0 0 {name=l473 lab=vss}
T {TRIM BIT 1, 2 UNITS} 2500 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -320 0 0 {name=Mup1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 -350 0 1 {name=l480 lab=pm1}
C {devices/lab_pin.sym} 2480 -320 0 0 {name=l481 lab=upb}
C {devices/lab_pin.sym} 2520 -290 0 1 {name=l482 lab=xu1}
C {devices/lab_pin.sym} 2520 -320 0 1 {name=l483 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -320 0 0 {name=Mupd1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 -350 0 1 {name=l484 lab=pm1}
C {devices/lab_pin.sym} 2680 -320 0 0 {name=l485 lab=up}
C {devices/lab_pin.sym} 2720 -290 0 1 {name=l486 lab=xud1}
C {devices/lab_pin.sym} 2720 -320 0 1 {name=l487 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -200 0 0 {name=Mcu1 l=0.5u w=15.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 -230 0 1 {name=l488 lab=xu1}
C {devices/lab_pin.sym} 2480 -200 0 0 {name=l489 lab=pcas}
C {devices/lab_pin.sym} 2520 -170 0 1 {name=l490 lab=vctrl}
C {devices/lab_pin.sym} 2520 -200 0 1 {name=l491 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -200 0 0 {name=Mcud1 l=0.5u w=15.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 -230 0 1 {name=l492 lab=xud1}
C {devices/lab_pin.sym} 2680 -200 0 0 {name=l493 lab=pcas}
C {devices/lab_pin.sym} 2720 -170 0 1 {name=l494 lab=dump}
C {devices/lab_pin.sym} 2720 -200 0 1 {name=l495 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -40 0 0 {name=Mcn1 l=0.5u w=7.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 -70 0 1 {name=l496 lab=vctrl}
C {devices/lab_pin.sym} 2480 -40 0 0 {name=l497 lab=iref}
C {devices/lab_pin.sym} 2520 -10 0 1 {name=l498 lab=xn1}
C {devices/lab_pin.sym} 2520 -40 0 1 {name=l499 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -40 0 0 {name=Mcnd1 l=0.5u w=7.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 -70 0 1 {name=l500 lab=dump}
C {devices/lab_pin.sym} 2680 -40 0 0 {name=l501 lab=iref}
C {devices/lab_pin.sym} 2720 -10 0 1 {name=l502 lab=xnd1}
C {devices/lab_pin.sym} 2720 -40 0 1 {name=l503 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 80 0 0 {name=Mdn1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 50 0 1 {name=l504 lab=xn1}
C {devices/lab_pin.sym} 2480 80 0 0 {name=l505 lab=dn}
C {devices/lab_pin.sym} 2520 110 0 1 {name=l506 lab=nm1}
C {devices/lab_pin.sym} 2520 80 0 1 {name=l507 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 80 0 0 {name=Mdnd1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 50 0 1 {name=l508 lab=xnd1}
C {devices/lab_pin.sym} 2680 80 0 0 {name=l509 lab=dnb}
C {devices/lab_pin.sym} 2720 110 0 1 {name=l510 lab=nm1}
C {devices/lab_pin.sym} 2720 80 0 1 {name=l511 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2400 200 0 0 {name=Cxn1 model=cap_cmim w=3.2e-6 l=3.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 170 0 0 {name=l512 lab=xn1}
C {devices/lab_pin.sym} 2400 230 0 0 {name=l513 lab=vss}
T {TRIM BIT 2, 4 UNITS} 2900 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -320 0 0 {name=Mup2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 -350 0 1 {name=l520 lab=pm2}
C {devices/lab_pin.sym} 2880 -320 0 0 {name=l521 lab=upb}
C {devices/lab_pin.sym} 2920 -290 0 1 {name=l522 lab=xu2}
C {devices/lab_pin.sym} 2920 -320 0 1 {name=l523 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -320 0 0 {name=Mupd2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3120 -350 0 1 {name=l524 lab=pm2}
C {devices/lab_pin.sym} 3080 -320 0 0 {name=l525 lab=up}
C {devices/lab_pin.sym} 3120 -290 0 1 {name=l526 lab=xud2}
C {devices/lab_pin.sym} 3120 -320 0 1 {name=l527 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -200 0 0 {name=Mcu2 l=0.5u w=31.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 -230 0 1 {name=l528 lab=xu2}
C {devices/lab_pin.sym} 2880 -200 0 0 {name=l529 lab=pcas}
C {devices/lab_pin.sym} 2920 -170 0 1 {name=l530 lab=vctrl}
C {devices/lab_pin.sym} 2920 -200 0 1 {name=l531 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -200 0 0 {name=Mcud2 l=0.5u w=31.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3120 -230 0 1 {name=l532 lab=xud2}
C {devices/lab_pin.sym} 3080 -200 0 0 {name=l533 lab=pcas}
C {devices/lab_pin.sym} 3120 -170 0 1 {name=l534 lab=dump}
C {devices/lab_pin.sym} 3120 -200 0 1 {name=l535 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -40 0 0 {name=Mcn2 l=0.5u w=15.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 -70 0 1 {name=l536 lab=vctrl}
C {devices/lab_pin.sym} 2880 -40 0 0 {name=l537 lab=iref}
C {devices/lab_pin.sym} 2920 -10 0 1 {name=l538 lab=xn2}
C {devices/lab_pin.sym} 2920 -40 0 1 {name=l539 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -40 0 0 {name=Mcnd2 l=0.5u w=15.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3120 -70 0 1 {name=l540 lab=dump}
C {devices/lab_pin.sym} 3080 -40 0 0 {name=l541 lab=iref}
C {devices/lab_pin.sym} 3120 -10 0 1 {name=l542 lab=xnd2}
C {devices/lab_pin.sym} 3120 -40 0 1 {name=l543 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 80 0 0 {name=Mdn2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 50 0 1 {name=l544 lab=xn2}
C {devices/lab_pin.sym} 2880 80 0 0 {name=l545 lab=dn}
C {devices/lab_pin.sym} 2920 110 0 1 {name=l546 lab=nm2}
C {devices/lab_pin.sym} 2920 80 0 1 {name=l547 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 80 0 0 {name=Mdnd2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3120 50 0 1 {name=l548 lab=xnd2}
C {devices/lab_pin.sym} 3080 80 0 0 {name=l549 lab=dnb}
C {devices/lab_pin.sym} 3120 110 0 1 {name=l550 lab=nm2}
C {devices/lab_pin.sym} 3120 80 0 1 {name=l551 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2800 200 0 0 {name=Cxn2 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 170 0 0 {name=l552 lab=xn2}
C {devices/lab_pin.sym} 2800 230 0 0 {name=l553 lab=vss}
