* node voltages at the end of a nominal run of benches/buffer.sp at fast (schematic), written by benches/buffer.py with BUFFER_SETTLING=1
.ic v(aon0)=0
.ic v(aon1)=0
.ic v(aon2)=-2.08524e-05
.ic v(bias_en)=1.26
.ic v(chain)=1.25993
.ic v(clk_out)=1.25615
.ic v(clock)=1.25993
.ic v(iref_cp)=1.26
.ic v(iref_div)=1.26
.ic v(iref_out)=0.512385
.ic v(iref_vco)=1.26
.ic v(muxout)=1.25986
.ic v(next)=8.35009e-06
.ic v(obias0)=5.61145e-06
.ic v(obias1)=5.60345e-06
.ic v(rst_n)=1.26002
.ic v(seg0)=1.26046
.ic v(seg1)=-9.69833e-05
.ic v(seg2)=-9.6993e-05
.ic v(seg3)=-9.66099e-05
.ic v(tap0)=0
.ic v(tap1)=0
.ic v(tap2)=1.23125
.ic v(tap_en0)=3.02169e-07
.ic v(tap_en1)=4.03301e-07
.ic v(tap_en2)=1.26002
.ic v(vdd)=1.26
.ic v(vmid)=0.629999
.ic v(xbias.divbot)=0.00132027
.ic v(xbias.enb)=4.90844e-08
.ic v(xbias.fb)=0.560529
.ic v(xbias.load)=0.733149
.ic v(xbias.nbias)=0.360666
.ic v(xbias.pbias)=0.726325
.ic v(xbias.rref)=0.280264
.ic v(xbias.sense)=1.1825
.ic v(xbias.tail)=0.277627
.ic v(xbias.vmid1)=1.1025
.ic v(xbias.vmid2)=0.945
.ic v(xbias.vmid3)=0.787499
.ic v(xbias.vmid5)=0.472499
.ic v(xbias.vmid6)=0.315
.ic v(xbias.vmid7)=0.1575
.ic v(xbias.vref)=0.560733
.ic v(xbias.vref1)=1.12015
.ic v(xbias.vref2)=0.980293
.ic v(xbias.vref3)=0.840439
.ic v(xbias.vref4)=0.700586
.ic v(xbias.vref6)=0.42088
.ic v(xbias.vref7)=0.281026
.ic v(xbias.vref8)=0.141173
.ic v(xbias.xc1.1)=0.726325
.ic v(xbias.xr1.dt)=0
.ic v(xbias.xr10.dt)=0
.ic v(xbias.xr11.dt)=0
.ic v(xbias.xr12.dt)=0
.ic v(xbias.xr13.dt)=0
.ic v(xbias.xr14.dt)=0
.ic v(xbias.xr15.dt)=0
.ic v(xbias.xr16.dt)=0
.ic v(xbias.xr17.dt)=0
.ic v(xbias.xr18.dt)=0
.ic v(xbias.xr19.dt)=0
.ic v(xbias.xr2.dt)=0
.ic v(xbias.xr3.dt)=0
.ic v(xbias.xr4.dt)=0
.ic v(xbias.xr5.dt)=0
.ic v(xbias.xr6.dt)=0
.ic v(xbias.xr7.dt)=0
.ic v(xbias.xr8.dt)=0
.ic v(xbias.xr9.dt)=0
.ic v(xmux.a1_0)=1.63714e-07
.ic v(xmux.a1_0_nmid)=1.91601e-06
.ic v(xmux.a1_0_pmid)=0.66134
.ic v(xmux.a1_1)=1.46031e-07
.ic v(xmux.a1_1_nmid)=1.88194e-06
.ic v(xmux.a1_1_pmid)=0.66134
.ic v(xmux.a1_2)=1.26003
.ic v(xmux.a1_2_nmid)=0.58549
.ic v(xmux.a1_2_pmid)=1.2601
.ic v(xmux.a2_0)=4.66621e-06
.ic v(xmux.a2_0_nmid)=1.92037e-06
.ic v(xmux.a2_0_pmid)=0.661358
.ic v(xmux.a2_1)=4.74932e-06
.ic v(xmux.a2_1_nmid)=1.89212e-06
.ic v(xmux.a2_1_pmid)=0.661358
.ic v(xmux.a2_2)=1.26006
.ic v(xmux.a2_2_nmid)=0.585517
.ic v(xmux.a2_2_pmid)=1.26009
.ic v(xmux.b1_0)=1.26
.ic v(xmux.b1_0_nmid)=1.90947e-05
.ic v(xmux.b1_1)=1.26
.ic v(xmux.b1_1_nmid)=1.90476e-05
.ic v(xmux.b1_2)=3.54308e-05
.ic v(xmux.b1_2_nmid)=0.000102221
.ic v(xmux.b2_0)=1.26
.ic v(xmux.b2_0_nmid)=1.94066e-05
.ic v(xmux.b2_1)=1.26
.ic v(xmux.b2_1_nmid)=1.94081e-05
.ic v(xmux.b2_2)=6.92473e-05
.ic v(xmux.b2_2_nmid)=8.98234e-05
.ic v(xmux.c1_0)=1.26
.ic v(xmux.c1_0_nmid)=1.09024
.ic v(xmux.c1_0_pmid)=1.26
.ic v(xmux.c1_1)=1.26
.ic v(xmux.c1_1_nmid)=1.09024
.ic v(xmux.c1_1_pmid)=1.26
.ic v(xmux.c1_2)=-1.20132e-05
.ic v(xmux.c1_2_nmid)=0.000181005
.ic v(xmux.c1_2_pmid)=0.188241
.ic v(xmux.c2_0)=1.26
.ic v(xmux.c2_0_nmid)=1.09025
.ic v(xmux.c2_0_pmid)=1.26
.ic v(xmux.c2_1)=1.26
.ic v(xmux.c2_1_nmid)=1.09025
.ic v(xmux.c2_1_pmid)=1.26
.ic v(xmux.c2_2)=5.12164e-05
.ic v(xmux.c2_2_nmid)=0.000186099
.ic v(xmux.c2_2_pmid)=0.188234
.ic v(xmux.ckn_0)=1.26
.ic v(xmux.ckn_1)=1.26
.ic v(xmux.ckn_2)=1.26
.ic v(xmux.ckp_0)=2.84473e-06
.ic v(xmux.ckp_1)=3.19216e-06
.ic v(xmux.ckp_2)=-0.000255108
.ic v(xmux.d1_0)=1.57694e-05
.ic v(xmux.d1_0_pmid1)=0.941667
.ic v(xmux.d1_0_pmid2)=0.941698
.ic v(xmux.d1_1)=1.56014e-05
.ic v(xmux.d1_1_pmid1)=0.941664
.ic v(xmux.d1_1_pmid2)=0.941696
.ic v(xmux.d1_2)=1.25998
.ic v(xmux.d1_2_pmid1)=1.25993
.ic v(xmux.d1_2_pmid2)=1.26002
.ic v(xmux.en_0)=9.68585e-07
.ic v(xmux.en_0_nmid)=2.12062e-07
.ic v(xmux.en_0_pmid)=1.2232
.ic v(xmux.en_1)=-1.1984e-06
.ic v(xmux.en_1_nmid)=5.6891e-07
.ic v(xmux.en_1_pmid)=1.2232
.ic v(xmux.en_2)=1.26034
.ic v(xmux.en_2_nmid)=1.06581
.ic v(xmux.en_2_pmid)=1.26066
.ic v(xmux.enb_0)=1.26
.ic v(xmux.enb_1)=1.26
.ic v(xmux.enb_2)=0.000202354
.ic v(xmux.gated_0)=1.26004
.ic v(xmux.gated_0_nmid)=0.0456478
.ic v(xmux.gated_1)=1.26006
.ic v(xmux.gated_1_nmid)=0.045643
.ic v(xmux.gated_2)=-5.55192e-05
.ic v(xmux.gated_2_nmid)=0.000874801
.ic v(xmux.inb_0)=1.26
.ic v(xmux.inb_1)=1.26
.ic v(xmux.inb_2)=0.000310523
.ic v(xmux.out_nmid1)=0.85002
.ic v(xmux.out_nmid2)=0.824311
.ic v(xmux.q1_0)=2.48925e-06
.ic v(xmux.q1_0_pmid)=1.26
.ic v(xmux.q1_1)=2.56479e-06
.ic v(xmux.q1_1_pmid)=1.26
.ic v(xmux.q1_2)=1.26002
.ic v(xmux.q1_2_pmid)=1.25993
.ic v(xmux.q2_0)=-5.16147e-06
.ic v(xmux.q2_0_pmid)=1.26
.ic v(xmux.q2_1)=1.17455e-06
.ic v(xmux.q2_1_pmid)=1.26
.ic v(xmux.q2_2)=1.26005
.ic v(xmux.q2_2_pmid)=1.26001
.ic v(xmux.rst)=-3.03568e-07
.ic v(xmux.selb_0)=1.26
.ic v(xmux.selb_1)=1.26
.ic v(xmux.selb_2)=-3.06706e-06
.ic v(xnext.n1)=1.26008
.ic v(xnext.n2)=-1.21605e-05
.ic v(xnext.n3)=-0.00107586
.ic v(xnext.qb)=9.90676e-05
.ic v(xnext.qi)=1.26023
.ic v(xnext.x)=-0.100872
.ic v(xnext.y)=1.20551
.ic v(xout.average)=0.510789
.ic v(xout.bias_n)=0.582061
.ic v(xout.bias_p)=0.643479
.ic v(xout.data)=1.25988
.ic v(xout.fall0)=0.809237
.ic v(xout.fall0_p)=0.810903
.ic v(xout.fall1)=0.809237
.ic v(xout.fall1_p)=0.810903
.ic v(xout.gate_n0)=0.000204002
.ic v(xout.gate_n1)=-3.0402e-05
.ic v(xout.gate_n2)=-3.04329e-05
.ic v(xout.gate_n3)=-3.03188e-05
.ic v(xout.gate_p0)=0.000118384
.ic v(xout.gate_p1)=1.26023
.ic v(xout.gate_p2)=1.26023
.ic v(xout.gate_p3)=1.26023
.ic v(xout.hold1)=1.757e-05
.ic v(xout.hold2)=-4.18147e-05
.ic v(xout.hold3)=-5.66605e-05
.ic v(xout.in_b)=-2.92909e-05
.ic v(xout.late0)=1.59643e-06
.ic v(xout.late0_b)=1.26006
.ic v(xout.late0_s)=4.99983e-05
.ic v(xout.late1)=1.59642e-06
.ic v(xout.late1_b)=1.26006
.ic v(xout.late1_s)=4.99979e-05
.ic v(xout.mid)=0.628296
.ic v(xout.nand0_a)=0.000812873
.ic v(xout.nand0_b)=0.000452645
.ic v(xout.nand1_a)=1.09892
.ic v(xout.nand1_b)=-3.10746e-06
.ic v(xout.nand2_a)=1.09892
.ic v(xout.nand2_b)=-3.09836e-06
.ic v(xout.nand3_a)=1.09892
.ic v(xout.nand3_b)=-3.00257e-06
.ic v(xout.nor0_a)=1.26008
.ic v(xout.nor0_b)=1.25992
.ic v(xout.nor1_a)=0.72081
.ic v(xout.nor1_b)=1.25998
.ic v(xout.nor2_a)=0.720812
.ic v(xout.nor2_b)=1.25998
.ic v(xout.nor3_a)=0.720812
.ic v(xout.nor3_b)=1.25998
.ic v(xout.obias0_b)=1.26005
.ic v(xout.obias1_b)=1.26005
.ic v(xout.omirror)=0.80274
.ic v(xout.otail)=0.247925
.ic v(xout.rise0)=0.628245
.ic v(xout.rise0_p)=0.628207
.ic v(xout.rise1)=0.628245
.ic v(xout.rise1_p)=0.628207
.ic v(xout.seg0_b)=5.36829e-05
.ic v(xout.seg1_b)=1.25997
.ic v(xout.seg2_b)=1.25997
.ic v(xout.seg3_b)=1.25997
.ic v(xout.tap0)=1.02753e-06
.ic v(xout.tap1)=9.61785e-07
.ic v(xout.trim_n)=0.00237261
.ic v(xout.trim_p)=1.26014
.ic v(xout.vt)=0.810948
.ic v(xout.xc1.1)=0.510787
.ic v(xout.xc2.1)=0.628296
.ic v(xout.xc3.1)=0.810948
.ic v(xout.xc4.1)=1.59641e-06
.ic v(xout.xc5.1)=1.59641e-06
.ic v(xout.xr1.dt)=0
.ic v(xout.xr2.dt)=0
.ic v(xout.xr3.dt)=0
.ic v(xout.xr4.dt)=0
.ic v(xout.xr5.dt)=0
.ic v(xstage.n1)=1.44469
.ic v(xstage.n2)=-0.000237588
.ic v(xstage.n3)=0.879891
.ic v(xstage.qb)=1.2599
.ic v(xstage.qi)=0.000133703
.ic v(xstage.x)=0.000104002
.ic v(xstage.y)=-0.0484108
.ic v(xtap2.avg_out)=0.597551
.ic v(xtap2.avg_outb)=0.66212
.ic v(xtap2.bias_n)=0.372061
.ic v(xtap2.bias_r1)=0.956789
.ic v(xtap2.bias_r2)=0.664387
.ic v(xtap2.bias_top)=1.24919
.ic v(xtap2.drive)=0.000369884
.ic v(xtap2.enb)=3.73779e-05
.ic v(xtap2.gate_mid)=1.25997
.ic v(xtap2.gated)=1.2601
.ic v(xtap2.mirror)=0.75687
.ic v(xtap2.outb)=0.0435153
.ic v(xtap2.outb_mid)=1.26001
.ic v(xtap2.preset)=0.673892
.ic v(xtap2.restored)=1.26004
.ic v(xtap2.sharp)=1.25918
.ic v(xtap2.slow)=0.000334015
.ic v(xtap2.slow2)=-0.000893442
.ic v(xtap2.source)=0.26972
.ic v(xtap2.starve_n)=-0.000287153
.ic v(xtap2.starve_n2)=0.000667267
.ic v(xtap2.starve_p)=1.26011
.ic v(xtap2.starve_p2)=1.26011
.ic v(xtap2.vc)=0.7182
.ic v(xtap2.vc_hold)=0.678408
.ic v(xtap2.xc1.1)=0.59755
.ic v(xtap2.xc2.1)=0.662121
.ic v(xtap2.xc3.1)=0.678408
.ic v(xtap2.xc4.1)=0.673892
.ic v(xtap2.xr1.dt)=0
.ic v(xtap2.xr2.dt)=0
.ic v(xtap2.xr3.dt)=0
.ic v(xtap2.xr4.dt)=0
.ic v(xtap2.xr5.dt)=0
.ic v(xtap2.xr8.dt)=0
