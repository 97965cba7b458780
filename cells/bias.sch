v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=en}
C {devices/opin.sym} -400 -340 0 0 {name=p4 lab=vmid}
C {devices/opin.sym} -400 -320 0 0 {name=p5 lab=iref_cp}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=iref_vco}
C {devices/opin.sym} -400 -280 0 0 {name=p7 lab=iref_div}
C {devices/opin.sym} -400 -260 0 0 {name=p8 lab=iref_out}
T {MIRROR AND REFERENCE} -60 -160 0 0 0.4 0.4 {}
T {master, fb held at 4/9 vdd} 60 -60 0 0 0.2 0.2 {}
T {20 uA outputs, within 1.6 % from 0.3 to 0.8 V} 320 -60 0 0 0.2 0.2 {}
T {2 pF, dominant pole} 1420 -60 0 0 0.2 0.2 {}
T {26.7k, same width as the lpf resistor} 60 240 0 0 0.2 0.2 {}
T {AMPLIFIER} 240 460 0 0 0.4 0.4 {}
T {loads at 1/8 of the mirror W/L, no systematic offset} 620 560 0 0 0.2 0.2 {}
T {2.5 uA a side} 300 880 0 0 0.2 0.2 {}
T {tail 5 uA, copied from the reference} 620 1070 0 0 0.2 0.2 {}
T {START-UP} 1140 460 0 0 0.4 0.4 {}
T {sense 5 uA against a 1 uA pull-down} 1160 880 0 0 0.2 0.2 {}
T {kick into nbias} 1760 680 0 0 0.2 0.2 {}
T {ENABLE} 1740 -160 0 0 0.4 0.4 {}
T {en low: mirror gates to vdd, tail and divider off} 2080 240 0 0 0.2 0.2 {}
T {DIVIDERS} 2640 -160 0 0 0.4 0.4 {}
T {vref = 4/9 vdd, 33.3k units, 4 uA} 2700 120 0 0 0.2 0.2 {}
T {vmid = vdd/2, always on, 67k source} 2700 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=pbias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=fb}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M2 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=pbias}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=iref_cp}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=M3 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 540 0 0 0 {name=l10 lab=pbias}
C {devices/lab_pin.sym} 580 30 0 1 {name=l11 lab=iref_vco}
C {devices/lab_pin.sym} 580 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 0 0 0 {name=M4 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 840 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 800 0 0 0 {name=l14 lab=pbias}
C {devices/lab_pin.sym} 840 30 0 1 {name=l15 lab=iref_div}
C {devices/lab_pin.sym} 840 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=M5 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l18 lab=pbias}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l19 lab=iref_out}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1380 0 0 0 {name=C1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -30 0 1 {name=l21 lab=pbias}
C {devices/lab_pin.sym} 1380 30 0 1 {name=l22 lab=vdd}
C {sg13g2_pr/rppd.sym} 20 180 0 0 {name=R1 w=1e-6 l=51.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 150 0 1 {name=l23 lab=fb}
C {devices/lab_pin.sym} 20 210 0 1 {name=l24 lab=rref}
C {sg13g2_pr/rppd.sym} 20 300 0 0 {name=R2 w=1e-6 l=51.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 270 0 1 {name=l25 lab=rref}
C {devices/lab_pin.sym} 20 330 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=M6 l=2u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 280 600 0 0 {name=l28 lab=load}
C {devices/lab_pin.sym} 320 630 0 1 {name=l29 lab=load}
C {devices/lab_pin.sym} 320 600 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 600 0 0 {name=M7 l=2u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 570 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 540 600 0 0 {name=l32 lab=load}
C {devices/lab_pin.sym} 580 630 0 1 {name=l33 lab=pbias}
C {devices/lab_pin.sym} 580 600 0 1 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=M8 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 1 {name=l35 lab=load}
C {devices/lab_pin.sym} 280 800 0 0 {name=l36 lab=fb}
C {devices/lab_pin.sym} 320 830 0 1 {name=l37 lab=tail}
C {devices/lab_pin.sym} 320 800 0 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 800 0 0 {name=M9 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 770 0 1 {name=l39 lab=pbias}
C {devices/lab_pin.sym} 540 800 0 0 {name=l40 lab=vref}
C {devices/lab_pin.sym} 580 830 0 1 {name=l41 lab=tail}
C {devices/lab_pin.sym} 580 800 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1000 0 0 {name=M10 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 970 0 1 {name=l43 lab=tail}
C {devices/lab_pin.sym} 540 1000 0 0 {name=l44 lab=nbias}
C {devices/lab_pin.sym} 580 1030 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 580 1000 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 600 0 0 {name=M11 l=2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 840 570 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 800 600 0 0 {name=l48 lab=pbias}
C {devices/lab_pin.sym} 840 630 0 1 {name=l49 lab=nbias}
C {devices/lab_pin.sym} 840 600 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1000 0 0 {name=M12 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 840 970 0 1 {name=l51 lab=nbias}
C {devices/lab_pin.sym} 800 1000 0 0 {name=l52 lab=nbias}
C {devices/lab_pin.sym} 840 1030 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 840 1000 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M13 l=2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l56 lab=pbias}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l57 lab=sense}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=M14 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l59 lab=sense}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l60 lab=en}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 600 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 570 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1440 600 0 0 {name=l64 lab=en}
C {devices/lab_pin.sym} 1480 630 0 1 {name=l65 lab=sense}
C {devices/lab_pin.sym} 1480 600 0 1 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 600 0 0 {name=M16 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1740 570 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1700 600 0 0 {name=l68 lab=sense}
C {devices/lab_pin.sym} 1740 630 0 1 {name=l69 lab=nbias}
C {devices/lab_pin.sym} 1740 600 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l72 lab=en}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l73 lab=enb}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 160 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l75 lab=enb}
C {devices/lab_pin.sym} 1780 160 0 0 {name=l76 lab=en}
C {devices/lab_pin.sym} 1820 190 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1820 160 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 0 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 -30 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 2040 0 0 0 {name=l80 lab=en}
C {devices/lab_pin.sym} 2080 30 0 1 {name=l81 lab=pbias}
C {devices/lab_pin.sym} 2080 0 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 160 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 130 0 1 {name=l83 lab=nbias}
C {devices/lab_pin.sym} 2040 160 0 0 {name=l84 lab=enb}
C {devices/lab_pin.sym} 2080 190 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 2080 160 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 160 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2340 130 0 1 {name=l87 lab=divbot}
C {devices/lab_pin.sym} 2300 160 0 0 {name=l88 lab=en}
C {devices/lab_pin.sym} 2340 190 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 2340 160 0 1 {name=l90 lab=vss}
C {sg13g2_pr/rppd.sym} 2700 40 0 0 {name=R3 w=0.5e-6 l=64.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2700 10 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 2700 70 0 1 {name=l92 lab=vref1}
C {sg13g2_pr/rppd.sym} 2860 40 0 0 {name=R4 w=0.5e-6 l=64.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2860 10 0 1 {name=l93 lab=vref1}
C {devices/lab_pin.sym} 2860 70 0 1 {name=l94 lab=vref2}
C {sg13g2_pr/rppd.sym} 3020 40 0 0 {name=R5 w=0.5e-6 l=64.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3020 10 0 1 {name=l95 lab=vref2}
C {devices/lab_pin.sym} 3020 70 0 1 {name=l96 lab=vref3}
C {sg13g2_pr/rppd.sym} 3180 40 0 0 {name=R6 w=0.5e-6 l=64.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3180 10 0 1 {name=l97 lab=vref3}
C {devices/lab_pin.sym} 3180 70 0 1 {name=l98 lab=vref4}
C {sg13g2_pr/rppd.sym} 3340 40 0 0 {name=R7 w=0.5e-6 l=64.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3340 10 0 1 {name=l99 lab=vref4}
C {devices/lab_pin.sym} 3340 70 0 1 {name=l100 lab=vref}
C {sg13g2_pr/rppd.sym} 3500 40 0 0 {name=R8 w=0.5e-6 l=64.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3500 10 0 1 {name=l101 lab=vref}
C {devices/lab_pin.sym} 3500 70 0 1 {name=l102 lab=vref6}
C {sg13g2_pr/rppd.sym} 3660 40 0 0 {name=R9 w=0.5e-6 l=64.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3660 10 0 1 {name=l103 lab=vref6}
C {devices/lab_pin.sym} 3660 70 0 1 {name=l104 lab=vref7}
C {sg13g2_pr/rppd.sym} 3820 40 0 0 {name=R10 w=0.5e-6 l=64.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3820 10 0 1 {name=l105 lab=vref7}
C {devices/lab_pin.sym} 3820 70 0 1 {name=l106 lab=vref8}
C {sg13g2_pr/rppd.sym} 3980 40 0 0 {name=R11 w=0.5e-6 l=64.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3980 10 0 1 {name=l107 lab=vref8}
C {devices/lab_pin.sym} 3980 70 0 1 {name=l108 lab=divbot}
C {sg13g2_pr/rppd.sym} 2700 640 0 0 {name=R12 w=0.5e-6 l=64.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2700 610 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 2700 670 0 1 {name=l110 lab=vmid1}
C {sg13g2_pr/rppd.sym} 2860 640 0 0 {name=R13 w=0.5e-6 l=64.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2860 610 0 1 {name=l111 lab=vmid1}
C {devices/lab_pin.sym} 2860 670 0 1 {name=l112 lab=vmid2}
C {sg13g2_pr/rppd.sym} 3020 640 0 0 {name=R14 w=0.5e-6 l=64.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3020 610 0 1 {name=l113 lab=vmid2}
C {devices/lab_pin.sym} 3020 670 0 1 {name=l114 lab=vmid3}
C {sg13g2_pr/rppd.sym} 3180 640 0 0 {name=R15 w=0.5e-6 l=64.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3180 610 0 1 {name=l115 lab=vmid3}
C {devices/lab_pin.sym} 3180 670 0 1 {name=l116 lab=vmid}
C {sg13g2_pr/rppd.sym} 3340 640 0 0 {name=R16 w=0.5e-6 l=64.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3340 610 0 1 {name=l117 lab=vmid}
C {devices/lab_pin.sym} 3340 670 0 1 {name=l118 lab=vmid5}
C {sg13g2_pr/rppd.sym} 3500 640 0 0 {name=R17 w=0.5e-6 l=64.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3500 610 0 1 {name=l119 lab=vmid5}
C {devices/lab_pin.sym} 3500 670 0 1 {name=l120 lab=vmid6}
C {sg13g2_pr/rppd.sym} 3660 640 0 0 {name=R18 w=0.5e-6 l=64.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3660 610 0 1 {name=l121 lab=vmid6}
C {devices/lab_pin.sym} 3660 670 0 1 {name=l122 lab=vmid7}
C {sg13g2_pr/rppd.sym} 3820 640 0 0 {name=R19 w=0.5e-6 l=64.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3820 610 0 1 {name=l123 lab=vmid7}
C {devices/lab_pin.sym} 3820 670 0 1 {name=l124 lab=vss}
