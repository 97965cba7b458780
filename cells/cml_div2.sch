v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=iref}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=clkp}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=clkn}
C {devices/opin.sym} -400 -280 0 0 {name=p7 lab=out}
C {sg13g2_pr/rppd.sym} 120 -420 0 0 {name=RM1 w=2e-6 l=8.22e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 120 -450 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 120 -390 0 1 {name=l2 lab=mn}
C {sg13g2_pr/rppd.sym} 520 -420 0 0 {name=RM2 w=2e-6 l=8.22e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 -450 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 520 -390 0 1 {name=l4 lab=mp}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MM1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l5 lab=mn}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l6 lab=sn}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l7 lab=mdata}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=MM2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l9 lab=mp}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l10 lab=sp}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l11 lab=mdata}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MM3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l13 lab=mn}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l14 lab=mp}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l15 lab=mhold}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=MM4 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l17 lab=mp}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l18 lab=mn}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l19 lab=mhold}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MM5 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l21 lab=mdata}
C {devices/lab_pin.sym} 80 0 0 0 {name=l22 lab=ckp}
C {devices/lab_pin.sym} 120 30 0 1 {name=l23 lab=mtail}
C {devices/lab_pin.sym} 120 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MM6 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l25 lab=mhold}
C {devices/lab_pin.sym} 480 0 0 0 {name=l26 lab=ckn}
C {devices/lab_pin.sym} 520 30 0 1 {name=l27 lab=mtail}
C {devices/lab_pin.sym} 520 0 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MM7 l=0.5u w=50u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=l29 lab=mtail}
C {devices/lab_pin.sym} 280 200 0 0 {name=l30 lab=iref}
C {devices/lab_pin.sym} 320 230 0 1 {name=l31 lab=msw}
C {devices/lab_pin.sym} 320 200 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MM8 l=0.13u w=25u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 1 {name=l33 lab=msw}
C {devices/lab_pin.sym} 280 400 0 0 {name=l34 lab=en}
C {devices/lab_pin.sym} 320 430 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 320 400 0 1 {name=l36 lab=vss}
C {sg13g2_pr/rppd.sym} 1020 -420 0 0 {name=RS1 w=2e-6 l=8.22e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1020 -450 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1020 -390 0 1 {name=l38 lab=sn}
C {sg13g2_pr/rppd.sym} 1420 -420 0 0 {name=RS2 w=2e-6 l=8.22e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1420 -450 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1420 -390 0 1 {name=l40 lab=sp}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=MS1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l41 lab=sn}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l42 lab=mp}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l43 lab=sdata}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -200 0 0 {name=MS2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l45 lab=sp}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l46 lab=mn}
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l47 lab=sdata}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -200 0 0 {name=MS3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=l49 lab=sn}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l50 lab=sp}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l51 lab=shold}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -200 0 0 {name=MS4 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l53 lab=sp}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l54 lab=sn}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l55 lab=shold}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MS5 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l57 lab=sdata}
C {devices/lab_pin.sym} 980 0 0 0 {name=l58 lab=ckn}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l59 lab=stail}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MS6 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l61 lab=shold}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l62 lab=ckp}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l63 lab=stail}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MS7 l=0.5u w=50u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l65 lab=stail}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l66 lab=iref}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l67 lab=ssw}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MS8 l=0.13u w=25u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l69 lab=ssw}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l70 lab=en}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 200 0 0 {name=MR1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 170 0 1 {name=l73 lab=iref}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l74 lab=iref}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l75 lab=rs}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 400 0 0 {name=MR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 370 0 1 {name=l77 lab=rs}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 2220 430 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2220 400 0 1 {name=l80 lab=vss}
C {sg13g2_pr/rppd.sym} 2500 -200 0 0 {name=RV1 w=0.5e-6 l=30.87e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2500 -230 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 2500 -170 0 1 {name=l82 lab=vbc}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 0 0 0 {name=MR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l83 lab=vbc}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l84 lab=vbc}
C {devices/lab_pin.sym} 2520 30 0 1 {name=l85 lab=vbr}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l86 lab=vss}
C {sg13g2_pr/rppd.sym} 2520 200 0 0 {name=RV4 w=0.5e-6 l=23.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2520 170 0 1 {name=l87 lab=vbr}
C {devices/lab_pin.sym} 2520 230 0 1 {name=l88 lab=bs}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 400 0 0 {name=MR4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 370 0 1 {name=l89 lab=bs}
C {devices/lab_pin.sym} 2480 400 0 0 {name=l90 lab=en}
C {devices/lab_pin.sym} 2520 430 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2520 400 0 1 {name=l92 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2800 -300 0 0 {name=C1 model=cap_cmim w=5.2u l=5.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 -270 0 1 {name=l93 lab=clkp}
C {devices/lab_pin.sym} 2800 -330 0 1 {name=l94 lab=ckp}
C {sg13g2_pr/cap_cmim.sym} 3000 -300 0 0 {name=C2 model=cap_cmim w=5.2u l=5.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 -270 0 1 {name=l95 lab=clkn}
C {devices/lab_pin.sym} 3000 -330 0 1 {name=l96 lab=ckn}
C {sg13g2_pr/rppd.sym} 2800 0 0 0 {name=RV2 w=0.5e-6 l=38.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2800 -30 0 1 {name=l97 lab=vbc}
C {devices/lab_pin.sym} 2800 30 0 1 {name=l98 lab=ckp}
C {sg13g2_pr/rppd.sym} 3000 0 0 0 {name=RV3 w=0.5e-6 l=38.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3000 -30 0 1 {name=l99 lab=vbc}
C {devices/lab_pin.sym} 3000 30 0 1 {name=l100 lab=ckn}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -300 0 0 {name=MC1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 -270 0 1 {name=l101 lab=xd}
C {devices/lab_pin.sym} 3280 -300 0 0 {name=l102 lab=xd}
C {devices/lab_pin.sym} 3320 -330 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 3320 -300 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -300 0 0 {name=MC2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 -270 0 1 {name=l105 lab=x}
C {devices/lab_pin.sym} 3480 -300 0 0 {name=l106 lab=xd}
C {devices/lab_pin.sym} 3520 -330 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 3520 -300 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -100 0 0 {name=MC3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 -130 0 1 {name=l109 lab=xd}
C {devices/lab_pin.sym} 3280 -100 0 0 {name=l110 lab=sn}
C {devices/lab_pin.sym} 3320 -70 0 1 {name=l111 lab=ct}
C {devices/lab_pin.sym} 3320 -100 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -100 0 0 {name=MC4 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 -130 0 1 {name=l113 lab=x}
C {devices/lab_pin.sym} 3480 -100 0 0 {name=l114 lab=sp}
C {devices/lab_pin.sym} 3520 -70 0 1 {name=l115 lab=ct}
C {devices/lab_pin.sym} 3520 -100 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 100 0 0 {name=MC5 l=0.5u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 70 0 1 {name=l117 lab=ct}
C {devices/lab_pin.sym} 3380 100 0 0 {name=l118 lab=iref}
C {devices/lab_pin.sym} 3420 130 0 1 {name=l119 lab=cs}
C {devices/lab_pin.sym} 3420 100 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 300 0 0 {name=MC6 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 270 0 1 {name=l121 lab=cs}
C {devices/lab_pin.sym} 3380 300 0 0 {name=l122 lab=en}
C {devices/lab_pin.sym} 3420 330 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 3420 300 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -300 0 0 {name=MC7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3720 -270 0 1 {name=l125 lab=x}
C {devices/lab_pin.sym} 3680 -300 0 0 {name=l126 lab=en}
C {devices/lab_pin.sym} 3720 -330 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 3720 -300 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -200 0 0 {name=MO1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3920 -170 0 1 {name=l129 lab=x1}
C {devices/lab_pin.sym} 3880 -200 0 0 {name=l130 lab=x}
C {devices/lab_pin.sym} 3920 -230 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 3920 -200 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 0 0 0 {name=MO2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3920 -30 0 1 {name=l133 lab=x1}
C {devices/lab_pin.sym} 3880 0 0 0 {name=l134 lab=x}
C {devices/lab_pin.sym} 3920 30 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 3920 0 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 -200 0 0 {name=MO3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4120 -170 0 1 {name=l137 lab=x2}
C {devices/lab_pin.sym} 4080 -200 0 0 {name=l138 lab=x1}
C {devices/lab_pin.sym} 4120 -230 0 1 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 4120 -200 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 0 0 0 {name=MO4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4120 -30 0 1 {name=l141 lab=x2}
C {devices/lab_pin.sym} 4080 0 0 0 {name=l142 lab=x1}
C {devices/lab_pin.sym} 4120 30 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 4120 0 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 -200 0 0 {name=MO5 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4320 -170 0 1 {name=l145 lab=out}
C {devices/lab_pin.sym} 4280 -200 0 0 {name=l146 lab=x2}
C {devices/lab_pin.sym} 4320 -230 0 1 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 4320 -200 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 0 0 0 {name=MO6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4320 -30 0 1 {name=l149 lab=out}
C {devices/lab_pin.sym} 4280 0 0 0 {name=l150 lab=x2}
C {devices/lab_pin.sym} 4320 30 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 4320 0 0 1 {name=l152 lab=vss}
T {master, tracks on ckp} 0 -560 0 0 0.2 0.2 {}
T {slave, tracks on ckn} 900 -560 0 0 0.2 0.2 {}
T {tails 25:1 from iref} 360 160 0 0 0.2 0.2 {}
T {load 1.1 kOhm} 160 -500 0 0 0.2 0.2 {}
T {iref diode, switch kept on} 2120 500 0 0 0.2 0.2 {}
T {clock gate bias, about 0.9 V} 2460 -300 0 0 0.2 0.2 {}
T {bottom plate on the tank} 2760 -420 0 0 0.2 0.2 {}
T {ac coupling} 2760 -460 0 0 0.2 0.2 {}
T {holds x high when en low} 3660 -400 0 0 0.2 0.2 {}
T {output stage} 3880 -340 0 0 0.2 0.2 {}
T {converter tail 12:1} 3460 160 0 0 0.2 0.2 {}
