v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -800 -1000 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -800 -960 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -800 -920 0 0 {name=p3 lab=ref}
C {devices/ipin.sym} -800 -880 0 0 {name=p4 lab=fb}
C {devices/ipin.sym} -800 -840 0 0 {name=p5 lab=ext_clk}
C {devices/ipin.sym} -800 -800 0 0 {name=p6 lab=bypass}
C {devices/opin.sym} -800 -760 0 0 {name=p7 lab=up}
C {devices/opin.sym} -800 -720 0 0 {name=p8 lab=upb}
C {devices/opin.sym} -800 -680 0 0 {name=p9 lab=dn}
C {devices/opin.sym} -800 -640 0 0 {name=p10 lab=dnb}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 240 0 0 {name=Mbypassbp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 210 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -420 240 0 0 {name=l2 lab=bypass}
C {devices/lab_pin.sym} -380 270 0 1 {name=l3 lab=bypassb}
C {devices/lab_pin.sym} -380 240 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 360 0 0 {name=Mbypassbn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 330 0 1 {name=l5 lab=bypassb}
C {devices/lab_pin.sym} -420 360 0 0 {name=l6 lab=bypass}
C {devices/lab_pin.sym} -380 390 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -380 360 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 160 0 0 {name=Mfbselpa1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 130 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -220 160 0 0 {name=l10 lab=fb_buf}
C {devices/lab_pin.sym} -180 190 0 1 {name=l11 lab=fbsel_m}
C {devices/lab_pin.sym} -180 160 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 160 0 0 {name=Mfbselpa2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -100 130 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -140 160 0 0 {name=l14 lab=bypassb}
C {devices/lab_pin.sym} -100 190 0 1 {name=l15 lab=fbsel_m}
C {devices/lab_pin.sym} -100 160 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 240 0 0 {name=Mfbselpb1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 210 0 1 {name=l17 lab=fbsel_m}
C {devices/lab_pin.sym} -220 240 0 0 {name=l18 lab=ext_buf}
C {devices/lab_pin.sym} -180 270 0 1 {name=l19 lab=fbselb}
C {devices/lab_pin.sym} -180 240 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 240 0 0 {name=Mfbselpb2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -100 210 0 1 {name=l21 lab=fbsel_m}
C {devices/lab_pin.sym} -140 240 0 0 {name=l22 lab=bypass}
C {devices/lab_pin.sym} -100 270 0 1 {name=l23 lab=fbselb}
C {devices/lab_pin.sym} -100 240 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 360 0 0 {name=Mfbselna1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 330 0 1 {name=l25 lab=fbselb}
C {devices/lab_pin.sym} -220 360 0 0 {name=l26 lab=fb_buf}
C {devices/lab_pin.sym} -180 390 0 1 {name=l27 lab=fbsel_sa}
C {devices/lab_pin.sym} -180 360 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 440 0 0 {name=Mfbselna2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 410 0 1 {name=l29 lab=fbsel_sa}
C {devices/lab_pin.sym} -220 440 0 0 {name=l30 lab=bypassb}
C {devices/lab_pin.sym} -180 470 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} -180 440 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 360 0 0 {name=Mfbselnb1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -100 330 0 1 {name=l33 lab=fbselb}
C {devices/lab_pin.sym} -140 360 0 0 {name=l34 lab=ext_buf}
C {devices/lab_pin.sym} -100 390 0 1 {name=l35 lab=fbsel_sb}
C {devices/lab_pin.sym} -100 360 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 440 0 0 {name=Mfbselnb2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -100 410 0 1 {name=l37 lab=fbsel_sb}
C {devices/lab_pin.sym} -140 440 0 0 {name=l38 lab=bypass}
C {devices/lab_pin.sym} -100 470 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} -100 440 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=Mfbclkp l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} -20 240 0 0 {name=l42 lab=fbselb}
C {devices/lab_pin.sym} 20 270 0 1 {name=l43 lab=clk_dn}
C {devices/lab_pin.sym} 20 240 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=Mfbclkn l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l45 lab=clk_dn}
C {devices/lab_pin.sym} -20 360 0 0 {name=l46 lab=fbselb}
C {devices/lab_pin.sym} 20 390 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 20 360 0 1 {name=l48 lab=vss}
T {fb when bypass low} -200 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -440 0 0 {name=Mrefselpa1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -470 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} -220 -440 0 0 {name=l50 lab=ref_buf}
C {devices/lab_pin.sym} -180 -410 0 1 {name=l51 lab=refsel_m}
C {devices/lab_pin.sym} -180 -440 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -440 0 0 {name=Mrefselpa2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -100 -470 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} -140 -440 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} -100 -410 0 1 {name=l55 lab=refsel_m}
C {devices/lab_pin.sym} -100 -440 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -360 0 0 {name=Mrefselpb1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -390 0 1 {name=l57 lab=refsel_m}
C {devices/lab_pin.sym} -220 -360 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} -180 -330 0 1 {name=l59 lab=refselb}
C {devices/lab_pin.sym} -180 -360 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -360 0 0 {name=Mrefselpb2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -100 -390 0 1 {name=l61 lab=refsel_m}
C {devices/lab_pin.sym} -140 -360 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} -100 -330 0 1 {name=l63 lab=refselb}
C {devices/lab_pin.sym} -100 -360 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -240 0 0 {name=Mrefselna1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -270 0 1 {name=l65 lab=refselb}
C {devices/lab_pin.sym} -220 -240 0 0 {name=l66 lab=ref_buf}
C {devices/lab_pin.sym} -180 -210 0 1 {name=l67 lab=refsel_sa}
C {devices/lab_pin.sym} -180 -240 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -160 0 0 {name=Mrefselna2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -190 0 1 {name=l69 lab=refsel_sa}
C {devices/lab_pin.sym} -220 -160 0 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} -180 -130 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} -180 -160 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -240 0 0 {name=Mrefselnb1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -100 -270 0 1 {name=l73 lab=refselb}
C {devices/lab_pin.sym} -140 -240 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} -100 -210 0 1 {name=l75 lab=refsel_sb}
C {devices/lab_pin.sym} -100 -240 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -160 0 0 {name=Mrefselnb2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -100 -190 0 1 {name=l77 lab=refsel_sb}
C {devices/lab_pin.sym} -140 -160 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} -100 -130 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} -100 -160 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -360 0 0 {name=Mrefclkp l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -390 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} -20 -360 0 0 {name=l82 lab=refselb}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l83 lab=clk_up}
C {devices/lab_pin.sym} 20 -360 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -240 0 0 {name=Mrefclkn l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l85 lab=clk_up}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l86 lab=refselb}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l88 lab=vss}
T {same gate as the select, so ref and fb see equal delay} -200 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -440 0 0 {name=Mrinuppa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -470 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 180 -440 0 0 {name=l90 lab=clk_up}
C {devices/lab_pin.sym} 220 -410 0 1 {name=l91 lab=rinup_m}
C {devices/lab_pin.sym} 220 -440 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -360 0 0 {name=Mrinuppb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -390 0 1 {name=l93 lab=rinup_m}
C {devices/lab_pin.sym} 180 -360 0 0 {name=l94 lab=rst_arm}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l95 lab=rin_up}
C {devices/lab_pin.sym} 220 -360 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -240 0 0 {name=Mrinupna l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l97 lab=rin_up}
C {devices/lab_pin.sym} 180 -240 0 0 {name=l98 lab=clk_up}
C {devices/lab_pin.sym} 220 -210 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 220 -240 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -240 0 0 {name=Mrinupnb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 300 -270 0 1 {name=l101 lab=rin_up}
C {devices/lab_pin.sym} 260 -240 0 0 {name=l102 lab=rst_arm}
C {devices/lab_pin.sym} 300 -210 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 300 -240 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -440 0 0 {name=Mdisuppa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 380 -440 0 0 {name=l106 lab=disn_up}
C {devices/lab_pin.sym} 420 -410 0 1 {name=l107 lab=disup_m}
C {devices/lab_pin.sym} 420 -440 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -360 0 0 {name=Mdisuppb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -390 0 1 {name=l109 lab=disup_m}
C {devices/lab_pin.sym} 380 -360 0 0 {name=l110 lab=rin_up}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l111 lab=dis_up}
C {devices/lab_pin.sym} 420 -360 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -240 0 0 {name=Mdisupna l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l113 lab=dis_up}
C {devices/lab_pin.sym} 380 -240 0 0 {name=l114 lab=disn_up}
C {devices/lab_pin.sym} 420 -210 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 420 -240 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -240 0 0 {name=Mdisupnb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 -270 0 1 {name=l117 lab=dis_up}
C {devices/lab_pin.sym} 460 -240 0 0 {name=l118 lab=rin_up}
C {devices/lab_pin.sym} 500 -210 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 500 -240 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -440 0 0 {name=Mdisnuppa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 580 -440 0 0 {name=l122 lab=dis_up}
C {devices/lab_pin.sym} 620 -410 0 1 {name=l123 lab=disnup_m}
C {devices/lab_pin.sym} 620 -440 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -360 0 0 {name=Mdisnuppb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -390 0 1 {name=l125 lab=disnup_m}
C {devices/lab_pin.sym} 580 -360 0 0 {name=l126 lab=rst_arm}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l127 lab=disn_up}
C {devices/lab_pin.sym} 620 -360 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -240 0 0 {name=Mdisnupna l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l129 lab=disn_up}
C {devices/lab_pin.sym} 580 -240 0 0 {name=l130 lab=dis_up}
C {devices/lab_pin.sym} 620 -210 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 620 -240 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -240 0 0 {name=Mdisnupnb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 -270 0 1 {name=l133 lab=disn_up}
C {devices/lab_pin.sym} 660 -240 0 0 {name=l134 lab=rst_arm}
C {devices/lab_pin.sym} 700 -210 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 700 -240 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -440 0 0 {name=Mqnuppa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -470 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 780 -440 0 0 {name=l138 lab=clk_up}
C {devices/lab_pin.sym} 820 -410 0 1 {name=l139 lab=qnup_m}
C {devices/lab_pin.sym} 820 -440 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -440 0 0 {name=Mqnuppb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 900 -470 0 1 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 860 -440 0 0 {name=l142 lab=disn_up}
C {devices/lab_pin.sym} 900 -410 0 1 {name=l143 lab=qnup_m}
C {devices/lab_pin.sym} 900 -440 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -360 0 0 {name=Mqnuppc l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -390 0 1 {name=l145 lab=qnup_m}
C {devices/lab_pin.sym} 780 -360 0 0 {name=l146 lab=q_up}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l147 lab=qn_up}
C {devices/lab_pin.sym} 820 -360 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -240 0 0 {name=Mqnupna l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l149 lab=qn_up}
C {devices/lab_pin.sym} 780 -240 0 0 {name=l150 lab=clk_up}
C {devices/lab_pin.sym} 820 -210 0 1 {name=l151 lab=qnup_s}
C {devices/lab_pin.sym} 820 -240 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -160 0 0 {name=Mqnupnb l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -190 0 1 {name=l153 lab=qnup_s}
C {devices/lab_pin.sym} 780 -160 0 0 {name=l154 lab=disn_up}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 820 -160 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -240 0 0 {name=Mqnupnc l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 900 -270 0 1 {name=l157 lab=qn_up}
C {devices/lab_pin.sym} 860 -240 0 0 {name=l158 lab=q_up}
C {devices/lab_pin.sym} 900 -210 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 900 -240 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -440 0 0 {name=Mquppa l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -470 0 1 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 980 -440 0 0 {name=l162 lab=qn_up}
C {devices/lab_pin.sym} 1020 -410 0 1 {name=l163 lab=qup_m}
C {devices/lab_pin.sym} 1020 -440 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -360 0 0 {name=Mquppb l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -390 0 1 {name=l165 lab=qup_m}
C {devices/lab_pin.sym} 980 -360 0 0 {name=l166 lab=rst}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l167 lab=q_up}
C {devices/lab_pin.sym} 1020 -360 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -240 0 0 {name=Mqupna l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l169 lab=q_up}
C {devices/lab_pin.sym} 980 -240 0 0 {name=l170 lab=qn_up}
C {devices/lab_pin.sym} 1020 -210 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 1020 -240 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -240 0 0 {name=Mqupnb l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 -270 0 1 {name=l173 lab=q_up}
C {devices/lab_pin.sym} 1060 -240 0 0 {name=l174 lab=rst}
C {devices/lab_pin.sym} 1100 -210 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 1100 -240 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 160 0 0 {name=Mrindnpa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 130 0 1 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 180 160 0 0 {name=l178 lab=clk_dn}
C {devices/lab_pin.sym} 220 190 0 1 {name=l179 lab=rindn_m}
C {devices/lab_pin.sym} 220 160 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 240 0 0 {name=Mrindnpb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 210 0 1 {name=l181 lab=rindn_m}
C {devices/lab_pin.sym} 180 240 0 0 {name=l182 lab=rst_arm}
C {devices/lab_pin.sym} 220 270 0 1 {name=l183 lab=rin_dn}
C {devices/lab_pin.sym} 220 240 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 360 0 0 {name=Mrindnna l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 330 0 1 {name=l185 lab=rin_dn}
C {devices/lab_pin.sym} 180 360 0 0 {name=l186 lab=clk_dn}
C {devices/lab_pin.sym} 220 390 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 220 360 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 360 0 0 {name=Mrindnnb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 300 330 0 1 {name=l189 lab=rin_dn}
C {devices/lab_pin.sym} 260 360 0 0 {name=l190 lab=rst_arm}
C {devices/lab_pin.sym} 300 390 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 300 360 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 160 0 0 {name=Mdisdnpa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 130 0 1 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 380 160 0 0 {name=l194 lab=disn_dn}
C {devices/lab_pin.sym} 420 190 0 1 {name=l195 lab=disdn_m}
C {devices/lab_pin.sym} 420 160 0 1 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 240 0 0 {name=Mdisdnpb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 210 0 1 {name=l197 lab=disdn_m}
C {devices/lab_pin.sym} 380 240 0 0 {name=l198 lab=rin_dn}
C {devices/lab_pin.sym} 420 270 0 1 {name=l199 lab=dis_dn}
C {devices/lab_pin.sym} 420 240 0 1 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 360 0 0 {name=Mdisdnna l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 1 {name=l201 lab=dis_dn}
C {devices/lab_pin.sym} 380 360 0 0 {name=l202 lab=disn_dn}
C {devices/lab_pin.sym} 420 390 0 1 {name=l203 lab=vss}
C {devices/lab_pin.sym} 420 360 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 360 0 0 {name=Mdisdnnb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 330 0 1 {name=l205 lab=dis_dn}
C {devices/lab_pin.sym} 460 360 0 0 {name=l206 lab=rin_dn}
C {devices/lab_pin.sym} 500 390 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 500 360 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 160 0 0 {name=Mdisndnpa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 130 0 1 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 580 160 0 0 {name=l210 lab=dis_dn}
C {devices/lab_pin.sym} 620 190 0 1 {name=l211 lab=disndn_m}
C {devices/lab_pin.sym} 620 160 0 1 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 240 0 0 {name=Mdisndnpb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 210 0 1 {name=l213 lab=disndn_m}
C {devices/lab_pin.sym} 580 240 0 0 {name=l214 lab=rst_arm}
C {devices/lab_pin.sym} 620 270 0 1 {name=l215 lab=disn_dn}
C {devices/lab_pin.sym} 620 240 0 1 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 360 0 0 {name=Mdisndnna l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 330 0 1 {name=l217 lab=disn_dn}
C {devices/lab_pin.sym} 580 360 0 0 {name=l218 lab=dis_dn}
C {devices/lab_pin.sym} 620 390 0 1 {name=l219 lab=vss}
C {devices/lab_pin.sym} 620 360 0 1 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 360 0 0 {name=Mdisndnnb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 330 0 1 {name=l221 lab=disn_dn}
C {devices/lab_pin.sym} 660 360 0 0 {name=l222 lab=rst_arm}
C {devices/lab_pin.sym} 700 390 0 1 {name=l223 lab=vss}
C {devices/lab_pin.sym} 700 360 0 1 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 160 0 0 {name=Mqndnpa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 130 0 1 {name=l225 lab=vdd}
C {devices/lab_pin.sym} 780 160 0 0 {name=l226 lab=clk_dn}
C {devices/lab_pin.sym} 820 190 0 1 {name=l227 lab=qndn_m}
C {devices/lab_pin.sym} 820 160 0 1 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 160 0 0 {name=Mqndnpb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 900 130 0 1 {name=l229 lab=vdd}
C {devices/lab_pin.sym} 860 160 0 0 {name=l230 lab=disn_dn}
C {devices/lab_pin.sym} 900 190 0 1 {name=l231 lab=qndn_m}
C {devices/lab_pin.sym} 900 160 0 1 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 240 0 0 {name=Mqndnpc l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 210 0 1 {name=l233 lab=qndn_m}
C {devices/lab_pin.sym} 780 240 0 0 {name=l234 lab=q_dn}
C {devices/lab_pin.sym} 820 270 0 1 {name=l235 lab=qn_dn}
C {devices/lab_pin.sym} 820 240 0 1 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 360 0 0 {name=Mqndnna l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 1 {name=l237 lab=qn_dn}
C {devices/lab_pin.sym} 780 360 0 0 {name=l238 lab=clk_dn}
C {devices/lab_pin.sym} 820 390 0 1 {name=l239 lab=qndn_s}
C {devices/lab_pin.sym} 820 360 0 1 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 440 0 0 {name=Mqndnnb l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 410 0 1 {name=l241 lab=qndn_s}
C {devices/lab_pin.sym} 780 440 0 0 {name=l242 lab=disn_dn}
C {devices/lab_pin.sym} 820 470 0 1 {name=l243 lab=vss}
C {devices/lab_pin.sym} 820 440 0 1 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 360 0 0 {name=Mqndnnc l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 900 330 0 1 {name=l245 lab=qn_dn}
C {devices/lab_pin.sym} 860 360 0 0 {name=l246 lab=q_dn}
C {devices/lab_pin.sym} 900 390 0 1 {name=l247 lab=vss}
C {devices/lab_pin.sym} 900 360 0 1 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 160 0 0 {name=Mqdnpa l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l249 lab=vdd}
C {devices/lab_pin.sym} 980 160 0 0 {name=l250 lab=qn_dn}
C {devices/lab_pin.sym} 1020 190 0 1 {name=l251 lab=qdn_m}
C {devices/lab_pin.sym} 1020 160 0 1 {name=l252 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 240 0 0 {name=Mqdnpb l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 210 0 1 {name=l253 lab=qdn_m}
C {devices/lab_pin.sym} 980 240 0 0 {name=l254 lab=rst}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l255 lab=q_dn}
C {devices/lab_pin.sym} 1020 240 0 1 {name=l256 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 360 0 0 {name=Mqdnna l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l257 lab=q_dn}
C {devices/lab_pin.sym} 980 360 0 0 {name=l258 lab=qn_dn}
C {devices/lab_pin.sym} 1020 390 0 1 {name=l259 lab=vss}
C {devices/lab_pin.sym} 1020 360 0 1 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 360 0 0 {name=Mqdnnb l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 330 0 1 {name=l261 lab=q_dn}
C {devices/lab_pin.sym} 1060 360 0 0 {name=l262 lab=rst}
C {devices/lab_pin.sym} 1100 390 0 1 {name=l263 lab=vss}
C {devices/lab_pin.sym} 1100 360 0 1 {name=l264 lab=vss}
T {armed once the clock is low, reset dominant} 400 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -140 0 0 {name=Mprepa l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l265 lab=vdd}
C {devices/lab_pin.sym} 580 -140 0 0 {name=l266 lab=qn_up}
C {devices/lab_pin.sym} 620 -110 0 1 {name=l267 lab=pre_m}
C {devices/lab_pin.sym} 620 -140 0 1 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=Mprepb l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -90 0 1 {name=l269 lab=pre_m}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l270 lab=qn_dn}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l271 lab=pre}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l272 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=Mprena l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l273 lab=pre}
C {devices/lab_pin.sym} 580 60 0 0 {name=l274 lab=qn_up}
C {devices/lab_pin.sym} 620 90 0 1 {name=l275 lab=vss}
C {devices/lab_pin.sym} 620 60 0 1 {name=l276 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 60 0 0 {name=Mprenb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 30 0 1 {name=l277 lab=pre}
C {devices/lab_pin.sym} 660 60 0 0 {name=l278 lab=qn_dn}
C {devices/lab_pin.sym} 700 90 0 1 {name=l279 lab=vss}
C {devices/lab_pin.sym} 700 60 0 1 {name=l280 lab=vss}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=Rrst w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l281 lab=pre}
C {devices/lab_pin.sym} 800 30 0 0 {name=l282 lab=delay}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 150 0 0 {name=Mcap l=1u w=0.85u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 120 0 1 {name=l283 lab=vdd}
C {devices/lab_pin.sym} 880 150 0 0 {name=l284 lab=delay}
C {devices/lab_pin.sym} 920 180 0 1 {name=l285 lab=vdd}
C {devices/lab_pin.sym} 920 150 0 1 {name=l286 lab=vdd}
T {rppd into PMOS gate capacitance, which tracks the corners better than MIM} 820 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -60 0 0 {name=Mrstbp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -90 0 1 {name=l287 lab=vdd}
C {devices/lab_pin.sym} 980 -60 0 0 {name=l288 lab=delay}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l289 lab=rstb}
C {devices/lab_pin.sym} 1020 -60 0 1 {name=l290 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 60 0 0 {name=Mrstbn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l291 lab=rstb}
C {devices/lab_pin.sym} 980 60 0 0 {name=l292 lab=delay}
C {devices/lab_pin.sym} 1020 90 0 1 {name=l293 lab=vss}
C {devices/lab_pin.sym} 1020 60 0 1 {name=l294 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -60 0 0 {name=Mrstp l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1170 -90 0 1 {name=l295 lab=vdd}
C {devices/lab_pin.sym} 1130 -60 0 0 {name=l296 lab=rstb}
C {devices/lab_pin.sym} 1170 -30 0 1 {name=l297 lab=rst}
C {devices/lab_pin.sym} 1170 -60 0 1 {name=l298 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 60 0 0 {name=Mrstn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1170 30 0 1 {name=l299 lab=rst}
C {devices/lab_pin.sym} 1130 60 0 0 {name=l300 lab=rstb}
C {devices/lab_pin.sym} 1170 90 0 1 {name=l301 lab=vss}
C {devices/lab_pin.sym} 1170 60 0 1 {name=l302 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -60 0 0 {name=Mrstarmp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -90 0 1 {name=l303 lab=vdd}
C {devices/lab_pin.sym} 1280 -60 0 0 {name=l304 lab=rstb}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l305 lab=rst_arm}
C {devices/lab_pin.sym} 1320 -60 0 1 {name=l306 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 60 0 0 {name=Mrstarmn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l307 lab=rst_arm}
C {devices/lab_pin.sym} 1280 60 0 0 {name=l308 lab=rstb}
C {devices/lab_pin.sym} 1320 90 0 1 {name=l309 lab=vss}
C {devices/lab_pin.sym} 1320 60 0 1 {name=l310 lab=vss}
T {rst drives the output latches only} 1150 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -460 0 0 {name=Mupap l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -490 0 1 {name=l311 lab=vdd}
C {devices/lab_pin.sym} 1180 -460 0 0 {name=l312 lab=q_up}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l313 lab=up_a}
C {devices/lab_pin.sym} 1220 -460 0 1 {name=l314 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -340 0 0 {name=Mupan l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l315 lab=up_a}
C {devices/lab_pin.sym} 1180 -340 0 0 {name=l316 lab=q_up}
C {devices/lab_pin.sym} 1220 -310 0 1 {name=l317 lab=vss}
C {devices/lab_pin.sym} 1220 -340 0 1 {name=l318 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 -460 0 0 {name=Mupop l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1370 -490 0 1 {name=l319 lab=vdd}
C {devices/lab_pin.sym} 1330 -460 0 0 {name=l320 lab=up_a}
C {devices/lab_pin.sym} 1370 -430 0 1 {name=l321 lab=up}
C {devices/lab_pin.sym} 1370 -460 0 1 {name=l322 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 -340 0 0 {name=Mupon l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1370 -370 0 1 {name=l323 lab=up}
C {devices/lab_pin.sym} 1330 -340 0 0 {name=l324 lab=up_a}
C {devices/lab_pin.sym} 1370 -310 0 1 {name=l325 lab=vss}
C {devices/lab_pin.sym} 1370 -340 0 1 {name=l326 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -260 0 0 {name=Mupcp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -290 0 1 {name=l327 lab=vdd}
C {devices/lab_pin.sym} 1180 -260 0 0 {name=l328 lab=q_up}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l329 lab=up_c}
C {devices/lab_pin.sym} 1220 -260 0 1 {name=l330 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -140 0 0 {name=Mupcn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l331 lab=up_c}
C {devices/lab_pin.sym} 1180 -140 0 0 {name=l332 lab=q_up}
C {devices/lab_pin.sym} 1220 -110 0 1 {name=l333 lab=vss}
C {devices/lab_pin.sym} 1220 -140 0 1 {name=l334 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 -140 0 0 {name=Muptn l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1370 -170 0 1 {name=l335 lab=up_c}
C {devices/lab_pin.sym} 1330 -140 0 0 {name=l336 lab=vdd}
C {devices/lab_pin.sym} 1370 -110 0 1 {name=l337 lab=upb}
C {devices/lab_pin.sym} 1370 -140 0 1 {name=l338 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 -140 0 0 {name=Muptp l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1470 -170 0 1 {name=l339 lab=upb}
C {devices/lab_pin.sym} 1430 -140 0 0 {name=l340 lab=vss}
C {devices/lab_pin.sym} 1470 -110 0 1 {name=l341 lab=up_c}
C {devices/lab_pin.sym} 1470 -140 0 1 {name=l342 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 140 0 0 {name=Mdnap l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 110 0 1 {name=l343 lab=vdd}
C {devices/lab_pin.sym} 1180 140 0 0 {name=l344 lab=q_dn}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l345 lab=dn_a}
C {devices/lab_pin.sym} 1220 140 0 1 {name=l346 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=Mdnan l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l347 lab=dn_a}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l348 lab=q_dn}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l349 lab=vss}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l350 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 140 0 0 {name=Mdnop l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1370 110 0 1 {name=l351 lab=vdd}
C {devices/lab_pin.sym} 1330 140 0 0 {name=l352 lab=dn_a}
C {devices/lab_pin.sym} 1370 170 0 1 {name=l353 lab=dn}
C {devices/lab_pin.sym} 1370 140 0 1 {name=l354 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 260 0 0 {name=Mdnon l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1370 230 0 1 {name=l355 lab=dn}
C {devices/lab_pin.sym} 1330 260 0 0 {name=l356 lab=dn_a}
C {devices/lab_pin.sym} 1370 290 0 1 {name=l357 lab=vss}
C {devices/lab_pin.sym} 1370 260 0 1 {name=l358 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 340 0 0 {name=Mdncp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 310 0 1 {name=l359 lab=vdd}
C {devices/lab_pin.sym} 1180 340 0 0 {name=l360 lab=q_dn}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l361 lab=dn_c}
C {devices/lab_pin.sym} 1220 340 0 1 {name=l362 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 460 0 0 {name=Mdncn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l363 lab=dn_c}
C {devices/lab_pin.sym} 1180 460 0 0 {name=l364 lab=q_dn}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l365 lab=vss}
C {devices/lab_pin.sym} 1220 460 0 1 {name=l366 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 460 0 0 {name=Mdntn l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1370 430 0 1 {name=l367 lab=dn_c}
C {devices/lab_pin.sym} 1330 460 0 0 {name=l368 lab=vdd}
C {devices/lab_pin.sym} 1370 490 0 1 {name=l369 lab=dnb}
C {devices/lab_pin.sym} 1370 460 0 1 {name=l370 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 460 0 0 {name=Mdntp l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1470 430 0 1 {name=l371 lab=dnb}
C {devices/lab_pin.sym} 1430 460 0 0 {name=l372 lab=vss}
C {devices/lab_pin.sym} 1470 490 0 1 {name=l373 lab=dn_c}
C {devices/lab_pin.sym} 1470 460 0 1 {name=l374 lab=vdd}
T {pass gate matches the second inverter} 1200 -600 0 0 0.2 0.2 {}
T {balanced drivers, so each pair crosses at mid-rail on the same edge: the pump steers at fixed nodes} 1200 -640 0 0 0.2 0.2 {}
T {INPUT BUFFERS} -1240 -460 0 0 0.3 0.3 {}
T {first stage 7 um of gate, as the tspc_div2 clock input that sits on each pin} -1240 -430 0 0 0.15 0.15 {}
T {NMOS-heavy first stage. Only rising edges clock the flip-flops, and its low threshold cancels most of the extra lag of a slow edge.} -1240 -410 0 0 0.15 0.15 {}
T {same buffer on ext_clk, so bypass measures through the same path} -1240 -390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -320 0 0 {name=Mrefinp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1180 -350 0 1 {name=l375 lab=vdd}
C {devices/lab_pin.sym} -1220 -320 0 0 {name=l376 lab=ref}
C {devices/lab_pin.sym} -1180 -290 0 1 {name=l377 lab=ref_inv}
C {devices/lab_pin.sym} -1180 -320 0 1 {name=l378 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 -200 0 0 {name=Mrefinn l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1180 -230 0 1 {name=l379 lab=ref_inv}
C {devices/lab_pin.sym} -1220 -200 0 0 {name=l380 lab=ref}
C {devices/lab_pin.sym} -1180 -170 0 1 {name=l381 lab=vss}
C {devices/lab_pin.sym} -1180 -200 0 1 {name=l382 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1050 -320 0 0 {name=Mrefbufp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1030 -350 0 1 {name=l383 lab=vdd}
C {devices/lab_pin.sym} -1070 -320 0 0 {name=l384 lab=ref_inv}
C {devices/lab_pin.sym} -1030 -290 0 1 {name=l385 lab=ref_buf}
C {devices/lab_pin.sym} -1030 -320 0 1 {name=l386 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1050 -200 0 0 {name=Mrefbufn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1030 -230 0 1 {name=l387 lab=ref_buf}
C {devices/lab_pin.sym} -1070 -200 0 0 {name=l388 lab=ref_inv}
C {devices/lab_pin.sym} -1030 -170 0 1 {name=l389 lab=vss}
C {devices/lab_pin.sym} -1030 -200 0 1 {name=l390 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -20 0 0 {name=Mfbinp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1180 -50 0 1 {name=l391 lab=vdd}
C {devices/lab_pin.sym} -1220 -20 0 0 {name=l392 lab=fb}
C {devices/lab_pin.sym} -1180 10 0 1 {name=l393 lab=fb_inv}
C {devices/lab_pin.sym} -1180 -20 0 1 {name=l394 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 100 0 0 {name=Mfbinn l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1180 70 0 1 {name=l395 lab=fb_inv}
C {devices/lab_pin.sym} -1220 100 0 0 {name=l396 lab=fb}
C {devices/lab_pin.sym} -1180 130 0 1 {name=l397 lab=vss}
C {devices/lab_pin.sym} -1180 100 0 1 {name=l398 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1050 -20 0 0 {name=Mfbbufp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1030 -50 0 1 {name=l399 lab=vdd}
C {devices/lab_pin.sym} -1070 -20 0 0 {name=l400 lab=fb_inv}
C {devices/lab_pin.sym} -1030 10 0 1 {name=l401 lab=fb_buf}
C {devices/lab_pin.sym} -1030 -20 0 1 {name=l402 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1050 100 0 0 {name=Mfbbufn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1030 70 0 1 {name=l403 lab=fb_buf}
C {devices/lab_pin.sym} -1070 100 0 0 {name=l404 lab=fb_inv}
C {devices/lab_pin.sym} -1030 130 0 1 {name=l405 lab=vss}
C {devices/lab_pin.sym} -1030 100 0 1 {name=l406 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 280 0 0 {name=Mextinp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1180 250 0 1 {name=l407 lab=vdd}
C {devices/lab_pin.sym} -1220 280 0 0 {name=l408 lab=ext_clk}
C {devices/lab_pin.sym} -1180 310 0 1 {name=l409 lab=ext_inv}
C {devices/lab_pin.sym} -1180 280 0 1 {name=l410 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 400 0 0 {name=Mextinn l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1180 370 0 1 {name=l411 lab=ext_inv}
C {devices/lab_pin.sym} -1220 400 0 0 {name=l412 lab=ext_clk}
C {devices/lab_pin.sym} -1180 430 0 1 {name=l413 lab=vss}
C {devices/lab_pin.sym} -1180 400 0 1 {name=l414 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1050 280 0 0 {name=Mextbufp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1030 250 0 1 {name=l415 lab=vdd}
C {devices/lab_pin.sym} -1070 280 0 0 {name=l416 lab=ext_inv}
C {devices/lab_pin.sym} -1030 310 0 1 {name=l417 lab=ext_buf}
C {devices/lab_pin.sym} -1030 280 0 1 {name=l418 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1050 400 0 0 {name=Mextbufn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1030 370 0 1 {name=l419 lab=ext_buf}
C {devices/lab_pin.sym} -1070 400 0 0 {name=l420 lab=ext_inv}
C {devices/lab_pin.sym} -1030 430 0 1 {name=l421 lab=vss}
C {devices/lab_pin.sym} -1030 400 0 1 {name=l422 lab=vss}
