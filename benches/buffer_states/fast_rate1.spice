* node voltages at the end of a nominal run of benches/buffer.sp at fast (schematic), written by benches/buffer.py with BUFFER_SETTLING=1
.ic v(aon0)=0
.ic v(aon1)=0.00879799
.ic v(aon2)=0
.ic v(bias_en)=1.26
.ic v(chain)=1.25989
.ic v(clk_out)=0.0011622
.ic v(clock)=1.26016
.ic v(iref_cp)=1.26
.ic v(iref_div)=1.26
.ic v(iref_out)=0.512327
.ic v(iref_vco)=1.26
.ic v(muxout)=5.51761e-06
.ic v(next)=1.25998
.ic v(obias0)=1.25999
.ic v(obias1)=-4.11295e-06
.ic v(rst_n)=1.25994
.ic v(seg0)=1.26
.ic v(seg1)=1.26
.ic v(seg2)=-1.49792e-07
.ic v(seg3)=-1.4945e-07
.ic v(tap0)=0
.ic v(tap1)=0.0266748
.ic v(tap2)=0
.ic v(tap_en0)=1.58101e-06
.ic v(tap_en1)=1.25995
.ic v(tap_en2)=-4.41795e-08
.ic v(vdd)=1.26
.ic v(vmid)=0.629999
.ic v(xbias.divbot)=0.00132027
.ic v(xbias.enb)=4.90666e-08
.ic v(xbias.fb)=0.560528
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
.ic v(xbias.vref)=0.560732
.ic v(xbias.vref1)=1.12015
.ic v(xbias.vref2)=0.980293
.ic v(xbias.vref3)=0.840439
.ic v(xbias.vref4)=0.700586
.ic v(xbias.vref6)=0.420879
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
.ic v(xmux.a1_0)=-6.73423e-06
.ic v(xmux.a1_0_nmid)=1.06337e-06
.ic v(xmux.a1_0_pmid)=0.680017
.ic v(xmux.a1_1)=1.25441
.ic v(xmux.a1_1_nmid)=0.56036
.ic v(xmux.a1_1_pmid)=1.25971
.ic v(xmux.a1_2)=-5.05769e-06
.ic v(xmux.a1_2_nmid)=1.29971e-06
.ic v(xmux.a1_2_pmid)=0.680017
.ic v(xmux.a2_0)=-6.09473e-06
.ic v(xmux.a2_0_nmid)=1.80508e-06
.ic v(xmux.a2_0_pmid)=0.680032
.ic v(xmux.a2_1)=1.25838
.ic v(xmux.a2_1_nmid)=0.560464
.ic v(xmux.a2_1_pmid)=1.25981
.ic v(xmux.a2_2)=-6.25561e-06
.ic v(xmux.a2_2_nmid)=2.11548e-06
.ic v(xmux.a2_2_pmid)=0.68003
.ic v(xmux.b1_0)=1.25999
.ic v(xmux.b1_0_nmid)=-1.76959e-05
.ic v(xmux.b1_1)=0.000642863
.ic v(xmux.b1_1_nmid)=0.000123747
.ic v(xmux.b1_2)=1.25999
.ic v(xmux.b1_2_nmid)=-1.75756e-05
.ic v(xmux.b2_0)=1.25999
.ic v(xmux.b2_0_nmid)=-1.56758e-05
.ic v(xmux.b2_1)=0.000477949
.ic v(xmux.b2_1_nmid)=9.4167e-05
.ic v(xmux.b2_2)=1.25999
.ic v(xmux.b2_2_nmid)=-1.55972e-05
.ic v(xmux.c1_0)=1.26
.ic v(xmux.c1_0_nmid)=1.09024
.ic v(xmux.c1_0_pmid)=1.26
.ic v(xmux.c1_1)=0.000445353
.ic v(xmux.c1_1_nmid)=-3.69159e-05
.ic v(xmux.c1_1_pmid)=0.187966
.ic v(xmux.c1_2)=1.26
.ic v(xmux.c1_2_nmid)=1.09024
.ic v(xmux.c1_2_pmid)=1.26
.ic v(xmux.c2_0)=1.26001
.ic v(xmux.c2_0_nmid)=1.09026
.ic v(xmux.c2_0_pmid)=1.26
.ic v(xmux.c2_1)=-0.0011064
.ic v(xmux.c2_1_nmid)=-0.000769237
.ic v(xmux.c2_1_pmid)=0.188317
.ic v(xmux.c2_2)=1.26
.ic v(xmux.c2_2_nmid)=1.09023
.ic v(xmux.c2_2_pmid)=1.26
.ic v(xmux.ckn_0)=1.26
.ic v(xmux.ckn_1)=1.25999
.ic v(xmux.ckn_2)=1.26
.ic v(xmux.ckp_0)=-3.54959e-06
.ic v(xmux.ckp_1)=0.000302614
.ic v(xmux.ckp_2)=-3.62425e-06
.ic v(xmux.d1_0)=-1.28905e-05
.ic v(xmux.d1_0_pmid1)=1.21794
.ic v(xmux.d1_0_pmid2)=1.25995
.ic v(xmux.d1_1)=1.2553
.ic v(xmux.d1_1_pmid1)=1.2568
.ic v(xmux.d1_1_pmid2)=1.25824
.ic v(xmux.d1_2)=-1.41205e-05
.ic v(xmux.d1_2_pmid1)=0.941832
.ic v(xmux.d1_2_pmid2)=0.941786
.ic v(xmux.en_0)=0.000184558
.ic v(xmux.en_0_nmid)=7.47897e-08
.ic v(xmux.en_0_pmid)=1.2232
.ic v(xmux.en_1)=1.26063
.ic v(xmux.en_1_nmid)=0.674281
.ic v(xmux.en_1_pmid)=1.25999
.ic v(xmux.en_2)=8.18392e-05
.ic v(xmux.en_2_nmid)=5.89638e-08
.ic v(xmux.en_2_pmid)=1.22319
.ic v(xmux.enb_0)=1.26001
.ic v(xmux.enb_1)=7.90752e-06
.ic v(xmux.enb_2)=1.26
.ic v(xmux.gated_0)=1.26
.ic v(xmux.gated_0_nmid)=0.0457016
.ic v(xmux.gated_1)=1.26003
.ic v(xmux.gated_1_nmid)=1.80056e-05
.ic v(xmux.gated_2)=1.26
.ic v(xmux.gated_2_nmid)=0.045669
.ic v(xmux.inb_0)=1.26001
.ic v(xmux.inb_1)=1.26001
.ic v(xmux.inb_2)=1.26
.ic v(xmux.out_nmid1)=4.82801e-06
.ic v(xmux.out_nmid2)=8.69925e-06
.ic v(xmux.q1_0)=-7.50103e-06
.ic v(xmux.q1_0_pmid)=1.25999
.ic v(xmux.q1_1)=1.25896
.ic v(xmux.q1_1_pmid)=1.25974
.ic v(xmux.q1_2)=-7.49628e-06
.ic v(xmux.q1_2_pmid)=1.25999
.ic v(xmux.q2_0)=0.000197055
.ic v(xmux.q2_0_pmid)=1.25998
.ic v(xmux.q2_1)=1.26046
.ic v(xmux.q2_1_pmid)=1.26026
.ic v(xmux.q2_2)=8.33615e-05
.ic v(xmux.q2_2_pmid)=1.25998
.ic v(xmux.rst)=5.8336e-05
.ic v(xmux.selb_0)=1.25999
.ic v(xmux.selb_1)=0.000220495
.ic v(xmux.selb_2)=1.26
.ic v(xnext.n1)=1.38816
.ic v(xnext.n2)=0.000772412
.ic v(xnext.n3)=0.871729
.ic v(xnext.qb)=1.25981
.ic v(xnext.qi)=0.000441849
.ic v(xnext.x)=0.000821903
.ic v(xnext.y)=-0.00281045
.ic v(xout.average)=0.637206
.ic v(xout.bias_n)=0.645514
.ic v(xout.bias_p)=0.562702
.ic v(xout.data)=3.1551e-05
.ic v(xout.fall0)=0.630282
.ic v(xout.fall0_p)=0.630335
.ic v(xout.fall1)=0.828539
.ic v(xout.fall1_p)=0.828332
.ic v(xout.gate_n0)=1.25962
.ic v(xout.gate_n1)=1.25961
.ic v(xout.gate_n2)=-5.15734e-05
.ic v(xout.gate_n3)=-5.15728e-05
.ic v(xout.gate_p0)=1.25998
.ic v(xout.gate_p1)=1.25998
.ic v(xout.gate_p2)=1.25999
.ic v(xout.gate_p3)=1.25999
.ic v(xout.hold1)=0.0392232
.ic v(xout.hold2)=-5.94033e-06
.ic v(xout.hold3)=-3.00913e-06
.ic v(xout.in_b)=1.25999
.ic v(xout.late0)=1.26
.ic v(xout.late0_b)=-5.85908e-05
.ic v(xout.late0_s)=1.25993
.ic v(xout.late1)=1.72347e-06
.ic v(xout.late1_b)=1.25993
.ic v(xout.late1_s)=-5.85376e-05
.ic v(xout.mid)=0.630204
.ic v(xout.nand0_a)=-1.22658e-05
.ic v(xout.nand0_b)=-1.1094e-05
.ic v(xout.nand1_a)=-1.22613e-05
.ic v(xout.nand1_b)=-1.10902e-05
.ic v(xout.nand2_a)=0.654928
.ic v(xout.nand2_b)=-1.06412e-05
.ic v(xout.nand3_a)=0.654928
.ic v(xout.nand3_b)=-1.06411e-05
.ic v(xout.nor0_a)=1.25966
.ic v(xout.nor0_b)=1.25973
.ic v(xout.nor1_a)=1.25965
.ic v(xout.nor1_b)=1.25973
.ic v(xout.nor2_a)=0.318392
.ic v(xout.nor2_b)=1.25997
.ic v(xout.nor3_a)=0.318391
.ic v(xout.nor3_b)=1.25997
.ic v(xout.obias0_b)=-2.96858e-05
.ic v(xout.obias1_b)=1.25998
.ic v(xout.omirror)=0.81389
.ic v(xout.otail)=0.283347
.ic v(xout.rise0)=0.828544
.ic v(xout.rise0_p)=0.828332
.ic v(xout.rise1)=0.630282
.ic v(xout.rise1_p)=0.630335
.ic v(xout.seg0_b)=0.000379375
.ic v(xout.seg1_b)=0.000398063
.ic v(xout.seg2_b)=1.25999
.ic v(xout.seg3_b)=1.25999
.ic v(xout.tap0)=0.526625
.ic v(xout.tap1)=-7.50661e-06
.ic v(xout.trim_n)=-1.52264e-06
.ic v(xout.trim_p)=1.25999
.ic v(xout.vt)=0.828321
.ic v(xout.xc1.1)=0.637207
.ic v(xout.xc2.1)=0.630204
.ic v(xout.xc3.1)=0.828321
.ic v(xout.xc4.1)=1.26
.ic v(xout.xc5.1)=1.72347e-06
.ic v(xout.xr1.dt)=0
.ic v(xout.xr2.dt)=0
.ic v(xout.xr3.dt)=0
.ic v(xout.xr4.dt)=0
.ic v(xout.xr5.dt)=0
.ic v(xstage.n1)=1.46414
.ic v(xstage.n2)=0.000452562
.ic v(xstage.n3)=0.834441
.ic v(xstage.qb)=1.25987
.ic v(xstage.qi)=-0.000170074
.ic v(xstage.x)=8.84311e-05
.ic v(xstage.y)=-0.0601724
.ic v(xtap1.avg_out)=0.592528
.ic v(xtap1.avg_outb)=0.661703
.ic v(xtap1.bias_n)=0.372765
.ic v(xtap1.bias_r1)=0.957029
.ic v(xtap1.bias_r2)=0.664877
.ic v(xtap1.bias_top)=1.2491
.ic v(xtap1.drive)=1.26352
.ic v(xtap1.enb)=0.00269766
.ic v(xtap1.gate_mid)=1.24583
.ic v(xtap1.gated)=1.23276
.ic v(xtap1.mirror)=0.78824
.ic v(xtap1.outb)=1.20913
.ic v(xtap1.outb_mid)=1.23521
.ic v(xtap1.preset)=0.680781
.ic v(xtap1.restored)=1.09063
.ic v(xtap1.sharp)=-0.0175035
.ic v(xtap1.slow)=0.00554198
.ic v(xtap1.slow2)=0.463336
.ic v(xtap1.source)=0.255627
.ic v(xtap1.starve_n)=0.00707372
.ic v(xtap1.starve_n2)=0.184981
.ic v(xtap1.starve_p)=1.26192
.ic v(xtap1.starve_p2)=1.27246
.ic v(xtap1.vc)=0.685639
.ic v(xtap1.vc_hold)=0.680586
.ic v(xtap1.xc1.1)=0.592529
.ic v(xtap1.xc2.1)=0.661701
.ic v(xtap1.xc3.1)=0.680586
.ic v(xtap1.xc4.1)=0.680781
.ic v(xtap1.xr1.dt)=0
.ic v(xtap1.xr2.dt)=0
.ic v(xtap1.xr3.dt)=0
.ic v(xtap1.xr4.dt)=0
.ic v(xtap1.xr5.dt)=0
.ic v(xtap1.xr8.dt)=0
