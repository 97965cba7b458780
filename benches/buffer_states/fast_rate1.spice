* node voltages at the end of a nominal run of benches/buffer.sp (schematic), written by benches/buffer.py with BUFFER_SETTLING=1
.ic v(aon0)=0
.ic v(aon1)=0.00807254
.ic v(aon2)=0
.ic v(bias_en)=1.26
.ic v(chain)=1.25999
.ic v(clk_out)=0.00114827
.ic v(clock)=1.26009
.ic v(iref_cp)=1.26
.ic v(iref_div)=1.26
.ic v(iref_out)=0.512323
.ic v(iref_vco)=1.26
.ic v(muxout)=8.02945e-06
.ic v(next)=1.25999
.ic v(obias0)=1.25999
.ic v(obias1)=-4.03238e-06
.ic v(rst_n)=1.25999
.ic v(seg0)=1.26
.ic v(seg1)=1.26
.ic v(seg2)=-2.72144e-09
.ic v(seg3)=-2.46117e-09
.ic v(tap0)=0
.ic v(tap1)=0.0271046
.ic v(tap2)=0
.ic v(tap_en0)=-2.59248e-07
.ic v(tap_en1)=1.25999
.ic v(tap_en2)=7.05632e-08
.ic v(vdd)=1.26
.ic v(vmid)=0.629999
.ic v(xbias.divbot)=0.00132027
.ic v(xbias.enb)=4.90663e-08
.ic v(xbias.fb)=0.560528
.ic v(xbias.load)=0.733148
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
.ic v(xmux.a1_0)=-2.26605e-06
.ic v(xmux.a1_0_nmid)=-4.57033e-08
.ic v(xmux.a1_0_pmid)=0.679906
.ic v(xmux.a1_1)=1.25509
.ic v(xmux.a1_1_nmid)=0.547764
.ic v(xmux.a1_1_pmid)=1.25988
.ic v(xmux.a1_2)=-2.30672e-06
.ic v(xmux.a1_2_nmid)=4.47716e-08
.ic v(xmux.a1_2_pmid)=0.679905
.ic v(xmux.a2_0)=-1.94723e-06
.ic v(xmux.a2_0_nmid)=9.04859e-08
.ic v(xmux.a2_0_pmid)=0.679921
.ic v(xmux.a2_1)=1.25857
.ic v(xmux.a2_1_nmid)=0.547761
.ic v(xmux.a2_1_pmid)=1.25988
.ic v(xmux.a2_2)=-1.94131e-06
.ic v(xmux.a2_2_nmid)=1.89024e-07
.ic v(xmux.a2_2_pmid)=0.679919
.ic v(xmux.b1_0)=1.26
.ic v(xmux.b1_0_nmid)=-5.3208e-06
.ic v(xmux.b1_1)=0.000360407
.ic v(xmux.b1_1_nmid)=0.000237872
.ic v(xmux.b1_2)=1.26
.ic v(xmux.b1_2_nmid)=-5.28248e-06
.ic v(xmux.b2_0)=1.26
.ic v(xmux.b2_0_nmid)=-5.15218e-06
.ic v(xmux.b2_1)=0.000135589
.ic v(xmux.b2_1_nmid)=0.000100175
.ic v(xmux.b2_2)=1.26
.ic v(xmux.b2_2_nmid)=-5.12597e-06
.ic v(xmux.c1_0)=1.26
.ic v(xmux.c1_0_nmid)=1.09024
.ic v(xmux.c1_0_pmid)=1.26
.ic v(xmux.c1_1)=0.000195804
.ic v(xmux.c1_1_nmid)=0.000166228
.ic v(xmux.c1_1_pmid)=0.18771
.ic v(xmux.c1_2)=1.26
.ic v(xmux.c1_2_nmid)=1.09024
.ic v(xmux.c1_2_pmid)=1.26
.ic v(xmux.c2_0)=1.26
.ic v(xmux.c2_0_nmid)=1.09024
.ic v(xmux.c2_0_pmid)=1.26
.ic v(xmux.c2_1)=-0.00106091
.ic v(xmux.c2_1_nmid)=-0.000510569
.ic v(xmux.c2_1_pmid)=0.188009
.ic v(xmux.c2_2)=1.26
.ic v(xmux.c2_2_nmid)=1.09022
.ic v(xmux.c2_2_pmid)=1.26
.ic v(xmux.ckn_0)=1.26
.ic v(xmux.ckn_1)=1.25975
.ic v(xmux.ckn_2)=1.26
.ic v(xmux.ckp_0)=-2.19235e-06
.ic v(xmux.ckp_1)=-1.35356e-05
.ic v(xmux.ckp_2)=-1.69691e-06
.ic v(xmux.d1_0)=-5.02493e-06
.ic v(xmux.d1_0_pmid1)=1.21793
.ic v(xmux.d1_0_pmid2)=1.25999
.ic v(xmux.d1_1)=1.25601
.ic v(xmux.d1_1_pmid1)=1.25717
.ic v(xmux.d1_1_pmid2)=1.25855
.ic v(xmux.d1_2)=-5.29059e-06
.ic v(xmux.d1_2_pmid1)=0.941788
.ic v(xmux.d1_2_pmid2)=0.941776
.ic v(xmux.en_0)=0.000161915
.ic v(xmux.en_0_nmid)=-1.76503e-07
.ic v(xmux.en_0_pmid)=1.22319
.ic v(xmux.en_1)=1.26061
.ic v(xmux.en_1_nmid)=0.674463
.ic v(xmux.en_1_pmid)=1.26
.ic v(xmux.en_2)=7.39433e-05
.ic v(xmux.en_2_nmid)=-1.25827e-07
.ic v(xmux.en_2_pmid)=1.22319
.ic v(xmux.enb_0)=1.26
.ic v(xmux.enb_1)=4.88617e-06
.ic v(xmux.enb_2)=1.26
.ic v(xmux.gated_0)=1.26
.ic v(xmux.gated_0_nmid)=0.0456944
.ic v(xmux.gated_1)=1.26008
.ic v(xmux.gated_1_nmid)=3.40978e-05
.ic v(xmux.gated_2)=1.26
.ic v(xmux.gated_2_nmid)=0.0456665
.ic v(xmux.inb_0)=1.25999
.ic v(xmux.inb_1)=1.26008
.ic v(xmux.inb_2)=1.25999
.ic v(xmux.out_nmid1)=1.17592e-05
.ic v(xmux.out_nmid2)=9.50423e-06
.ic v(xmux.q1_0)=-2.80805e-06
.ic v(xmux.q1_0_pmid)=1.25999
.ic v(xmux.q1_1)=1.25909
.ic v(xmux.q1_1_pmid)=1.25949
.ic v(xmux.q1_2)=-2.75563e-06
.ic v(xmux.q1_2_pmid)=1.25999
.ic v(xmux.q2_0)=0.000143856
.ic v(xmux.q2_0_pmid)=1.25999
.ic v(xmux.q2_1)=1.26041
.ic v(xmux.q2_1_pmid)=1.26022
.ic v(xmux.q2_2)=6.50476e-05
.ic v(xmux.q2_2_pmid)=1.25999
.ic v(xmux.rst)=3.77334e-05
.ic v(xmux.selb_0)=1.26
.ic v(xmux.selb_1)=0.000135282
.ic v(xmux.selb_2)=1.26
.ic v(xnext.n1)=1.47835
.ic v(xnext.n2)=0.000369425
.ic v(xnext.n3)=0.817073
.ic v(xnext.qb)=1.25978
.ic v(xnext.qi)=-0.000125583
.ic v(xnext.x)=0.00037511
.ic v(xnext.y)=-0.0392257
.ic v(xout.average)=0.635907
.ic v(xout.bias_n)=0.645505
.ic v(xout.bias_p)=0.562578
.ic v(xout.data)=2.78066e-05
.ic v(xout.fall0)=0.63022
.ic v(xout.fall0_p)=0.630273
.ic v(xout.fall1)=0.822399
.ic v(xout.fall1_p)=0.822152
.ic v(xout.gate_n0)=1.25966
.ic v(xout.gate_n1)=1.25965
.ic v(xout.gate_n2)=-3.92614e-05
.ic v(xout.gate_n3)=-3.92612e-05
.ic v(xout.gate_p0)=1.25998
.ic v(xout.gate_p1)=1.25998
.ic v(xout.gate_p2)=1.25999
.ic v(xout.gate_p3)=1.25999
.ic v(xout.hold1)=0.0392137
.ic v(xout.hold2)=-5.20242e-06
.ic v(xout.hold3)=-2.64211e-06
.ic v(xout.in_b)=1.25999
.ic v(xout.late0)=1.26
.ic v(xout.late0_b)=-5.86057e-05
.ic v(xout.late0_s)=1.25993
.ic v(xout.late1)=1.76729e-06
.ic v(xout.late1_b)=1.25993
.ic v(xout.late1_s)=-5.85501e-05
.ic v(xout.mid)=0.630143
.ic v(xout.nand0_a)=-1.10609e-05
.ic v(xout.nand0_b)=-1.09481e-05
.ic v(xout.nand1_a)=-1.10574e-05
.ic v(xout.nand1_b)=-1.09451e-05
.ic v(xout.nand2_a)=0.655007
.ic v(xout.nand2_b)=-1.03156e-05
.ic v(xout.nand3_a)=0.655007
.ic v(xout.nand3_b)=-1.03156e-05
.ic v(xout.nor0_a)=1.25969
.ic v(xout.nor0_b)=1.25976
.ic v(xout.nor1_a)=1.25969
.ic v(xout.nor1_b)=1.25975
.ic v(xout.nor2_a)=0.33174
.ic v(xout.nor2_b)=1.25997
.ic v(xout.nor3_a)=0.331739
.ic v(xout.nor3_b)=1.25997
.ic v(xout.obias0_b)=-2.90881e-05
.ic v(xout.obias1_b)=1.25998
.ic v(xout.omirror)=0.813868
.ic v(xout.otail)=0.282663
.ic v(xout.rise0)=0.822403
.ic v(xout.rise0_p)=0.822152
.ic v(xout.rise1)=0.630219
.ic v(xout.rise1_p)=0.630273
.ic v(xout.seg0_b)=0.00033623
.ic v(xout.seg1_b)=0.000352919
.ic v(xout.seg2_b)=1.25999
.ic v(xout.seg3_b)=1.25999
.ic v(xout.tap0)=0.526531
.ic v(xout.tap1)=-7.22813e-06
.ic v(xout.trim_n)=-1.46062e-06
.ic v(xout.trim_p)=1.25999
.ic v(xout.vt)=0.822142
.ic v(xout.xc1.1)=0.635909
.ic v(xout.xc2.1)=0.630143
.ic v(xout.xc3.1)=0.822142
.ic v(xout.xc4.1)=1.26
.ic v(xout.xc5.1)=1.76729e-06
.ic v(xout.xr1.dt)=0
.ic v(xout.xr2.dt)=0
.ic v(xout.xr3.dt)=0
.ic v(xout.xr4.dt)=0
.ic v(xout.xr5.dt)=0
.ic v(xstage.n1)=1.47165
.ic v(xstage.n2)=8.95493e-06
.ic v(xstage.n3)=0.834155
.ic v(xstage.qb)=1.25997
.ic v(xstage.qi)=0.000122355
.ic v(xstage.x)=9.04193e-05
.ic v(xstage.y)=-0.0548743
.ic v(xtap1.avg_out)=0.5925
.ic v(xtap1.avg_outb)=0.661592
.ic v(xtap1.bias_n)=0.372762
.ic v(xtap1.bias_r1)=0.957027
.ic v(xtap1.bias_r2)=0.664877
.ic v(xtap1.bias_top)=1.2491
.ic v(xtap1.drive)=1.27615
.ic v(xtap1.enb)=0.0022717
.ic v(xtap1.gate_mid)=1.24625
.ic v(xtap1.gated)=1.23435
.ic v(xtap1.mirror)=0.788995
.ic v(xtap1.outb)=1.20918
.ic v(xtap1.outb_mid)=1.23528
.ic v(xtap1.preset)=0.682677
.ic v(xtap1.restored)=1.10764
.ic v(xtap1.sharp)=0.08848
.ic v(xtap1.slow)=0.00743756
.ic v(xtap1.slow2)=0.338964
.ic v(xtap1.source)=0.255601
.ic v(xtap1.starve_n)=0.00474357
.ic v(xtap1.starve_n2)=0.174741
.ic v(xtap1.starve_p)=1.261
.ic v(xtap1.starve_p2)=1.26504
.ic v(xtap1.vc)=0.685048
.ic v(xtap1.vc_hold)=0.682391
.ic v(xtap1.xc1.1)=0.592501
.ic v(xtap1.xc2.1)=0.661591
.ic v(xtap1.xc3.1)=0.682391
.ic v(xtap1.xc4.1)=0.682677
.ic v(xtap1.xr1.dt)=0
.ic v(xtap1.xr2.dt)=0
.ic v(xtap1.xr3.dt)=0
.ic v(xtap1.xr4.dt)=0
.ic v(xtap1.xr5.dt)=0
.ic v(xtap1.xr8.dt)=0
