* node voltages at the end of a nominal run of benches/buffer.sp (schematic), written by benches/buffer.py with BUFFER_SETTLING=1
.ic v(aon0)=0
.ic v(aon1)=0.510193
.ic v(aon2)=0
.ic v(bias_en)=1.14
.ic v(chain)=1.13574
.ic v(clk_out)=1.11518
.ic v(clock)=1.14007
.ic v(iref_cp)=1.14
.ic v(iref_div)=1.14
.ic v(iref_out)=0.564696
.ic v(iref_vco)=1.14
.ic v(muxout)=0.316765
.ic v(next)=-0.0433631
.ic v(obias0)=1.14
.ic v(obias1)=-1.11386e-06
.ic v(rst_n)=1.14003
.ic v(seg0)=1.13998
.ic v(seg1)=1.13998
.ic v(seg2)=3.27989e-05
.ic v(seg3)=3.27983e-05
.ic v(tap0)=0
.ic v(tap1)=0.0493999
.ic v(tap2)=0
.ic v(tap_en0)=7.08207e-08
.ic v(tap_en1)=1.14
.ic v(tap_en2)=2.31798e-08
.ic v(vdd)=1.14
.ic v(vmid)=0.569999
.ic v(xbias.divbot)=0.00156091
.ic v(xbias.enb)=8.58325e-07
.ic v(xbias.fb)=0.507176
.ic v(xbias.load)=0.590525
.ic v(xbias.nbias)=0.367904
.ic v(xbias.pbias)=0.583053
.ic v(xbias.rref)=0.253588
.ic v(xbias.sense)=1.10368
.ic v(xbias.tail)=0.263461
.ic v(xbias.vmid1)=0.9975
.ic v(xbias.vmid2)=0.855
.ic v(xbias.vmid3)=0.7125
.ic v(xbias.vmid5)=0.4275
.ic v(xbias.vmid6)=0.285
.ic v(xbias.vmid7)=0.1425
.ic v(xbias.vref)=0.507533
.ic v(xbias.vref1)=1.01351
.ic v(xbias.vref2)=0.887013
.ic v(xbias.vref3)=0.76052
.ic v(xbias.vref4)=0.634027
.ic v(xbias.vref6)=0.38104
.ic v(xbias.vref7)=0.254547
.ic v(xbias.vref8)=0.128054
.ic v(xbias.xc1.1)=0.583053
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
.ic v(xmux.a1_0)=-2.07923e-06
.ic v(xmux.a1_0_nmid)=2.81696e-09
.ic v(xmux.a1_0_pmid)=0.601906
.ic v(xmux.a1_1)=1.14538
.ic v(xmux.a1_1_nmid)=0.86324
.ic v(xmux.a1_1_pmid)=1.14374
.ic v(xmux.a1_2)=-2.3156e-06
.ic v(xmux.a1_2_nmid)=5.56214e-10
.ic v(xmux.a1_2_pmid)=0.601907
.ic v(xmux.a2_0)=2.89623e-06
.ic v(xmux.a2_0_nmid)=1.04092e-08
.ic v(xmux.a2_0_pmid)=0.601944
.ic v(xmux.a2_1)=1.14403
.ic v(xmux.a2_1_nmid)=0.863139
.ic v(xmux.a2_1_pmid)=1.14313
.ic v(xmux.a2_2)=2.95715e-06
.ic v(xmux.a2_2_nmid)=3.77787e-09
.ic v(xmux.a2_2_pmid)=0.601942
.ic v(xmux.b1_0)=1.14
.ic v(xmux.b1_0_nmid)=1.26803e-06
.ic v(xmux.b1_1)=0.00303482
.ic v(xmux.b1_1_nmid)=0.00155244
.ic v(xmux.b1_2)=1.14
.ic v(xmux.b1_2_nmid)=1.27228e-06
.ic v(xmux.b2_0)=1.14
.ic v(xmux.b2_0_nmid)=1.05308e-06
.ic v(xmux.b2_1)=0.00210043
.ic v(xmux.b2_1_nmid)=0.0010697
.ic v(xmux.b2_2)=1.14
.ic v(xmux.b2_2_nmid)=1.04769e-06
.ic v(xmux.c1_0)=1.14
.ic v(xmux.c1_0_nmid)=0.957689
.ic v(xmux.c1_0_pmid)=1.14
.ic v(xmux.c1_1)=0.00379658
.ic v(xmux.c1_1_nmid)=0.000887846
.ic v(xmux.c1_1_pmid)=0.507594
.ic v(xmux.c1_2)=1.14
.ic v(xmux.c1_2_nmid)=0.95769
.ic v(xmux.c1_2_pmid)=1.14
.ic v(xmux.c2_0)=1.14004
.ic v(xmux.c2_0_nmid)=0.957673
.ic v(xmux.c2_0_pmid)=1.14002
.ic v(xmux.c2_1)=0.00228266
.ic v(xmux.c2_1_nmid)=0.000820735
.ic v(xmux.c2_1_pmid)=0.506915
.ic v(xmux.c2_2)=1.14001
.ic v(xmux.c2_2_nmid)=0.957668
.ic v(xmux.c2_2_pmid)=1.14001
.ic v(xmux.ckn_0)=1.14
.ic v(xmux.ckn_1)=0.0200124
.ic v(xmux.ckn_2)=1.14
.ic v(xmux.ckp_0)=1.41169e-06
.ic v(xmux.ckp_1)=1.14489
.ic v(xmux.ckp_2)=1.6955e-06
.ic v(xmux.d1_0)=3.65412e-07
.ic v(xmux.d1_0_pmid1)=1.09785
.ic v(xmux.d1_0_pmid2)=1.14001
.ic v(xmux.d1_1)=1.14221
.ic v(xmux.d1_1_pmid1)=1.1411
.ic v(xmux.d1_1_pmid2)=1.14045
.ic v(xmux.d1_2)=1.91973e-07
.ic v(xmux.d1_2_pmid1)=1.09922
.ic v(xmux.d1_2_pmid2)=1.09923
.ic v(xmux.en_0)=-2.22044e-05
.ic v(xmux.en_0_nmid)=4.77038e-07
.ic v(xmux.en_0_pmid)=1.10439
.ic v(xmux.en_1)=1.14013
.ic v(xmux.en_1_nmid)=0.62223
.ic v(xmux.en_1_pmid)=1.14003
.ic v(xmux.en_2)=-2.04467e-05
.ic v(xmux.en_2_nmid)=5.24643e-08
.ic v(xmux.en_2_pmid)=1.1044
.ic v(xmux.enb_0)=1.14
.ic v(xmux.enb_1)=-6.41909e-05
.ic v(xmux.enb_2)=1.14001
.ic v(xmux.gated_0)=1.10434
.ic v(xmux.gated_0_nmid)=0.0541881
.ic v(xmux.gated_1)=1.11663
.ic v(xmux.gated_1_nmid)=-0.000217402
.ic v(xmux.gated_2)=1.13005
.ic v(xmux.gated_2_nmid)=0.0541876
.ic v(xmux.inb_0)=1.14001
.ic v(xmux.inb_1)=1.13881
.ic v(xmux.inb_2)=1.14001
.ic v(xmux.out_nmid1)=0.179147
.ic v(xmux.out_nmid2)=0.0806365
.ic v(xmux.q1_0)=3.38679e-06
.ic v(xmux.q1_0_pmid)=1.14001
.ic v(xmux.q1_1)=1.14233
.ic v(xmux.q1_1_pmid)=1.14118
.ic v(xmux.q1_2)=3.41336e-06
.ic v(xmux.q1_2_pmid)=1.14001
.ic v(xmux.q2_0)=2.35422e-05
.ic v(xmux.q2_0_pmid)=1.14001
.ic v(xmux.q2_1)=1.14047
.ic v(xmux.q2_1_pmid)=1.1404
.ic v(xmux.q2_2)=-3.47992e-06
.ic v(xmux.q2_2_pmid)=1.14001
.ic v(xmux.rst)=-7.00379e-05
.ic v(xmux.selb_0)=1.14
.ic v(xmux.selb_1)=0.000236953
.ic v(xmux.selb_2)=1.14
.ic v(xnext.n1)=1.3181
.ic v(xnext.n2)=-0.00948858
.ic v(xnext.n3)=0.606289
.ic v(xnext.qb)=1.06623
.ic v(xnext.qi)=0.426068
.ic v(xnext.x)=0.208885
.ic v(xnext.y)=-0.0402953
.ic v(xout.average)=0.555268
.ic v(xout.bias_n)=0.641154
.ic v(xout.bias_p)=0.421282
.ic v(xout.data)=1.14327
.ic v(xout.fall0)=0.569809
.ic v(xout.fall0_p)=0.569766
.ic v(xout.fall1)=0.695911
.ic v(xout.fall1_p)=0.695907
.ic v(xout.gate_n0)=0.00115911
.ic v(xout.gate_n1)=0.00115974
.ic v(xout.gate_n2)=0.000912897
.ic v(xout.gate_n3)=0.000912892
.ic v(xout.gate_p0)=0.00559268
.ic v(xout.gate_p1)=0.00559266
.ic v(xout.gate_p2)=1.15218
.ic v(xout.gate_p3)=1.15218
.ic v(xout.hold1)=0.047173
.ic v(xout.hold2)=7.35049e-05
.ic v(xout.hold3)=5.29885e-05
.ic v(xout.in_b)=0.0257071
.ic v(xout.late0)=1.14
.ic v(xout.late0_b)=3.31709e-05
.ic v(xout.late0_s)=1.14004
.ic v(xout.late1)=5.32935e-07
.ic v(xout.late1_b)=1.14004
.ic v(xout.late1_s)=3.27755e-05
.ic v(xout.mid)=0.56989
.ic v(xout.nand0_a)=0.0045906
.ic v(xout.nand0_b)=0.00334531
.ic v(xout.nand1_a)=0.00459059
.ic v(xout.nand1_b)=0.0033453
.ic v(xout.nand2_a)=0.973256
.ic v(xout.nand2_b)=1.13738e-05
.ic v(xout.nand3_a)=0.973256
.ic v(xout.nand3_b)=1.13743e-05
.ic v(xout.nor0_a)=1.1405
.ic v(xout.nor0_b)=1.14028
.ic v(xout.nor1_a)=1.14055
.ic v(xout.nor1_b)=1.14032
.ic v(xout.nor2_a)=0.619006
.ic v(xout.nor2_b)=1.14004
.ic v(xout.nor3_a)=0.619005
.ic v(xout.nor3_b)=1.14004
.ic v(xout.obias0_b)=-1.41333e-05
.ic v(xout.obias1_b)=1.13999
.ic v(xout.omirror)=0.712005
.ic v(xout.otail)=0.245424
.ic v(xout.rise0)=0.695915
.ic v(xout.rise0_p)=0.695904
.ic v(xout.rise1)=0.569812
.ic v(xout.rise1_p)=0.569764
.ic v(xout.seg0_b)=0.000613439
.ic v(xout.seg1_b)=0.000280365
.ic v(xout.seg2_b)=1.14039
.ic v(xout.seg3_b)=1.14038
.ic v(xout.tap0)=0.392281
.ic v(xout.tap1)=1.05279e-05
.ic v(xout.trim_n)=-0.0181468
.ic v(xout.trim_p)=0.881551
.ic v(xout.vt)=0.695869
.ic v(xout.xc1.1)=0.555267
.ic v(xout.xc2.1)=0.56989
.ic v(xout.xc3.1)=0.695869
.ic v(xout.xc4.1)=1.14
.ic v(xout.xc5.1)=5.32939e-07
.ic v(xout.xr1.dt)=0
.ic v(xout.xr2.dt)=0
.ic v(xout.xr3.dt)=0
.ic v(xout.xr4.dt)=0
.ic v(xout.xr5.dt)=0
.ic v(xstage.n1)=1.32783
.ic v(xstage.n2)=1.38396e-05
.ic v(xstage.n3)=0.717471
.ic v(xstage.qb)=1.13936
.ic v(xstage.qi)=-0.00108593
.ic v(xstage.x)=0.000139615
.ic v(xstage.y)=-0.0624366
.ic v(xtap1.avg_out)=0.584733
.ic v(xtap1.avg_outb)=0.55094
.ic v(xtap1.bias_n)=0.375991
.ic v(xtap1.bias_r1)=0.875798
.ic v(xtap1.bias_r2)=0.62593
.ic v(xtap1.bias_top)=1.1256
.ic v(xtap1.drive)=1.13862
.ic v(xtap1.enb)=0.000136392
.ic v(xtap1.gate_mid)=1.10551
.ic v(xtap1.gated)=0.00341164
.ic v(xtap1.mirror)=0.664108
.ic v(xtap1.outb)=1.05804
.ic v(xtap1.outb_mid)=1.10108
.ic v(xtap1.preset)=0.604556
.ic v(xtap1.restored)=0.000471519
.ic v(xtap1.sharp)=0.000115298
.ic v(xtap1.slow)=1.1444
.ic v(xtap1.slow2)=1.13974
.ic v(xtap1.source)=0.202655
.ic v(xtap1.starve_n)=0.000916486
.ic v(xtap1.starve_n2)=-1.77662e-06
.ic v(xtap1.starve_p)=1.14257
.ic v(xtap1.starve_p2)=1.13977
.ic v(xtap1.vc)=0.608064
.ic v(xtap1.vc_hold)=0.604472
.ic v(xtap1.xc1.1)=0.584734
.ic v(xtap1.xc2.1)=0.550939
.ic v(xtap1.xc3.1)=0.604472
.ic v(xtap1.xc4.1)=0.604556
.ic v(xtap1.xr1.dt)=0
.ic v(xtap1.xr2.dt)=0
.ic v(xtap1.xr3.dt)=0
.ic v(xtap1.xr4.dt)=0
.ic v(xtap1.xr5.dt)=0
.ic v(xtap1.xr8.dt)=0
