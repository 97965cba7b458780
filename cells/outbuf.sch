v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=in}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=iref}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=obias0}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=obias1}
C {devices/ipin.sym} -400 -280 0 0 {name=p7 lab=seg0}
C {devices/ipin.sym} -400 -260 0 0 {name=p8 lab=seg1}
C {devices/ipin.sym} -400 -240 0 0 {name=p9 lab=seg2}
C {devices/ipin.sym} -400 -220 0 0 {name=p10 lab=seg3}
C {devices/opin.sym} -400 -200 0 0 {name=p11 lab=pad}
T {BIAS} -60 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -520 0 0 {name=M1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -520 0 0 {name=l1 lab=iref}
C {devices/lab_pin.sym} 20 -550 0 1 {name=l2 lab=iref}
C {devices/lab_pin.sym} 20 -490 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -520 0 1 {name=l4 lab=vss}
T {20 uA in} 60 -565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -520 0 0 {name=M2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 140 -520 0 0 {name=l5 lab=iref}
C {devices/lab_pin.sym} 180 -550 0 1 {name=l6 lab=bias_p}
C {devices/lab_pin.sym} 180 -490 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 180 -520 0 1 {name=l8 lab=vss}
T {low 10 uA} 220 -565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -520 0 0 {name=M3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 300 -520 0 0 {name=l9 lab=iref}
C {devices/lab_pin.sym} 340 -550 0 1 {name=l10 lab=tap0}
C {devices/lab_pin.sym} 340 -490 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 340 -520 0 1 {name=l12 lab=vss}
T {medium +10 uA} 380 -565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -620 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 300 -620 0 0 {name=l13 lab=obias0}
C {devices/lab_pin.sym} 340 -650 0 1 {name=l14 lab=bias_p}
C {devices/lab_pin.sym} 340 -590 0 1 {name=l15 lab=tap0}
C {devices/lab_pin.sym} 340 -620 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -520 0 0 {name=M5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 -520 0 0 {name=l17 lab=iref}
C {devices/lab_pin.sym} 500 -550 0 1 {name=l18 lab=tap1}
C {devices/lab_pin.sym} 500 -490 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 500 -520 0 1 {name=l20 lab=vss}
T {high +20 uA} 540 -565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -620 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 -620 0 0 {name=l21 lab=obias1}
C {devices/lab_pin.sym} 500 -650 0 1 {name=l22 lab=bias_p}
C {devices/lab_pin.sym} 500 -590 0 1 {name=l23 lab=tap1}
C {devices/lab_pin.sym} 500 -620 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -780 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 -780 0 0 {name=l25 lab=bias_p}
C {devices/lab_pin.sym} 180 -810 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 180 -750 0 1 {name=l27 lab=bias_p}
C {devices/lab_pin.sym} 180 -780 0 1 {name=l28 lab=vdd}
T {vbp for the nor pull-ups} 220 -825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -780 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -780 0 0 {name=l29 lab=bias_p}
C {devices/lab_pin.sym} 660 -810 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 660 -750 0 1 {name=l31 lab=bias_n}
C {devices/lab_pin.sym} 660 -780 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -620 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -620 0 0 {name=l33 lab=bias_n}
C {devices/lab_pin.sym} 660 -650 0 1 {name=l34 lab=bias_n}
C {devices/lab_pin.sym} 660 -590 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 660 -620 0 1 {name=l36 lab=vss}
T {vbn for the nand pull-downs} 700 -665 0 0 0.2 0.2 {}
T {INPUT BUFFER} 840 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -780 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 880 -780 0 0 {name=l37 lab=in}
C {devices/lab_pin.sym} 920 -810 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 920 -750 0 1 {name=l39 lab=in_b}
C {devices/lab_pin.sym} 920 -780 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -680 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 880 -680 0 0 {name=l41 lab=in}
C {devices/lab_pin.sym} 920 -710 0 1 {name=l42 lab=in_b}
C {devices/lab_pin.sym} 920 -650 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 920 -680 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -780 0 0 {name=M12 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 -780 0 0 {name=l45 lab=in_b}
C {devices/lab_pin.sym} 1080 -810 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1080 -750 0 1 {name=l47 lab=data}
C {devices/lab_pin.sym} 1080 -780 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -680 0 0 {name=M13 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 -680 0 0 {name=l49 lab=in_b}
C {devices/lab_pin.sym} 1080 -710 0 1 {name=l50 lab=data}
C {devices/lab_pin.sym} 1080 -650 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1080 -680 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -780 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1200 -780 0 0 {name=l53 lab=seg0}
C {devices/lab_pin.sym} 1240 -810 0 1 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1240 -750 0 1 {name=l55 lab=seg0_b}
C {devices/lab_pin.sym} 1240 -780 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -680 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1200 -680 0 0 {name=l57 lab=seg0}
C {devices/lab_pin.sym} 1240 -710 0 1 {name=l58 lab=seg0_b}
C {devices/lab_pin.sym} 1240 -650 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1240 -680 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -780 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 -780 0 0 {name=l61 lab=seg1}
C {devices/lab_pin.sym} 1400 -810 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 1400 -750 0 1 {name=l63 lab=seg1_b}
C {devices/lab_pin.sym} 1400 -780 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -680 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 -680 0 0 {name=l65 lab=seg1}
C {devices/lab_pin.sym} 1400 -710 0 1 {name=l66 lab=seg1_b}
C {devices/lab_pin.sym} 1400 -650 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1400 -680 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -780 0 0 {name=M18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -780 0 0 {name=l69 lab=seg2}
C {devices/lab_pin.sym} 1560 -810 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 1560 -750 0 1 {name=l71 lab=seg2_b}
C {devices/lab_pin.sym} 1560 -780 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 -680 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -680 0 0 {name=l73 lab=seg2}
C {devices/lab_pin.sym} 1560 -710 0 1 {name=l74 lab=seg2_b}
C {devices/lab_pin.sym} 1560 -650 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1560 -680 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -780 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 -780 0 0 {name=l77 lab=seg3}
C {devices/lab_pin.sym} 1720 -810 0 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 1720 -750 0 1 {name=l79 lab=seg3_b}
C {devices/lab_pin.sym} 1720 -780 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -680 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 -680 0 0 {name=l81 lab=seg3}
C {devices/lab_pin.sym} 1720 -710 0 1 {name=l82 lab=seg3_b}
C {devices/lab_pin.sym} 1720 -650 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1720 -680 0 1 {name=l84 lab=vss}
T {SEGMENT 0} -60 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M22 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l85 lab=data}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l87 lab=gate_p0}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l88 lab=vdd}
T {fast turn-off} 60 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -300 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 -300 0 0 {name=l89 lab=seg0}
C {devices/lab_pin.sym} 180 -330 0 1 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 180 -270 0 1 {name=l91 lab=gate_p0}
C {devices/lab_pin.sym} 180 -300 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -180 0 0 {name=M24 l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l93 lab=data}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l94 lab=gate_p0}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l95 lab=nand0_a}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=M25 l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l97 lab=seg0}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l98 lab=nand0_a}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l99 lab=nand0_b}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=M26 l=0.13u w=7.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 20 0 0 {name=l101 lab=bias_n}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l102 lab=nand0_b}
C {devices/lab_pin.sym} 20 50 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 20 20 0 1 {name=l104 lab=vss}
T {starved turn-on} 60 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -300 0 0 {name=M27 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 360 -300 0 0 {name=l105 lab=bias_p}
C {devices/lab_pin.sym} 400 -330 0 1 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 400 -270 0 1 {name=l107 lab=nor0_b}
C {devices/lab_pin.sym} 400 -300 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -200 0 0 {name=M28 l=0.13u w=8.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 360 -200 0 0 {name=l109 lab=seg0_b}
C {devices/lab_pin.sym} 400 -230 0 1 {name=l110 lab=nor0_b}
C {devices/lab_pin.sym} 400 -170 0 1 {name=l111 lab=nor0_a}
C {devices/lab_pin.sym} 400 -200 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -100 0 0 {name=M29 l=0.13u w=8.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 360 -100 0 0 {name=l113 lab=data}
C {devices/lab_pin.sym} 400 -130 0 1 {name=l114 lab=nor0_a}
C {devices/lab_pin.sym} 400 -70 0 1 {name=l115 lab=gate_n0}
C {devices/lab_pin.sym} 400 -100 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 20 0 0 {name=M30 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 20 0 0 {name=l117 lab=data}
C {devices/lab_pin.sym} 400 -10 0 1 {name=l118 lab=gate_n0}
C {devices/lab_pin.sym} 400 50 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 400 20 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 20 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 20 0 0 {name=l121 lab=seg0_b}
C {devices/lab_pin.sym} 560 -10 0 1 {name=l122 lab=gate_n0}
C {devices/lab_pin.sym} 560 50 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 560 20 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -200 0 0 {name=M32 l=0.13u w=17u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -200 0 0 {name=l125 lab=gate_p0}
C {devices/lab_pin.sym} 780 -230 0 1 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 780 -170 0 1 {name=l127 lab=pad}
C {devices/lab_pin.sym} 780 -200 0 1 {name=l128 lab=vdd}
T {7.8u / 17u per segment} 820 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -60 0 0 {name=M33 l=0.13u w=7.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -60 0 0 {name=l129 lab=gate_n0}
C {devices/lab_pin.sym} 780 -90 0 1 {name=l130 lab=pad}
C {devices/lab_pin.sym} 780 -30 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 780 -60 0 1 {name=l132 lab=vss}
T {SEGMENT 1} 1040 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -300 0 0 {name=M34 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l133 lab=data}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l135 lab=gate_p1}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -300 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 -300 0 0 {name=l137 lab=seg1}
C {devices/lab_pin.sym} 1280 -330 0 1 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 1280 -270 0 1 {name=l139 lab=gate_p1}
C {devices/lab_pin.sym} 1280 -300 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -180 0 0 {name=M36 l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 -180 0 0 {name=l141 lab=data}
C {devices/lab_pin.sym} 1120 -210 0 1 {name=l142 lab=gate_p1}
C {devices/lab_pin.sym} 1120 -150 0 1 {name=l143 lab=nand1_a}
C {devices/lab_pin.sym} 1120 -180 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -80 0 0 {name=M37 l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 -80 0 0 {name=l145 lab=seg1}
C {devices/lab_pin.sym} 1120 -110 0 1 {name=l146 lab=nand1_a}
C {devices/lab_pin.sym} 1120 -50 0 1 {name=l147 lab=nand1_b}
C {devices/lab_pin.sym} 1120 -80 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 20 0 0 {name=M38 l=0.13u w=7.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 20 0 0 {name=l149 lab=bias_n}
C {devices/lab_pin.sym} 1120 -10 0 1 {name=l150 lab=nand1_b}
C {devices/lab_pin.sym} 1120 50 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 1120 20 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -300 0 0 {name=M39 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -300 0 0 {name=l153 lab=bias_p}
C {devices/lab_pin.sym} 1500 -330 0 1 {name=l154 lab=vdd}
C {devices/lab_pin.sym} 1500 -270 0 1 {name=l155 lab=nor1_b}
C {devices/lab_pin.sym} 1500 -300 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -200 0 0 {name=M40 l=0.13u w=8.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -200 0 0 {name=l157 lab=seg1_b}
C {devices/lab_pin.sym} 1500 -230 0 1 {name=l158 lab=nor1_b}
C {devices/lab_pin.sym} 1500 -170 0 1 {name=l159 lab=nor1_a}
C {devices/lab_pin.sym} 1500 -200 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -100 0 0 {name=M41 l=0.13u w=8.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -100 0 0 {name=l161 lab=data}
C {devices/lab_pin.sym} 1500 -130 0 1 {name=l162 lab=nor1_a}
C {devices/lab_pin.sym} 1500 -70 0 1 {name=l163 lab=gate_n1}
C {devices/lab_pin.sym} 1500 -100 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 20 0 0 {name=M42 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 20 0 0 {name=l165 lab=data}
C {devices/lab_pin.sym} 1500 -10 0 1 {name=l166 lab=gate_n1}
C {devices/lab_pin.sym} 1500 50 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 1500 20 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 20 0 0 {name=M43 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 20 0 0 {name=l169 lab=seg1_b}
C {devices/lab_pin.sym} 1660 -10 0 1 {name=l170 lab=gate_n1}
C {devices/lab_pin.sym} 1660 50 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 1660 20 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -200 0 0 {name=M44 l=0.13u w=17u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 -200 0 0 {name=l173 lab=gate_p1}
C {devices/lab_pin.sym} 1880 -230 0 1 {name=l174 lab=vdd}
C {devices/lab_pin.sym} 1880 -170 0 1 {name=l175 lab=pad}
C {devices/lab_pin.sym} 1880 -200 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -60 0 0 {name=M45 l=0.13u w=7.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 -60 0 0 {name=l177 lab=gate_n1}
C {devices/lab_pin.sym} 1880 -90 0 1 {name=l178 lab=pad}
C {devices/lab_pin.sym} 1880 -30 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 1880 -60 0 1 {name=l180 lab=vss}
T {SEGMENT 2} 2140 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -300 0 0 {name=M46 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 -300 0 0 {name=l181 lab=data}
C {devices/lab_pin.sym} 2220 -330 0 1 {name=l182 lab=vdd}
C {devices/lab_pin.sym} 2220 -270 0 1 {name=l183 lab=gate_p2}
C {devices/lab_pin.sym} 2220 -300 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 -300 0 0 {name=M47 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2340 -300 0 0 {name=l185 lab=seg2}
C {devices/lab_pin.sym} 2380 -330 0 1 {name=l186 lab=vdd}
C {devices/lab_pin.sym} 2380 -270 0 1 {name=l187 lab=gate_p2}
C {devices/lab_pin.sym} 2380 -300 0 1 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -180 0 0 {name=M48 l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 -180 0 0 {name=l189 lab=data}
C {devices/lab_pin.sym} 2220 -210 0 1 {name=l190 lab=gate_p2}
C {devices/lab_pin.sym} 2220 -150 0 1 {name=l191 lab=nand2_a}
C {devices/lab_pin.sym} 2220 -180 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -80 0 0 {name=M49 l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 -80 0 0 {name=l193 lab=seg2}
C {devices/lab_pin.sym} 2220 -110 0 1 {name=l194 lab=nand2_a}
C {devices/lab_pin.sym} 2220 -50 0 1 {name=l195 lab=nand2_b}
C {devices/lab_pin.sym} 2220 -80 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 20 0 0 {name=M50 l=0.13u w=7.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 20 0 0 {name=l197 lab=bias_n}
C {devices/lab_pin.sym} 2220 -10 0 1 {name=l198 lab=nand2_b}
C {devices/lab_pin.sym} 2220 50 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 2220 20 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 -300 0 0 {name=M51 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2560 -300 0 0 {name=l201 lab=bias_p}
C {devices/lab_pin.sym} 2600 -330 0 1 {name=l202 lab=vdd}
C {devices/lab_pin.sym} 2600 -270 0 1 {name=l203 lab=nor2_b}
C {devices/lab_pin.sym} 2600 -300 0 1 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 -200 0 0 {name=M52 l=0.13u w=8.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2560 -200 0 0 {name=l205 lab=seg2_b}
C {devices/lab_pin.sym} 2600 -230 0 1 {name=l206 lab=nor2_b}
C {devices/lab_pin.sym} 2600 -170 0 1 {name=l207 lab=nor2_a}
C {devices/lab_pin.sym} 2600 -200 0 1 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 -100 0 0 {name=M53 l=0.13u w=8.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2560 -100 0 0 {name=l209 lab=data}
C {devices/lab_pin.sym} 2600 -130 0 1 {name=l210 lab=nor2_a}
C {devices/lab_pin.sym} 2600 -70 0 1 {name=l211 lab=gate_n2}
C {devices/lab_pin.sym} 2600 -100 0 1 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 20 0 0 {name=M54 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2560 20 0 0 {name=l213 lab=data}
C {devices/lab_pin.sym} 2600 -10 0 1 {name=l214 lab=gate_n2}
C {devices/lab_pin.sym} 2600 50 0 1 {name=l215 lab=vss}
C {devices/lab_pin.sym} 2600 20 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 20 0 0 {name=M55 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 20 0 0 {name=l217 lab=seg2_b}
C {devices/lab_pin.sym} 2760 -10 0 1 {name=l218 lab=gate_n2}
C {devices/lab_pin.sym} 2760 50 0 1 {name=l219 lab=vss}
C {devices/lab_pin.sym} 2760 20 0 1 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 -200 0 0 {name=M56 l=0.13u w=17u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2940 -200 0 0 {name=l221 lab=gate_p2}
C {devices/lab_pin.sym} 2980 -230 0 1 {name=l222 lab=vdd}
C {devices/lab_pin.sym} 2980 -170 0 1 {name=l223 lab=pad}
C {devices/lab_pin.sym} 2980 -200 0 1 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 -60 0 0 {name=M57 l=0.13u w=7.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2940 -60 0 0 {name=l225 lab=gate_n2}
C {devices/lab_pin.sym} 2980 -90 0 1 {name=l226 lab=pad}
C {devices/lab_pin.sym} 2980 -30 0 1 {name=l227 lab=vss}
C {devices/lab_pin.sym} 2980 -60 0 1 {name=l228 lab=vss}
T {SEGMENT 3} 3240 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -300 0 0 {name=M58 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3280 -300 0 0 {name=l229 lab=data}
C {devices/lab_pin.sym} 3320 -330 0 1 {name=l230 lab=vdd}
C {devices/lab_pin.sym} 3320 -270 0 1 {name=l231 lab=gate_p3}
C {devices/lab_pin.sym} 3320 -300 0 1 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3460 -300 0 0 {name=M59 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3440 -300 0 0 {name=l233 lab=seg3}
C {devices/lab_pin.sym} 3480 -330 0 1 {name=l234 lab=vdd}
C {devices/lab_pin.sym} 3480 -270 0 1 {name=l235 lab=gate_p3}
C {devices/lab_pin.sym} 3480 -300 0 1 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -180 0 0 {name=M60 l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3280 -180 0 0 {name=l237 lab=data}
C {devices/lab_pin.sym} 3320 -210 0 1 {name=l238 lab=gate_p3}
C {devices/lab_pin.sym} 3320 -150 0 1 {name=l239 lab=nand3_a}
C {devices/lab_pin.sym} 3320 -180 0 1 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -80 0 0 {name=M61 l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3280 -80 0 0 {name=l241 lab=seg3}
C {devices/lab_pin.sym} 3320 -110 0 1 {name=l242 lab=nand3_a}
C {devices/lab_pin.sym} 3320 -50 0 1 {name=l243 lab=nand3_b}
C {devices/lab_pin.sym} 3320 -80 0 1 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 20 0 0 {name=M62 l=0.13u w=7.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3280 20 0 0 {name=l245 lab=bias_n}
C {devices/lab_pin.sym} 3320 -10 0 1 {name=l246 lab=nand3_b}
C {devices/lab_pin.sym} 3320 50 0 1 {name=l247 lab=vss}
C {devices/lab_pin.sym} 3320 20 0 1 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 -300 0 0 {name=M63 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3660 -300 0 0 {name=l249 lab=bias_p}
C {devices/lab_pin.sym} 3700 -330 0 1 {name=l250 lab=vdd}
C {devices/lab_pin.sym} 3700 -270 0 1 {name=l251 lab=nor3_b}
C {devices/lab_pin.sym} 3700 -300 0 1 {name=l252 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 -200 0 0 {name=M64 l=0.13u w=8.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3660 -200 0 0 {name=l253 lab=seg3_b}
C {devices/lab_pin.sym} 3700 -230 0 1 {name=l254 lab=nor3_b}
C {devices/lab_pin.sym} 3700 -170 0 1 {name=l255 lab=nor3_a}
C {devices/lab_pin.sym} 3700 -200 0 1 {name=l256 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 -100 0 0 {name=M65 l=0.13u w=8.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3660 -100 0 0 {name=l257 lab=data}
C {devices/lab_pin.sym} 3700 -130 0 1 {name=l258 lab=nor3_a}
C {devices/lab_pin.sym} 3700 -70 0 1 {name=l259 lab=gate_n3}
C {devices/lab_pin.sym} 3700 -100 0 1 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3680 20 0 0 {name=M66 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3660 20 0 0 {name=l261 lab=data}
C {devices/lab_pin.sym} 3700 -10 0 1 {name=l262 lab=gate_n3}
C {devices/lab_pin.sym} 3700 50 0 1 {name=l263 lab=vss}
C {devices/lab_pin.sym} 3700 20 0 1 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 20 0 0 {name=M67 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 20 0 0 {name=l265 lab=seg3_b}
C {devices/lab_pin.sym} 3860 -10 0 1 {name=l266 lab=gate_n3}
C {devices/lab_pin.sym} 3860 50 0 1 {name=l267 lab=vss}
C {devices/lab_pin.sym} 3860 20 0 1 {name=l268 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4060 -200 0 0 {name=M68 l=0.13u w=17u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4040 -200 0 0 {name=l269 lab=gate_p3}
C {devices/lab_pin.sym} 4080 -230 0 1 {name=l270 lab=vdd}
C {devices/lab_pin.sym} 4080 -170 0 1 {name=l271 lab=pad}
C {devices/lab_pin.sym} 4080 -200 0 1 {name=l272 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4060 -60 0 0 {name=M69 l=0.13u w=7.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4040 -60 0 0 {name=l273 lab=gate_n3}
C {devices/lab_pin.sym} 4080 -90 0 1 {name=l274 lab=pad}
C {devices/lab_pin.sym} 4080 -30 0 1 {name=l275 lab=vss}
C {devices/lab_pin.sym} 4080 -60 0 1 {name=l276 lab=vss}
T {first written by tools/schematic-scripts} 0 -1200 0 0 0.3 0.3 {}
