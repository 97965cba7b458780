v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -400 -340 0 0 {name=p4 lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l1 lab=n1}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=qb}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l5 lab=x}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l7 lab=n1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l9 lab=x}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 lab=qb}
C {devices/lab_pin.sym} 20 230 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -200 0 0 {name=M4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -170 0 1 {name=l13 lab=y}
C {devices/lab_pin.sym} 230 -200 0 0 {name=l14 lab=clk}
C {devices/lab_pin.sym} 270 -230 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 270 -200 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -30 0 1 {name=l17 lab=y}
C {devices/lab_pin.sym} 230 0 0 0 {name=l18 lab=x}
C {devices/lab_pin.sym} 270 30 0 1 {name=l19 lab=n2}
C {devices/lab_pin.sym} 270 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 200 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 170 0 1 {name=l21 lab=n2}
C {devices/lab_pin.sym} 230 200 0 0 {name=l22 lab=clk}
C {devices/lab_pin.sym} 270 230 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 270 200 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l25 lab=qb}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l26 lab=y}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l29 lab=qb}
C {devices/lab_pin.sym} 480 0 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 520 30 0 1 {name=l31 lab=n3}
C {devices/lab_pin.sym} 520 0 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=M9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 1 {name=l33 lab=n3}
C {devices/lab_pin.sym} 480 200 0 0 {name=l34 lab=y}
C {devices/lab_pin.sym} 520 230 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 520 200 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -100 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 -70 0 1 {name=l37 lab=qi}
C {devices/lab_pin.sym} 730 -100 0 0 {name=l38 lab=qb}
C {devices/lab_pin.sym} 770 -130 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 770 -100 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 100 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 70 0 1 {name=l41 lab=qi}
C {devices/lab_pin.sym} 730 100 0 0 {name=l42 lab=qb}
C {devices/lab_pin.sym} 770 130 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 770 100 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=M12 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l45 lab=q}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l46 lab=qi}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=M13 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l49 lab=q}
C {devices/lab_pin.sym} 980 100 0 0 {name=l50 lab=qi}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l52 lab=vss}
T {precharge x} -60 -300 0 0 0.2 0.2 {}
T {evaluate y} 190 -300 0 0 0.2 0.2 {}
T {hold qb, fed back} 440 -300 0 0 0.2 0.2 {}
T {buffer skewed for late rise} 740 -300 0 0 0.2 0.2 {}
