* node voltages at the end of a nominal run of benches/buffer.sp at slow (schematic), written by benches/buffer.py with BUFFER_SETTLING=1
.ic v(aon0)=0
.ic v(aon1)=0
.ic v(aon2)=-8.35903e-06
.ic v(bias_en)=1.14
.ic v(chain)=1.14013
.ic v(clk_out)=0.034373
.ic v(clock)=1.13993
.ic v(iref_cp)=1.14
.ic v(iref_div)=1.14
.ic v(iref_out)=0.564522
.ic v(iref_vco)=1.14
.ic v(muxout)=1.13613
.ic v(next)=1.14
.ic v(obias0)=4.39346e-07
.ic v(obias1)=4.46072e-07
.ic v(rst_n)=1.14001
.ic v(seg0)=1.13627
.ic v(seg1)=0.000100637
.ic v(seg2)=0.000100777
.ic v(seg3)=0.000100793
.ic v(tap0)=0
.ic v(tap1)=0
.ic v(tap2)=1.09755
.ic v(tap_en0)=6.14829e-08
.ic v(tap_en1)=6.95104e-08
.ic v(tap_en2)=1.14001
.ic v(vdd)=1.14
.ic v(vmid)=0.569999
.ic v(xbias.divbot)=0.00156091
.ic v(xbias.enb)=8.58275e-07
.ic v(xbias.fb)=0.507177
.ic v(xbias.load)=0.590524
.ic v(xbias.nbias)=0.367904
.ic v(xbias.pbias)=0.583052
.ic v(xbias.rref)=0.253589
.ic v(xbias.sense)=1.10368
.ic v(xbias.tail)=0.263462
.ic v(xbias.vmid1)=0.9975
.ic v(xbias.vmid2)=0.855
.ic v(xbias.vmid3)=0.7125
.ic v(xbias.vmid5)=0.4275
.ic v(xbias.vmid6)=0.285
.ic v(xbias.vmid7)=0.1425
.ic v(xbias.vref)=0.507534
.ic v(xbias.vref1)=1.01351
.ic v(xbias.vref2)=0.887013
.ic v(xbias.vref3)=0.76052
.ic v(xbias.vref4)=0.634027
.ic v(xbias.vref6)=0.38104
.ic v(xbias.vref7)=0.254547
.ic v(xbias.vref8)=0.128054
.ic v(xbias.xc1.1)=0.583052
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
.ic v(xmux.a1_0)=-3.81397e-07
.ic v(xmux.a1_0_nmid)=-2.24579e-08
.ic v(xmux.a1_0_pmid)=0.555556
.ic v(xmux.a1_1)=-1.87228e-07
.ic v(xmux.a1_1_nmid)=2.63221e-08
.ic v(xmux.a1_1_pmid)=0.555557
.ic v(xmux.a1_2)=1.14002
.ic v(xmux.a1_2_nmid)=0.58522
.ic v(xmux.a1_2_pmid)=1.14
.ic v(xmux.a2_0)=1.79878e-06
.ic v(xmux.a2_0_nmid)=1.4714e-07
.ic v(xmux.a2_0_pmid)=0.555566
.ic v(xmux.a2_1)=1.77534e-06
.ic v(xmux.a2_1_nmid)=2.01875e-07
.ic v(xmux.a2_1_pmid)=0.555567
.ic v(xmux.a2_2)=1.14003
.ic v(xmux.a2_2_nmid)=0.585357
.ic v(xmux.a2_2_pmid)=1.14
.ic v(xmux.b1_0)=1.14
.ic v(xmux.b1_0_nmid)=2.14111e-06
.ic v(xmux.b1_1)=1.14
.ic v(xmux.b1_1_nmid)=2.15558e-06
.ic v(xmux.b1_2)=-2.65647e-06
.ic v(xmux.b1_2_nmid)=5.49202e-05
.ic v(xmux.b2_0)=1.14
.ic v(xmux.b2_0_nmid)=3.03527e-06
.ic v(xmux.b2_1)=1.14
.ic v(xmux.b2_1_nmid)=3.04881e-06
.ic v(xmux.b2_2)=7.09701e-06
.ic v(xmux.b2_2_nmid)=5.66264e-05
.ic v(xmux.c1_0)=1.14
.ic v(xmux.c1_0_nmid)=0.954498
.ic v(xmux.c1_0_pmid)=1.14
.ic v(xmux.c1_1)=1.14
.ic v(xmux.c1_1_nmid)=0.9545
.ic v(xmux.c1_1_pmid)=1.14
.ic v(xmux.c1_2)=-2.05581e-05
.ic v(xmux.c1_2_nmid)=1.69108e-05
.ic v(xmux.c1_2_pmid)=0.232915
.ic v(xmux.c2_0)=1.14
.ic v(xmux.c2_0_nmid)=0.954501
.ic v(xmux.c2_0_pmid)=1.14
.ic v(xmux.c2_1)=1.14
.ic v(xmux.c2_1_nmid)=0.954499
.ic v(xmux.c2_1_pmid)=1.14
.ic v(xmux.c2_2)=2.39667e-06
.ic v(xmux.c2_2_nmid)=4.2739e-05
.ic v(xmux.c2_2_pmid)=0.232658
.ic v(xmux.ckn_0)=1.14
.ic v(xmux.ckn_1)=1.14
.ic v(xmux.ckn_2)=1.14
.ic v(xmux.ckp_0)=-6.60651e-08
.ic v(xmux.ckp_1)=-1.80496e-07
.ic v(xmux.ckp_2)=-0.000112774
.ic v(xmux.d1_0)=-3.01107e-06
.ic v(xmux.d1_0_pmid1)=1.09917
.ic v(xmux.d1_0_pmid2)=1.09916
.ic v(xmux.d1_1)=-3.0476e-06
.ic v(xmux.d1_1_pmid1)=1.09917
.ic v(xmux.d1_1_pmid2)=1.09916
.ic v(xmux.d1_2)=1.14
.ic v(xmux.d1_2_pmid1)=1.13998
.ic v(xmux.d1_2_pmid2)=1.14002
.ic v(xmux.en_0)=-2.41448e-07
.ic v(xmux.en_0_nmid)=-2.44638e-06
.ic v(xmux.en_0_pmid)=1.10434
.ic v(xmux.en_1)=-4.93143e-07
.ic v(xmux.en_1_nmid)=3.21182e-07
.ic v(xmux.en_1_pmid)=1.10437
.ic v(xmux.en_2)=1.13968
.ic v(xmux.en_2_nmid)=0.916108
.ic v(xmux.en_2_pmid)=1.13959
.ic v(xmux.enb_0)=1.14
.ic v(xmux.enb_1)=1.14
.ic v(xmux.enb_2)=4.13925e-05
.ic v(xmux.gated_0)=1.14051
.ic v(xmux.gated_0_nmid)=0.0541962
.ic v(xmux.gated_1)=1.1406
.ic v(xmux.gated_1_nmid)=0.0542403
.ic v(xmux.gated_2)=0.00019168
.ic v(xmux.gated_2_nmid)=0.00137627
.ic v(xmux.inb_0)=1.14
.ic v(xmux.inb_1)=1.14
.ic v(xmux.inb_2)=-3.09902e-06
.ic v(xmux.out_nmid1)=0.707031
.ic v(xmux.out_nmid2)=0.673161
.ic v(xmux.q1_0)=2.21449e-07
.ic v(xmux.q1_0_pmid)=1.13999
.ic v(xmux.q1_1)=2.27216e-07
.ic v(xmux.q1_1_pmid)=1.13999
.ic v(xmux.q1_2)=1.14
.ic v(xmux.q1_2_pmid)=1.13996
.ic v(xmux.q2_0)=6.11847e-06
.ic v(xmux.q2_0_pmid)=1.13999
.ic v(xmux.q2_1)=1.26186e-06
.ic v(xmux.q2_1_pmid)=1.13999
.ic v(xmux.q2_2)=1.13999
.ic v(xmux.q2_2_pmid)=1.14002
.ic v(xmux.rst)=-8.38681e-07
.ic v(xmux.selb_0)=1.14
.ic v(xmux.selb_1)=1.14
.ic v(xmux.selb_2)=-1.04116e-06
.ic v(xnext.n1)=1.25947
.ic v(xnext.n2)=0.000717454
.ic v(xnext.n3)=0.782641
.ic v(xnext.qb)=1.1399
.ic v(xnext.qi)=-0.000172878
.ic v(xnext.x)=0.000207572
.ic v(xnext.y)=-0.0907821
.ic v(xout.average)=0.451925
.ic v(xout.bias_n)=0.604874
.ic v(xout.bias_p)=0.509536
.ic v(xout.data)=1.12111
.ic v(xout.fall0)=0.76668
.ic v(xout.fall0_p)=0.766186
.ic v(xout.fall1)=0.76668
.ic v(xout.fall1_p)=0.766186
.ic v(xout.gate_n0)=0.00765109
.ic v(xout.gate_n1)=0.00253287
.ic v(xout.gate_n2)=0.00253298
.ic v(xout.gate_n3)=0.00253295
.ic v(xout.gate_p0)=0.297059
.ic v(xout.gate_p1)=1.16451
.ic v(xout.gate_p2)=1.16451
.ic v(xout.gate_p3)=1.16451
.ic v(xout.hold1)=-0.000450472
.ic v(xout.hold2)=-0.000429583
.ic v(xout.hold3)=-0.000276374
.ic v(xout.in_b)=0.00456804
.ic v(xout.late0)=3.35826e-07
.ic v(xout.late0_b)=1.13999
.ic v(xout.late0_s)=-4.49812e-06
.ic v(xout.late1)=3.35827e-07
.ic v(xout.late1_b)=1.13999
.ic v(xout.late1_s)=-4.49817e-06
.ic v(xout.mid)=0.567192
.ic v(xout.nand0_a)=0.262442
.ic v(xout.nand0_b)=0.225205
.ic v(xout.nand1_a)=0.957098
.ic v(xout.nand1_b)=-0.000649575
.ic v(xout.nand2_a)=0.957098
.ic v(xout.nand2_b)=-0.000649552
.ic v(xout.nand3_a)=0.957098
.ic v(xout.nand3_b)=-0.00064954
.ic v(xout.nor0_a)=1.14648
.ic v(xout.nor0_b)=1.14588
.ic v(xout.nor1_a)=0.571612
.ic v(xout.nor1_b)=1.13962
.ic v(xout.nor2_a)=0.571607
.ic v(xout.nor2_b)=1.13962
.ic v(xout.nor3_a)=0.5716
.ic v(xout.nor3_b)=1.13962
.ic v(xout.obias0_b)=1.14
.ic v(xout.obias1_b)=1.14
.ic v(xout.omirror)=0.717873
.ic v(xout.otail)=0.212232
.ic v(xout.rise0)=0.567202
.ic v(xout.rise0_p)=0.567216
.ic v(xout.rise1)=0.567202
.ic v(xout.rise1_p)=0.567216
.ic v(xout.seg0_b)=-0.0144645
.ic v(xout.seg1_b)=1.14522
.ic v(xout.seg2_b)=1.1452
.ic v(xout.seg3_b)=1.14517
.ic v(xout.tap0)=2.77761e-06
.ic v(xout.tap1)=2.65424e-06
.ic v(xout.trim_n)=0.00418228
.ic v(xout.trim_p)=1.16091
.ic v(xout.vt)=0.766194
.ic v(xout.xc1.1)=0.451926
.ic v(xout.xc2.1)=0.567192
.ic v(xout.xc3.1)=0.766194
.ic v(xout.xc4.1)=3.35824e-07
.ic v(xout.xc5.1)=3.35825e-07
.ic v(xout.xr1.dt)=0
.ic v(xout.xr2.dt)=0
.ic v(xout.xr3.dt)=0
.ic v(xout.xr4.dt)=0
.ic v(xout.xr5.dt)=0
.ic v(xstage.n1)=1.2976
.ic v(xstage.n2)=-6.31122e-05
.ic v(xstage.n3)=0.78497
.ic v(xstage.qb)=1.13987
.ic v(xstage.qi)=3.96874e-05
.ic v(xstage.x)=4.57329e-05
.ic v(xstage.y)=-0.0519772
.ic v(xtap2.avg_out)=0.49859
.ic v(xtap2.avg_outb)=0.635724
.ic v(xtap2.bias_n)=0.376004
.ic v(xtap2.bias_r1)=0.87591
.ic v(xtap2.bias_r2)=0.62606
.ic v(xtap2.bias_top)=1.12567
.ic v(xtap2.drive)=-8.49568e-05
.ic v(xtap2.enb)=1.52252e-05
.ic v(xtap2.gate_mid)=1.13993
.ic v(xtap2.gated)=1.14004
.ic v(xtap2.mirror)=0.65448
.ic v(xtap2.outb)=0.061181
.ic v(xtap2.outb_mid)=1.14004
.ic v(xtap2.preset)=0.608431
.ic v(xtap2.restored)=1.14038
.ic v(xtap2.sharp)=1.14066
.ic v(xtap2.slow)=0.000662481
.ic v(xtap2.slow2)=0.00164666
.ic v(xtap2.source)=0.218798
.ic v(xtap2.starve_n)=-0.00049129
.ic v(xtap2.starve_n2)=-0.00135337
.ic v(xtap2.starve_p)=1.14015
.ic v(xtap2.starve_p2)=1.14018
.ic v(xtap2.vc)=0.626599
.ic v(xtap2.vc_hold)=0.60874
.ic v(xtap2.xc1.1)=0.498589
.ic v(xtap2.xc2.1)=0.635725
.ic v(xtap2.xc3.1)=0.60874
.ic v(xtap2.xc4.1)=0.608431
.ic v(xtap2.xr1.dt)=0
.ic v(xtap2.xr2.dt)=0
.ic v(xtap2.xr3.dt)=0
.ic v(xtap2.xr4.dt)=0
.ic v(xtap2.xr5.dt)=0
.ic v(xtap2.xr8.dt)=0
