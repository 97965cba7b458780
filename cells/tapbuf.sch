v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=in}
C {devices/opin.sym} -400 -320 0 0 {name=p5 lab=out}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=aon}
T {ALWAYS-ON INVERTER} -60 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -440 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l3 lab=aon}
C {devices/lab_pin.sym} 20 -440 0 1 {name=l4 lab=vdd}
T {minimum, chain load} 60 -485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -340 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -340 0 0 {name=l5 lab=in}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l6 lab=aon}
C {devices/lab_pin.sym} 20 -310 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -340 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -440 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -440 0 0 {name=l9 lab=en}
C {devices/lab_pin.sym} 220 -470 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 220 -410 0 1 {name=l11 lab=enb}
C {devices/lab_pin.sym} 220 -440 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -340 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -340 0 0 {name=l13 lab=en}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l14 lab=enb}
C {devices/lab_pin.sym} 220 -310 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 220 -340 0 1 {name=l16 lab=vss}
T {GATE} 340 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -540 0 0 {name=M5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -540 0 0 {name=l17 lab=enb}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 420 -510 0 1 {name=l19 lab=gate_mid}
C {devices/lab_pin.sym} 420 -540 0 1 {name=l20 lab=vdd}
T {enb on top, no toggle when off} 460 -585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -440 0 0 {name=M6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -440 0 0 {name=l21 lab=aon}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l22 lab=gate_mid}
C {devices/lab_pin.sym} 420 -410 0 1 {name=l23 lab=gated}
C {devices/lab_pin.sym} 420 -440 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -340 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -340 0 0 {name=l25 lab=aon}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l26 lab=gated}
C {devices/lab_pin.sym} 420 -310 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 420 -340 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -340 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 -340 0 0 {name=l29 lab=enb}
C {devices/lab_pin.sym} 580 -370 0 1 {name=l30 lab=gated}
C {devices/lab_pin.sym} 580 -310 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 580 -340 0 1 {name=l32 lab=vss}
T {STARVED STAGE} 700 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -640 0 0 {name=M9 l=0.13u w=7.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -640 0 0 {name=l33 lab=vc}
C {devices/lab_pin.sym} 780 -670 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 780 -610 0 1 {name=l35 lab=starve_p}
C {devices/lab_pin.sym} 780 -640 0 1 {name=l36 lab=vdd}
T {one vc on both starving devices} 820 -685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -540 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -540 0 0 {name=l37 lab=gated}
C {devices/lab_pin.sym} 780 -570 0 1 {name=l38 lab=starve_p}
C {devices/lab_pin.sym} 780 -510 0 1 {name=l39 lab=slow}
C {devices/lab_pin.sym} 780 -540 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -440 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -440 0 0 {name=l41 lab=gated}
C {devices/lab_pin.sym} 780 -470 0 1 {name=l42 lab=slow}
C {devices/lab_pin.sym} 780 -410 0 1 {name=l43 lab=starve_n}
C {devices/lab_pin.sym} 780 -440 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -340 0 0 {name=M12 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -340 0 0 {name=l45 lab=vc}
C {devices/lab_pin.sym} 780 -370 0 1 {name=l46 lab=starve_n}
C {devices/lab_pin.sym} 780 -310 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 780 -340 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -220 0 0 {name=M36 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -220 0 0 {name=l49 lab=slow}
C {devices/lab_pin.sym} 780 -250 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 780 -190 0 1 {name=l51 lab=restored}
C {devices/lab_pin.sym} 780 -220 0 1 {name=l52 lab=vdd}
T {second stage doubles the range} 820 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -120 0 0 {name=M37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -120 0 0 {name=l53 lab=slow}
C {devices/lab_pin.sym} 780 -150 0 1 {name=l54 lab=restored}
C {devices/lab_pin.sym} 780 -90 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 780 -120 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 0 0 0 {name=M38 l=0.13u w=7.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 0 0 0 {name=l57 lab=vc}
C {devices/lab_pin.sym} 780 -30 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 780 30 0 1 {name=l59 lab=starve_p2}
C {devices/lab_pin.sym} 780 0 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 100 0 0 {name=M39 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 100 0 0 {name=l61 lab=restored}
C {devices/lab_pin.sym} 780 70 0 1 {name=l62 lab=starve_p2}
C {devices/lab_pin.sym} 780 130 0 1 {name=l63 lab=slow2}
C {devices/lab_pin.sym} 780 100 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 200 0 0 {name=M40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 200 0 0 {name=l65 lab=restored}
C {devices/lab_pin.sym} 780 170 0 1 {name=l66 lab=slow2}
C {devices/lab_pin.sym} 780 230 0 1 {name=l67 lab=starve_n2}
C {devices/lab_pin.sym} 780 200 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 300 0 0 {name=M41 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 300 0 0 {name=l69 lab=vc}
C {devices/lab_pin.sym} 780 270 0 1 {name=l70 lab=starve_n2}
C {devices/lab_pin.sym} 780 330 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 780 300 0 1 {name=l72 lab=vss}
T {OUTPUT} 940 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -640 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -640 0 0 {name=l73 lab=slow2}
C {devices/lab_pin.sym} 1020 -670 0 1 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 1020 -610 0 1 {name=l75 lab=sharp}
C {devices/lab_pin.sym} 1020 -640 0 1 {name=l76 lab=vdd}
T {restores the starved edges} 1060 -685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -540 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -540 0 0 {name=l77 lab=slow2}
C {devices/lab_pin.sym} 1020 -570 0 1 {name=l78 lab=sharp}
C {devices/lab_pin.sym} 1020 -510 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1020 -540 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -440 0 0 {name=M32 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -440 0 0 {name=l81 lab=sharp}
C {devices/lab_pin.sym} 1020 -470 0 1 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 1020 -410 0 1 {name=l83 lab=drive}
C {devices/lab_pin.sym} 1020 -440 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -340 0 0 {name=M33 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -340 0 0 {name=l85 lab=sharp}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l86 lab=drive}
C {devices/lab_pin.sym} 1020 -310 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1020 -340 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -240 0 0 {name=M34 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -240 0 0 {name=l89 lab=drive}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 1020 -210 0 1 {name=l91 lab=out}
C {devices/lab_pin.sym} 1020 -240 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -140 0 0 {name=M35 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -140 0 0 {name=l93 lab=drive}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l94 lab=out}
C {devices/lab_pin.sym} 1020 -110 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1020 -140 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -640 0 0 {name=M15 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -640 0 0 {name=l97 lab=enb}
C {devices/lab_pin.sym} 1220 -670 0 1 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 1220 -610 0 1 {name=l99 lab=outb_mid}
C {devices/lab_pin.sym} 1220 -640 0 1 {name=l100 lab=vdd}
T {outb low when off} 1260 -685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -540 0 0 {name=M16 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -540 0 0 {name=l101 lab=out}
C {devices/lab_pin.sym} 1220 -570 0 1 {name=l102 lab=outb_mid}
C {devices/lab_pin.sym} 1220 -510 0 1 {name=l103 lab=outb}
C {devices/lab_pin.sym} 1220 -540 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -440 0 0 {name=M17 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -440 0 0 {name=l105 lab=out}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=l106 lab=outb}
C {devices/lab_pin.sym} 1220 -410 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1220 -440 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -440 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1340 -440 0 0 {name=l109 lab=enb}
C {devices/lab_pin.sym} 1380 -470 0 1 {name=l110 lab=outb}
C {devices/lab_pin.sym} 1380 -410 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1380 -440 0 1 {name=l112 lab=vss}
T {AVERAGING FILTERS} 1500 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 -600 0 0 {name=R1 w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1560 -630 0 1 {name=l113 lab=out}
C {devices/lab_pin.sym} 1560 -570 0 1 {name=l114 lab=avg_out}
T {25 k, 0.2 pF, 5 ns} 1620 -645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 -460 0 0 {name=C1 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -490 0 1 {name=l115 lab=avg_out}
C {devices/lab_pin.sym} 1560 -430 0 1 {name=l116 lab=vss}
C {sg13g2_pr/rppd.sym} 1720 -600 0 0 {name=R2 w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1720 -630 0 1 {name=l117 lab=outb}
C {devices/lab_pin.sym} 1720 -570 0 1 {name=l118 lab=avg_outb}
C {sg13g2_pr/cap_cmim.sym} 1720 -460 0 0 {name=C2 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -490 0 1 {name=l119 lab=avg_outb}
C {devices/lab_pin.sym} 1720 -430 0 1 {name=l120 lab=vss}
T {BIAS} -60 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 580 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 580 0 0 {name=l121 lab=enb}
C {devices/lab_pin.sym} 20 550 0 1 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 20 610 0 1 {name=l123 lab=bias_top}
C {devices/lab_pin.sym} 20 580 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/rppd.sym} 20 700 0 0 {name=R3 w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 670 0 1 {name=l125 lab=bias_top}
C {devices/lab_pin.sym} 20 730 0 1 {name=l126 lab=bias_r1}
C {sg13g2_pr/rppd.sym} 140 700 0 0 {name=R4 w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 140 670 0 1 {name=l127 lab=bias_r1}
C {devices/lab_pin.sym} 140 730 0 1 {name=l128 lab=bias_r2}
C {sg13g2_pr/rppd.sym} 260 700 0 0 {name=R5 w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 670 0 1 {name=l129 lab=bias_r2}
C {devices/lab_pin.sym} 260 730 0 1 {name=l130 lab=bias_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=M20 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 840 0 0 {name=l131 lab=bias_n}
C {devices/lab_pin.sym} 20 810 0 1 {name=l132 lab=bias_n}
C {devices/lab_pin.sym} 20 870 0 1 {name=l133 lab=vss}
C {devices/lab_pin.sym} 20 840 0 1 {name=l134 lab=vss}
T {about 6 uA} 60 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 840 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 140 840 0 0 {name=l135 lab=enb}
C {devices/lab_pin.sym} 180 810 0 1 {name=l136 lab=bias_n}
C {devices/lab_pin.sym} 180 870 0 1 {name=l137 lab=vss}
C {devices/lab_pin.sym} 180 840 0 1 {name=l138 lab=vss}
T {bias off with en low} 220 795 0 0 0.2 0.2 {}
T {INTEGRATOR} 500 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 580 0 0 {name=M22 l=2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 580 0 0 {name=l139 lab=mirror}
C {devices/lab_pin.sym} 580 550 0 1 {name=l140 lab=vdd}
C {devices/lab_pin.sym} 580 610 0 1 {name=l141 lab=mirror}
C {devices/lab_pin.sym} 580 580 0 1 {name=l142 lab=vdd}
T {balance near mid-range vc} 620 535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 580 0 0 {name=M23 l=2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 580 0 0 {name=l143 lab=mirror}
C {devices/lab_pin.sym} 780 550 0 1 {name=l144 lab=vdd}
C {devices/lab_pin.sym} 780 610 0 1 {name=l145 lab=vc}
C {devices/lab_pin.sym} 780 580 0 1 {name=l146 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 700 0 0 {name=M24 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 700 0 0 {name=l147 lab=avg_outb}
C {devices/lab_pin.sym} 580 670 0 1 {name=l148 lab=mirror}
C {devices/lab_pin.sym} 580 730 0 1 {name=l149 lab=source}
C {devices/lab_pin.sym} 580 700 0 1 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 700 0 0 {name=M25 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 700 0 0 {name=l151 lab=avg_out}
C {devices/lab_pin.sym} 780 670 0 1 {name=l152 lab=vc}
C {devices/lab_pin.sym} 780 730 0 1 {name=l153 lab=source}
C {devices/lab_pin.sym} 780 700 0 1 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 920 0 0 {name=M26 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 920 0 0 {name=l159 lab=bias_n}
C {devices/lab_pin.sym} 580 890 0 1 {name=l160 lab=source}
C {devices/lab_pin.sym} 580 950 0 1 {name=l161 lab=vss}
C {devices/lab_pin.sym} 580 920 0 1 {name=l162 lab=vss}
T {one tail, 1:1 with the bias diode} 620 875 0 0 0.2 0.2 {}
T {long pair on one tail, so that no tail mismatch turns into offset} 820 655 0 0 0.2 0.2 {}
T {PRESET} 1000 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1060 560 0 0 {name=R8 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1060 530 0 1 {name=l167 lab=vc}
C {devices/lab_pin.sym} 1060 590 0 1 {name=l168 lab=vc_hold}
T {zero for damping} 1120 515 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1060 700 0 0 {name=C3 model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 670 0 1 {name=l169 lab=vc_hold}
C {devices/lab_pin.sym} 1060 730 0 1 {name=l170 lab=vss}
T {integrator 0.5 pF} 1120 655 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1240 700 0 0 {name=C4 model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 670 0 1 {name=l171 lab=preset}
C {devices/lab_pin.sym} 1240 730 0 1 {name=l172 lab=vss}
T {charged to vdd while off} 1300 655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 880 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 880 0 0 {name=l173 lab=enb}
C {devices/lab_pin.sym} 1080 850 0 1 {name=l174 lab=vc}
C {devices/lab_pin.sym} 1080 910 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 1080 880 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 880 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 880 0 0 {name=l177 lab=en}
C {devices/lab_pin.sym} 1260 850 0 1 {name=l178 lab=vdd}
C {devices/lab_pin.sym} 1260 910 0 1 {name=l179 lab=preset}
C {devices/lab_pin.sym} 1260 880 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 700 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 700 0 0 {name=l181 lab=en}
C {devices/lab_pin.sym} 1440 670 0 1 {name=l182 lab=vc_hold}
C {devices/lab_pin.sym} 1440 730 0 1 {name=l183 lab=preset}
C {devices/lab_pin.sym} 1440 700 0 1 {name=l184 lab=vss}
T {charge share sets vc} 1480 655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 880 0 0 {name=M31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 880 0 0 {name=l185 lab=enb}
C {devices/lab_pin.sym} 1440 850 0 1 {name=l186 lab=preset}
C {devices/lab_pin.sym} 1440 910 0 1 {name=l187 lab=vc_hold}
C {devices/lab_pin.sym} 1440 880 0 1 {name=l188 lab=vdd}
