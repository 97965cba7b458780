v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1200 -800 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -1200 -780 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -1200 -760 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -1200 -740 0 0 {name=p4 lab=vctrl}
C {devices/ipin.sym} -1200 -720 0 0 {name=p5 lab=band0}
C {devices/ipin.sym} -1200 -700 0 0 {name=p6 lab=band1}
C {devices/ipin.sym} -1200 -680 0 0 {name=p7 lab=band2}
C {devices/ipin.sym} -1200 -660 0 0 {name=p8 lab=band3}
C {devices/ipin.sym} -1200 -640 0 0 {name=p9 lab=iref}
C {devices/iopin.sym} -1200 -620 0 0 {name=p10 lab=tankp}
C {devices/iopin.sym} -1200 -600 0 0 {name=p11 lab=tankn}
T {cross-coupled pair, 320u/0.13u each} -200 -860 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -700 0 0 {name=M1 l=0.13u w=320u ng=160 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -220 -700 0 0 {name=l1 lab=tankn}
C {devices/lab_pin.sym} -180 -730 0 1 {name=l2 lab=tankp}
C {devices/lab_pin.sym} -180 -670 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} -180 -700 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -700 0 0 {name=M2 l=0.13u w=320u ng=160 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l5 lab=tankp}
C {devices/lab_pin.sym} 20 -730 0 1 {name=l6 lab=tankn}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l8 lab=vss}
T {tail 4 mA, 200:1 cascoded mirror} -1000 -500 0 0 0.3 0.3 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -260 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -220 -260 0 0 {name=l37 lab=enb}
C {devices/lab_pin.sym} -180 -290 0 1 {name=l38 lab=vcasc}
C {devices/lab_pin.sym} -180 -230 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} -180 -260 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -460 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -220 -460 0 0 {name=l41 lab=en}
C {devices/lab_pin.sym} -180 -490 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} -180 -430 0 1 {name=l43 lab=enb}
C {devices/lab_pin.sym} -180 -460 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -380 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -220 -380 0 0 {name=l45 lab=en}
C {devices/lab_pin.sym} -180 -410 0 1 {name=l46 lab=enb}
C {devices/lab_pin.sym} -180 -350 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} -180 -380 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -380 0 0 {name=M13 l=0.5u w=400u ng=200 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -380 0 0 {name=l49 lab=vcasc}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l50 lab=tail}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l51 lab=ytail}
C {devices/lab_pin.sym} 20 -380 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -260 0 0 {name=M14 l=0.5u w=400u ng=200 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l53 lab=iref}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l54 lab=ytail}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l56 lab=vss}
T {varactors, 18 x 10u/0.13u a side} 300 -860 0 0 0.3 0.3 {}
T {split for low bulk resistance} 300 -830 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -700 0 0 {name=MV0 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l57 lab=tankp}
C {devices/lab_pin.sym} 320 -730 0 1 {name=l58 lab=vctrl}
C {devices/lab_pin.sym} 320 -670 0 1 {name=l59 lab=vctrl}
C {devices/lab_pin.sym} 320 -700 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -360 0 0 {name=MV1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {devices/lab_pin.sym} 280 -360 0 0 {name=l61 lab=tankn}
C {devices/lab_pin.sym} 320 -390 0 1 {name=l62 lab=vctrl}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l63 lab=vctrl}
C {devices/lab_pin.sym} 320 -360 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -700 0 0 {name=MV2 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {devices/lab_pin.sym} 440 -700 0 0 {name=l65 lab=tankp}
C {devices/lab_pin.sym} 480 -730 0 1 {name=l66 lab=vctrl}
C {devices/lab_pin.sym} 480 -670 0 1 {name=l67 lab=vctrl}
C {devices/lab_pin.sym} 480 -700 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -360 0 0 {name=MV3 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {devices/lab_pin.sym} 440 -360 0 0 {name=l69 lab=tankn}
C {devices/lab_pin.sym} 480 -390 0 1 {name=l70 lab=vctrl}
C {devices/lab_pin.sym} 480 -330 0 1 {name=l71 lab=vctrl}
C {devices/lab_pin.sym} 480 -360 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -700 0 0 {name=MV4 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {devices/lab_pin.sym} 600 -700 0 0 {name=l73 lab=tankp}
C {devices/lab_pin.sym} 640 -730 0 1 {name=l74 lab=vctrl}
C {devices/lab_pin.sym} 640 -670 0 1 {name=l75 lab=vctrl}
C {devices/lab_pin.sym} 640 -700 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -360 0 0 {name=MV5 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {devices/lab_pin.sym} 600 -360 0 0 {name=l77 lab=tankn}
C {devices/lab_pin.sym} 640 -390 0 1 {name=l78 lab=vctrl}
C {devices/lab_pin.sym} 640 -330 0 1 {name=l79 lab=vctrl}
C {devices/lab_pin.sym} 640 -360 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -700 0 0 {name=MV6 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {devices/lab_pin.sym} 760 -700 0 0 {name=l81 lab=tankp}
C {devices/lab_pin.sym} 800 -730 0 1 {name=l82 lab=vctrl}
C {devices/lab_pin.sym} 800 -670 0 1 {name=l83 lab=vctrl}
C {devices/lab_pin.sym} 800 -700 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -360 0 0 {name=MV7 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {devices/lab_pin.sym} 760 -360 0 0 {name=l85 lab=tankn}
C {devices/lab_pin.sym} 800 -390 0 1 {name=l86 lab=vctrl}
C {devices/lab_pin.sym} 800 -330 0 1 {name=l87 lab=vctrl}
C {devices/lab_pin.sym} 800 -360 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -700 0 0 {name=MV8 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {devices/lab_pin.sym} 920 -700 0 0 {name=l89 lab=tankp}
C {devices/lab_pin.sym} 960 -730 0 1 {name=l90 lab=vctrl}
C {devices/lab_pin.sym} 960 -670 0 1 {name=l91 lab=vctrl}
C {devices/lab_pin.sym} 960 -700 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -360 0 0 {name=MV9 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {devices/lab_pin.sym} 920 -360 0 0 {name=l93 lab=tankn}
C {devices/lab_pin.sym} 960 -390 0 1 {name=l94 lab=vctrl}
C {devices/lab_pin.sym} 960 -330 0 1 {name=l95 lab=vctrl}
C {devices/lab_pin.sym} 960 -360 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -700 0 0 {name=MV10 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {devices/lab_pin.sym} 1080 -700 0 0 {name=l97 lab=tankp}
C {devices/lab_pin.sym} 1120 -730 0 1 {name=l98 lab=vctrl}
C {devices/lab_pin.sym} 1120 -670 0 1 {name=l99 lab=vctrl}
C {devices/lab_pin.sym} 1120 -700 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -360 0 0 {name=MV11 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {devices/lab_pin.sym} 1080 -360 0 0 {name=l101 lab=tankn}
C {devices/lab_pin.sym} 1120 -390 0 1 {name=l102 lab=vctrl}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l103 lab=vctrl}
C {devices/lab_pin.sym} 1120 -360 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -700 0 0 {name=MV12 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {devices/lab_pin.sym} 1240 -700 0 0 {name=l105 lab=tankp}
C {devices/lab_pin.sym} 1280 -730 0 1 {name=l106 lab=vctrl}
C {devices/lab_pin.sym} 1280 -670 0 1 {name=l107 lab=vctrl}
C {devices/lab_pin.sym} 1280 -700 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -360 0 0 {name=MV13 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {devices/lab_pin.sym} 1240 -360 0 0 {name=l109 lab=tankn}
C {devices/lab_pin.sym} 1280 -390 0 1 {name=l110 lab=vctrl}
C {devices/lab_pin.sym} 1280 -330 0 1 {name=l111 lab=vctrl}
C {devices/lab_pin.sym} 1280 -360 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -700 0 0 {name=MV14 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {devices/lab_pin.sym} 1400 -700 0 0 {name=l113 lab=tankp}
C {devices/lab_pin.sym} 1440 -730 0 1 {name=l114 lab=vctrl}
C {devices/lab_pin.sym} 1440 -670 0 1 {name=l115 lab=vctrl}
C {devices/lab_pin.sym} 1440 -700 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -360 0 0 {name=MV15 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {devices/lab_pin.sym} 1400 -360 0 0 {name=l117 lab=tankn}
C {devices/lab_pin.sym} 1440 -390 0 1 {name=l118 lab=vctrl}
C {devices/lab_pin.sym} 1440 -330 0 1 {name=l119 lab=vctrl}
C {devices/lab_pin.sym} 1440 -360 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -700 0 0 {name=MV16 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {devices/lab_pin.sym} 1560 -700 0 0 {name=l121 lab=tankp}
C {devices/lab_pin.sym} 1600 -730 0 1 {name=l122 lab=vctrl}
C {devices/lab_pin.sym} 1600 -670 0 1 {name=l123 lab=vctrl}
C {devices/lab_pin.sym} 1600 -700 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -360 0 0 {name=MV17 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {devices/lab_pin.sym} 1560 -360 0 0 {name=l125 lab=tankn}
C {devices/lab_pin.sym} 1600 -390 0 1 {name=l126 lab=vctrl}
C {devices/lab_pin.sym} 1600 -330 0 1 {name=l127 lab=vctrl}
C {devices/lab_pin.sym} 1600 -360 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 -700 0 0 {name=MV18 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {devices/lab_pin.sym} 1720 -700 0 0 {name=l129 lab=tankp}
C {devices/lab_pin.sym} 1760 -730 0 1 {name=l130 lab=vctrl}
C {devices/lab_pin.sym} 1760 -670 0 1 {name=l131 lab=vctrl}
C {devices/lab_pin.sym} 1760 -700 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 -360 0 0 {name=MV19 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {devices/lab_pin.sym} 1720 -360 0 0 {name=l133 lab=tankn}
C {devices/lab_pin.sym} 1760 -390 0 1 {name=l134 lab=vctrl}
C {devices/lab_pin.sym} 1760 -330 0 1 {name=l135 lab=vctrl}
C {devices/lab_pin.sym} 1760 -360 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -540 0 0 {name=MV20 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {devices/lab_pin.sym} 280 -540 0 0 {name=l137 lab=tankp}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l138 lab=vctrl}
C {devices/lab_pin.sym} 320 -510 0 1 {name=l139 lab=vctrl}
C {devices/lab_pin.sym} 320 -540 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=MV21 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l141 lab=tankn}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l142 lab=vctrl}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l143 lab=vctrl}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -540 0 0 {name=MV22 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {devices/lab_pin.sym} 440 -540 0 0 {name=l145 lab=tankp}
C {devices/lab_pin.sym} 480 -570 0 1 {name=l146 lab=vctrl}
C {devices/lab_pin.sym} 480 -510 0 1 {name=l147 lab=vctrl}
C {devices/lab_pin.sym} 480 -540 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -200 0 0 {name=MV23 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {devices/lab_pin.sym} 440 -200 0 0 {name=l149 lab=tankn}
C {devices/lab_pin.sym} 480 -230 0 1 {name=l150 lab=vctrl}
C {devices/lab_pin.sym} 480 -170 0 1 {name=l151 lab=vctrl}
C {devices/lab_pin.sym} 480 -200 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -540 0 0 {name=MV24 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {devices/lab_pin.sym} 600 -540 0 0 {name=l153 lab=tankp}
C {devices/lab_pin.sym} 640 -570 0 1 {name=l154 lab=vctrl}
C {devices/lab_pin.sym} 640 -510 0 1 {name=l155 lab=vctrl}
C {devices/lab_pin.sym} 640 -540 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -200 0 0 {name=MV25 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {devices/lab_pin.sym} 600 -200 0 0 {name=l157 lab=tankn}
C {devices/lab_pin.sym} 640 -230 0 1 {name=l158 lab=vctrl}
C {devices/lab_pin.sym} 640 -170 0 1 {name=l159 lab=vctrl}
C {devices/lab_pin.sym} 640 -200 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -540 0 0 {name=MV26 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {devices/lab_pin.sym} 760 -540 0 0 {name=l161 lab=tankp}
C {devices/lab_pin.sym} 800 -570 0 1 {name=l162 lab=vctrl}
C {devices/lab_pin.sym} 800 -510 0 1 {name=l163 lab=vctrl}
C {devices/lab_pin.sym} 800 -540 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -200 0 0 {name=MV27 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {devices/lab_pin.sym} 760 -200 0 0 {name=l165 lab=tankn}
C {devices/lab_pin.sym} 800 -230 0 1 {name=l166 lab=vctrl}
C {devices/lab_pin.sym} 800 -170 0 1 {name=l167 lab=vctrl}
C {devices/lab_pin.sym} 800 -200 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -540 0 0 {name=MV28 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {devices/lab_pin.sym} 920 -540 0 0 {name=l169 lab=tankp}
C {devices/lab_pin.sym} 960 -570 0 1 {name=l170 lab=vctrl}
C {devices/lab_pin.sym} 960 -510 0 1 {name=l171 lab=vctrl}
C {devices/lab_pin.sym} 960 -540 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -200 0 0 {name=MV29 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l173 lab=tankn}
C {devices/lab_pin.sym} 960 -230 0 1 {name=l174 lab=vctrl}
C {devices/lab_pin.sym} 960 -170 0 1 {name=l175 lab=vctrl}
C {devices/lab_pin.sym} 960 -200 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -540 0 0 {name=MV30 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {devices/lab_pin.sym} 1080 -540 0 0 {name=l177 lab=tankp}
C {devices/lab_pin.sym} 1120 -570 0 1 {name=l178 lab=vctrl}
C {devices/lab_pin.sym} 1120 -510 0 1 {name=l179 lab=vctrl}
C {devices/lab_pin.sym} 1120 -540 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -200 0 0 {name=MV31 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l181 lab=tankn}
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l182 lab=vctrl}
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l183 lab=vctrl}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -540 0 0 {name=MV32 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {devices/lab_pin.sym} 1240 -540 0 0 {name=l185 lab=tankp}
C {devices/lab_pin.sym} 1280 -570 0 1 {name=l186 lab=vctrl}
C {devices/lab_pin.sym} 1280 -510 0 1 {name=l187 lab=vctrl}
C {devices/lab_pin.sym} 1280 -540 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -200 0 0 {name=MV33 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {devices/lab_pin.sym} 1240 -200 0 0 {name=l189 lab=tankn}
C {devices/lab_pin.sym} 1280 -230 0 1 {name=l190 lab=vctrl}
C {devices/lab_pin.sym} 1280 -170 0 1 {name=l191 lab=vctrl}
C {devices/lab_pin.sym} 1280 -200 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -540 0 0 {name=MV34 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {devices/lab_pin.sym} 1400 -540 0 0 {name=l193 lab=tankp}
C {devices/lab_pin.sym} 1440 -570 0 1 {name=l194 lab=vctrl}
C {devices/lab_pin.sym} 1440 -510 0 1 {name=l195 lab=vctrl}
C {devices/lab_pin.sym} 1440 -540 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -200 0 0 {name=MV35 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {devices/lab_pin.sym} 1400 -200 0 0 {name=l197 lab=tankn}
C {devices/lab_pin.sym} 1440 -230 0 1 {name=l198 lab=vctrl}
C {devices/lab_pin.sym} 1440 -170 0 1 {name=l199 lab=vctrl}
C {devices/lab_pin.sym} 1440 -200 0 1 {name=l200 lab=vss}
T {binary bank, LSB cap 5.93u square, switch 24u} -1000 0 0 0 0.3 0.3 {}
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
C {sg13g2_pr/cap_cmim.sym} -850 150 0 0 {name=C0 model=cap_cmim w=5.93e-6 l=5.93e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -850 120 0 1 {name=l209 lab=tankp}
C {devices/lab_pin.sym} -850 180 0 1 {name=l210 lab=bank0p}
C {sg13g2_pr/cap_cmim.sym} -700 150 0 0 {name=C1 model=cap_cmim w=5.93e-6 l=5.93e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -700 120 0 1 {name=l211 lab=tankn}
C {devices/lab_pin.sym} -700 180 0 1 {name=l212 lab=bank0n}
C {sg13g2_pr/sg13_lv_nmos.sym} -850 300 0 0 {name=MB2 l=0.13u w=24u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/cap_cmim.sym} -400 150 0 0 {name=C2 model=cap_cmim w=5.93e-6 l=11.86e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 120 0 1 {name=l229 lab=tankp}
C {devices/lab_pin.sym} -400 180 0 1 {name=l230 lab=bank1p}
C {sg13g2_pr/cap_cmim.sym} -250 150 0 0 {name=C3 model=cap_cmim w=5.93e-6 l=11.86e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -250 120 0 1 {name=l231 lab=tankn}
C {devices/lab_pin.sym} -250 180 0 1 {name=l232 lab=bank1n}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 300 0 0 {name=MB6 l=0.13u w=48u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/cap_cmim.sym} 50 150 0 0 {name=C4 model=cap_cmim w=11.86e-6 l=11.86e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 50 120 0 1 {name=l249 lab=tankp}
C {devices/lab_pin.sym} 50 180 0 1 {name=l250 lab=bank2p}
C {sg13g2_pr/cap_cmim.sym} 200 150 0 0 {name=C5 model=cap_cmim w=11.86e-6 l=11.86e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 120 0 1 {name=l251 lab=tankn}
C {devices/lab_pin.sym} 200 180 0 1 {name=l252 lab=bank2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 50 300 0 0 {name=MB10 l=0.13u w=96u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/cap_cmim.sym} 500 150 0 0 {name=C6 model=cap_cmim w=11.86e-6 l=23.72e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 120 0 1 {name=l269 lab=tankp}
C {devices/lab_pin.sym} 500 180 0 1 {name=l270 lab=bank3p}
C {sg13g2_pr/cap_cmim.sym} 650 150 0 0 {name=C7 model=cap_cmim w=11.86e-6 l=23.72e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 650 120 0 1 {name=l271 lab=tankn}
C {devices/lab_pin.sym} 650 180 0 1 {name=l272 lab=bank3n}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MB14 l=0.13u w=192u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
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
T {first written by tools/schematic-scripts} 0 -1200 0 0 0.3 0.3 {}
