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
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -200 0 0 {name=M32 l=0.13u w=18u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -200 0 0 {name=l125 lab=gate_p0}
C {devices/lab_pin.sym} 780 -230 0 1 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 780 -170 0 1 {name=l127 lab=pad}
C {devices/lab_pin.sym} 780 -200 0 1 {name=l128 lab=vdd}
T {8.3u / 18u per segment} 820 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -60 0 0 {name=M33 l=0.13u w=8.3u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -200 0 0 {name=M44 l=0.13u w=18u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 -200 0 0 {name=l173 lab=gate_p1}
C {devices/lab_pin.sym} 1880 -230 0 1 {name=l174 lab=vdd}
C {devices/lab_pin.sym} 1880 -170 0 1 {name=l175 lab=pad}
C {devices/lab_pin.sym} 1880 -200 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -60 0 0 {name=M45 l=0.13u w=8.3u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 -200 0 0 {name=M56 l=0.13u w=18u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2940 -200 0 0 {name=l221 lab=gate_p2}
C {devices/lab_pin.sym} 2980 -230 0 1 {name=l222 lab=vdd}
C {devices/lab_pin.sym} 2980 -170 0 1 {name=l223 lab=pad}
C {devices/lab_pin.sym} 2980 -200 0 1 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 -60 0 0 {name=M57 l=0.13u w=8.3u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 4060 -200 0 0 {name=M68 l=0.13u w=18u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4040 -200 0 0 {name=l269 lab=gate_p3}
C {devices/lab_pin.sym} 4080 -230 0 1 {name=l270 lab=vdd}
C {devices/lab_pin.sym} 4080 -170 0 1 {name=l271 lab=pad}
C {devices/lab_pin.sym} 4080 -200 0 1 {name=l272 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4060 -60 0 0 {name=M69 l=0.13u w=8.3u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4040 -60 0 0 {name=l273 lab=gate_n3}
C {devices/lab_pin.sym} 4080 -90 0 1 {name=l274 lab=pad}
C {devices/lab_pin.sym} 4080 -30 0 1 {name=l275 lab=vss}
C {devices/lab_pin.sym} 4080 -60 0 1 {name=l276 lab=vss}
T {FINE TRIM} -60 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 620 0 0 {name=M70 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 620 0 0 {name=l701 lab=vt}
C {devices/lab_pin.sym} 20 590 0 1 {name=l702 lab=vdd}
C {devices/lab_pin.sym} 20 650 0 1 {name=l703 lab=trim_p}
C {devices/lab_pin.sym} 20 620 0 1 {name=l704 lab=vdd}
T {vt up: in_b rises later, falls sooner} 60 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=M71 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 720 0 0 {name=l705 lab=in}
C {devices/lab_pin.sym} 20 690 0 1 {name=l706 lab=trim_p}
C {devices/lab_pin.sym} 20 750 0 1 {name=l707 lab=in_b}
C {devices/lab_pin.sym} 20 720 0 1 {name=l708 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=M72 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 840 0 0 {name=l709 lab=in}
C {devices/lab_pin.sym} 20 810 0 1 {name=l710 lab=in_b}
C {devices/lab_pin.sym} 20 870 0 1 {name=l711 lab=trim_n}
C {devices/lab_pin.sym} 20 840 0 1 {name=l712 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 940 0 0 {name=M73 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 940 0 0 {name=l713 lab=vt}
C {devices/lab_pin.sym} 20 910 0 1 {name=l714 lab=trim_n}
C {devices/lab_pin.sym} 20 970 0 1 {name=l715 lab=vss}
C {devices/lab_pin.sym} 20 940 0 1 {name=l716 lab=vss}
T {half the input inverter, about +-2 % at 1244.16 MHz} 60 985 0 0 0.2 0.2 {}
T {PAD SENSE} 440 520 0 0 0.2 0.2 {}
T {the pad itself, since a replica on segment 0's gates missed the driver's own skew} 500 555 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 640 0 0 {name=R1 w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 610 0 1 {name=l717 lab=pad}
C {devices/lab_pin.sym} 700 670 0 1 {name=l718 lab=average}
C {sg13g2_pr/cap_cmim.sym} 700 780 0 0 {name=C1 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 750 0 1 {name=l719 lab=average}
C {devices/lab_pin.sym} 700 810 0 1 {name=l720 lab=vss}
T {25 k, 0.2 pF} 760 695 0 0 0.2 0.2 {}
T {MID-RANGE REFERENCE} 940 520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 620 0 0 {name=R2 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 590 0 1 {name=l721 lab=vdd}
C {devices/lab_pin.sym} 1000 650 0 1 {name=l722 lab=mid}
C {sg13g2_pr/rppd.sym} 1000 740 0 0 {name=R3 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 710 0 1 {name=l723 lab=mid}
C {devices/lab_pin.sym} 1000 770 0 1 {name=l724 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1140 740 0 0 {name=C2 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 710 0 1 {name=l725 lab=mid}
C {devices/lab_pin.sym} 1140 770 0 1 {name=l726 lab=vss}
T {vdd/2, also the restart level, stiff enough to reset vt within the pulse} 1060 575 0 0 0.2 0.2 {}
T {TRIM INTEGRATOR} 1340 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 620 0 0 {name=M79 l=2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 620 0 0 {name=l727 lab=omirror}
C {devices/lab_pin.sym} 1420 590 0 1 {name=l728 lab=vdd}
C {devices/lab_pin.sym} 1420 650 0 1 {name=l729 lab=omirror}
C {devices/lab_pin.sym} 1420 620 0 1 {name=l730 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 620 0 0 {name=M80 l=2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 620 0 0 {name=l731 lab=omirror}
C {devices/lab_pin.sym} 1620 590 0 1 {name=l732 lab=vdd}
C {devices/lab_pin.sym} 1620 650 0 1 {name=l733 lab=vt}
C {devices/lab_pin.sym} 1620 620 0 1 {name=l734 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 740 0 0 {name=M77 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 740 0 0 {name=l735 lab=mid}
C {devices/lab_pin.sym} 1420 710 0 1 {name=l736 lab=omirror}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l737 lab=otail}
C {devices/lab_pin.sym} 1420 740 0 1 {name=l738 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 740 0 0 {name=M78 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 740 0 0 {name=l739 lab=average}
C {devices/lab_pin.sym} 1620 710 0 1 {name=l740 lab=vt}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l741 lab=otail}
C {devices/lab_pin.sym} 1620 740 0 1 {name=l742 lab=vss}
T {long pair on one tail} 1660 695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 860 0 0 {name=M76 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 860 0 0 {name=l743 lab=iref}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l744 lab=otail}
C {devices/lab_pin.sym} 1420 890 0 1 {name=l745 lab=vss}
C {devices/lab_pin.sym} 1420 860 0 1 {name=l746 lab=vss}
T {about 3 uA, so the trim is slow} 1460 815 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 900 0 0 {name=C3 model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 870 0 1 {name=l747 lab=vt}
C {devices/lab_pin.sym} 1600 930 0 1 {name=l748 lab=vss}
T {0.5 pF} 1660 855 0 0 0.2 0.2 {}
T {RESTART ON A RATE CHANGE} -60 1120 0 0 0.2 0.2 {}
T {every rate change moves obias0 or obias1, and vt is tied to mid} 0 1150 0 0 0.2 0.2 {}
T {while a line and its delayed copy differ} 0 1175 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1260 0 0 {name=R4 w=0.5e-6 l=160e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1230 0 1 {name=l749 lab=obias0}
C {devices/lab_pin.sym} 0 1290 0 1 {name=l750 lab=late0}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=C4 model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1370 0 1 {name=l751 lab=late0}
C {devices/lab_pin.sym} 0 1430 0 1 {name=l752 lab=vss}
T {90 k, 0.5 pF, about 30 ns} 60 1215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1260 0 0 {name=M81 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 1260 0 0 {name=l753 lab=obias0}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l754 lab=vdd}
C {devices/lab_pin.sym} 220 1290 0 1 {name=l755 lab=obias0_b}
C {devices/lab_pin.sym} 220 1260 0 1 {name=l756 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1360 0 0 {name=M82 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 1360 0 0 {name=l757 lab=obias0}
C {devices/lab_pin.sym} 220 1330 0 1 {name=l758 lab=obias0_b}
C {devices/lab_pin.sym} 220 1390 0 1 {name=l759 lab=vss}
C {devices/lab_pin.sym} 220 1360 0 1 {name=l760 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1260 0 0 {name=M83 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 1260 0 0 {name=l761 lab=late0}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l762 lab=vdd}
C {devices/lab_pin.sym} 420 1290 0 1 {name=l763 lab=late0_b}
C {devices/lab_pin.sym} 420 1260 0 1 {name=l764 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1360 0 0 {name=M84 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 1360 0 0 {name=l765 lab=late0}
C {devices/lab_pin.sym} 420 1330 0 1 {name=l766 lab=late0_b}
C {devices/lab_pin.sym} 420 1390 0 1 {name=l767 lab=vss}
C {devices/lab_pin.sym} 420 1360 0 1 {name=l768 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1260 0 0 {name=M85 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 1260 0 0 {name=l769 lab=late0_b}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l770 lab=vdd}
C {devices/lab_pin.sym} 620 1290 0 1 {name=l771 lab=late0_s}
C {devices/lab_pin.sym} 620 1260 0 1 {name=l772 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1360 0 0 {name=M86 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 1360 0 0 {name=l773 lab=late0_b}
C {devices/lab_pin.sym} 620 1330 0 1 {name=l774 lab=late0_s}
C {devices/lab_pin.sym} 620 1390 0 1 {name=l775 lab=vss}
C {devices/lab_pin.sym} 620 1360 0 1 {name=l776 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1260 0 0 {name=M87 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 1260 0 0 {name=l777 lab=obias0}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l778 lab=vt}
C {devices/lab_pin.sym} 820 1290 0 1 {name=l779 lab=rise0}
C {devices/lab_pin.sym} 820 1260 0 1 {name=l780 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1360 0 0 {name=M88 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 1360 0 0 {name=l781 lab=late0_b}
C {devices/lab_pin.sym} 820 1330 0 1 {name=l782 lab=rise0}
C {devices/lab_pin.sym} 820 1390 0 1 {name=l783 lab=mid}
C {devices/lab_pin.sym} 820 1360 0 1 {name=l784 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1260 0 0 {name=M89 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1260 0 0 {name=l785 lab=obias0_b}
C {devices/lab_pin.sym} 1020 1230 0 1 {name=l786 lab=vt}
C {devices/lab_pin.sym} 1020 1290 0 1 {name=l787 lab=fall0}
C {devices/lab_pin.sym} 1020 1260 0 1 {name=l788 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1360 0 0 {name=M90 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1360 0 0 {name=l789 lab=late0_s}
C {devices/lab_pin.sym} 1020 1330 0 1 {name=l790 lab=fall0}
C {devices/lab_pin.sym} 1020 1390 0 1 {name=l791 lab=mid}
C {devices/lab_pin.sym} 1020 1360 0 1 {name=l792 lab=vss}
C {sg13g2_pr/rppd.sym} 1300 1260 0 0 {name=R5 w=0.5e-6 l=160e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 1230 0 1 {name=l793 lab=obias1}
C {devices/lab_pin.sym} 1300 1290 0 1 {name=l794 lab=late1}
C {sg13g2_pr/cap_cmim.sym} 1300 1400 0 0 {name=C5 model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1370 0 1 {name=l795 lab=late1}
C {devices/lab_pin.sym} 1300 1430 0 1 {name=l796 lab=vss}
T {90 k, 0.5 pF, about 30 ns} 1360 1215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1260 0 0 {name=M91 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 1260 0 0 {name=l797 lab=obias1}
C {devices/lab_pin.sym} 1520 1230 0 1 {name=l798 lab=vdd}
C {devices/lab_pin.sym} 1520 1290 0 1 {name=l799 lab=obias1_b}
C {devices/lab_pin.sym} 1520 1260 0 1 {name=l800 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1360 0 0 {name=M92 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 1360 0 0 {name=l801 lab=obias1}
C {devices/lab_pin.sym} 1520 1330 0 1 {name=l802 lab=obias1_b}
C {devices/lab_pin.sym} 1520 1390 0 1 {name=l803 lab=vss}
C {devices/lab_pin.sym} 1520 1360 0 1 {name=l804 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1260 0 0 {name=M93 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 1260 0 0 {name=l805 lab=late1}
C {devices/lab_pin.sym} 1720 1230 0 1 {name=l806 lab=vdd}
C {devices/lab_pin.sym} 1720 1290 0 1 {name=l807 lab=late1_b}
C {devices/lab_pin.sym} 1720 1260 0 1 {name=l808 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1360 0 0 {name=M94 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 1360 0 0 {name=l809 lab=late1}
C {devices/lab_pin.sym} 1720 1330 0 1 {name=l810 lab=late1_b}
C {devices/lab_pin.sym} 1720 1390 0 1 {name=l811 lab=vss}
C {devices/lab_pin.sym} 1720 1360 0 1 {name=l812 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1260 0 0 {name=M95 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1880 1260 0 0 {name=l813 lab=late1_b}
C {devices/lab_pin.sym} 1920 1230 0 1 {name=l814 lab=vdd}
C {devices/lab_pin.sym} 1920 1290 0 1 {name=l815 lab=late1_s}
C {devices/lab_pin.sym} 1920 1260 0 1 {name=l816 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1360 0 0 {name=M96 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1880 1360 0 0 {name=l817 lab=late1_b}
C {devices/lab_pin.sym} 1920 1330 0 1 {name=l818 lab=late1_s}
C {devices/lab_pin.sym} 1920 1390 0 1 {name=l819 lab=vss}
C {devices/lab_pin.sym} 1920 1360 0 1 {name=l820 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1260 0 0 {name=M97 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 1260 0 0 {name=l821 lab=obias1}
C {devices/lab_pin.sym} 2120 1230 0 1 {name=l822 lab=vt}
C {devices/lab_pin.sym} 2120 1290 0 1 {name=l823 lab=rise1}
C {devices/lab_pin.sym} 2120 1260 0 1 {name=l824 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1360 0 0 {name=M98 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 1360 0 0 {name=l825 lab=late1_b}
C {devices/lab_pin.sym} 2120 1330 0 1 {name=l826 lab=rise1}
C {devices/lab_pin.sym} 2120 1390 0 1 {name=l827 lab=mid}
C {devices/lab_pin.sym} 2120 1360 0 1 {name=l828 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1260 0 0 {name=M99 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 1260 0 0 {name=l829 lab=obias1_b}
C {devices/lab_pin.sym} 2320 1230 0 1 {name=l830 lab=vt}
C {devices/lab_pin.sym} 2320 1290 0 1 {name=l831 lab=fall1}
C {devices/lab_pin.sym} 2320 1260 0 1 {name=l832 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1360 0 0 {name=M100 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 1360 0 0 {name=l833 lab=late1_s}
C {devices/lab_pin.sym} 2320 1330 0 1 {name=l834 lab=fall1}
C {devices/lab_pin.sym} 2320 1390 0 1 {name=l835 lab=mid}
C {devices/lab_pin.sym} 2320 1360 0 1 {name=l836 lab=vss}
T {PAD HOLD} 2700 520 0 0 0.2 0.2 {}
T {weak, on only with every segment off} 2760 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 620 0 0 {name=M101 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2740 620 0 0 {name=l837 lab=seg0_b}
C {devices/lab_pin.sym} 2780 590 0 1 {name=l838 lab=pad}
C {devices/lab_pin.sym} 2780 650 0 1 {name=l839 lab=hold1}
C {devices/lab_pin.sym} 2780 620 0 1 {name=l840 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 720 0 0 {name=M102 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2740 720 0 0 {name=l841 lab=seg1_b}
C {devices/lab_pin.sym} 2780 690 0 1 {name=l842 lab=hold1}
C {devices/lab_pin.sym} 2780 750 0 1 {name=l843 lab=hold2}
C {devices/lab_pin.sym} 2780 720 0 1 {name=l844 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 820 0 0 {name=M103 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2740 820 0 0 {name=l845 lab=seg2_b}
C {devices/lab_pin.sym} 2780 790 0 1 {name=l846 lab=hold2}
C {devices/lab_pin.sym} 2780 850 0 1 {name=l847 lab=hold3}
C {devices/lab_pin.sym} 2780 820 0 1 {name=l848 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 920 0 0 {name=M104 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2740 920 0 0 {name=l849 lab=seg3_b}
C {devices/lab_pin.sym} 2780 890 0 1 {name=l850 lab=hold3}
C {devices/lab_pin.sym} 2780 950 0 1 {name=l851 lab=vss}
C {devices/lab_pin.sym} 2780 920 0 1 {name=l852 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1480 0 0 {name=M105 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 1480 0 0 {name=l1001 lab=obias0_b}
C {devices/lab_pin.sym} 820 1450 0 1 {name=l1002 lab=rise0_p}
C {devices/lab_pin.sym} 820 1510 0 1 {name=l1003 lab=vt}
C {devices/lab_pin.sym} 820 1480 0 1 {name=l1004 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1580 0 0 {name=M106 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 1580 0 0 {name=l1005 lab=late0_s}
C {devices/lab_pin.sym} 820 1550 0 1 {name=l1006 lab=mid}
C {devices/lab_pin.sym} 820 1610 0 1 {name=l1007 lab=rise0_p}
C {devices/lab_pin.sym} 820 1580 0 1 {name=l1008 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1480 0 0 {name=M107 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1480 0 0 {name=l1009 lab=obias0}
C {devices/lab_pin.sym} 1020 1450 0 1 {name=l1010 lab=fall0_p}
C {devices/lab_pin.sym} 1020 1510 0 1 {name=l1011 lab=vt}
C {devices/lab_pin.sym} 1020 1480 0 1 {name=l1012 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1580 0 0 {name=M108 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1580 0 0 {name=l1013 lab=late0_b}
C {devices/lab_pin.sym} 1020 1550 0 1 {name=l1014 lab=mid}
C {devices/lab_pin.sym} 1020 1610 0 1 {name=l1015 lab=fall0_p}
C {devices/lab_pin.sym} 1020 1580 0 1 {name=l1016 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1480 0 0 {name=M109 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 1480 0 0 {name=l1017 lab=obias1_b}
C {devices/lab_pin.sym} 2120 1450 0 1 {name=l1018 lab=rise1_p}
C {devices/lab_pin.sym} 2120 1510 0 1 {name=l1019 lab=vt}
C {devices/lab_pin.sym} 2120 1480 0 1 {name=l1020 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1580 0 0 {name=M110 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 1580 0 0 {name=l1021 lab=late1_s}
C {devices/lab_pin.sym} 2120 1550 0 1 {name=l1022 lab=mid}
C {devices/lab_pin.sym} 2120 1610 0 1 {name=l1023 lab=rise1_p}
C {devices/lab_pin.sym} 2120 1580 0 1 {name=l1024 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1480 0 0 {name=M111 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 1480 0 0 {name=l1025 lab=obias1}
C {devices/lab_pin.sym} 2320 1450 0 1 {name=l1026 lab=fall1_p}
C {devices/lab_pin.sym} 2320 1510 0 1 {name=l1027 lab=vt}
C {devices/lab_pin.sym} 2320 1480 0 1 {name=l1028 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1580 0 0 {name=M112 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 1580 0 0 {name=l1029 lab=late1_b}
C {devices/lab_pin.sym} 2320 1550 0 1 {name=l1030 lab=mid}
C {devices/lab_pin.sym} 2320 1610 0 1 {name=l1031 lab=fall1_p}
C {devices/lab_pin.sym} 2320 1580 0 1 {name=l1032 lab=vdd}
T {a PMOS pair beside each NMOS pair, since NMOS alone barely passes vdd/2 at 1.14 V} 0 1200 0 0 0.2 0.2 {}
