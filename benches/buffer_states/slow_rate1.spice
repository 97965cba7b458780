* node voltages at the end of a nominal run of benches/buffer.sp at slow (schematic), written by benches/buffer.py with BUFFER_SETTLING=1
.ic v(aon0)=0
.ic v(aon1)=0.520066
.ic v(aon2)=0
.ic v(bias_en)=1.14
.ic v(chain)=1.13859
.ic v(clk_out)=1.11365
.ic v(clock)=1.13988
.ic v(iref_cp)=1.14
.ic v(iref_div)=1.14
.ic v(iref_out)=0.564693
.ic v(iref_vco)=1.14
.ic v(muxout)=0.353221
.ic v(next)=-0.0438092
.ic v(obias0)=1.14
.ic v(obias1)=-9.77799e-07
.ic v(rst_n)=1.14003
.ic v(seg0)=1.13997
.ic v(seg1)=1.13997
.ic v(seg2)=2.50872e-05
.ic v(seg3)=2.50814e-05
.ic v(tap0)=0
.ic v(tap1)=0.050447
.ic v(tap2)=0
.ic v(tap_en0)=-1.32209e-07
.ic v(tap_en1)=1.14
.ic v(tap_en2)=3.38377e-08
.ic v(vdd)=1.14
.ic v(vmid)=0.569999
.ic v(xbias.divbot)=0.00156091
.ic v(xbias.enb)=8.58327e-07
.ic v(xbias.fb)=0.507177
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
.ic v(xmux.a1_0)=-3.53225e-06
.ic v(xmux.a1_0_nmid)=3.58281e-07
.ic v(xmux.a1_0_pmid)=0.60476
.ic v(xmux.a1_1)=1.14465
.ic v(xmux.a1_1_nmid)=0.876184
.ic v(xmux.a1_1_pmid)=1.14325
.ic v(xmux.a1_2)=-4.9381e-06
.ic v(xmux.a1_2_nmid)=1.78218e-07
.ic v(xmux.a1_2_pmid)=0.604761
.ic v(xmux.a2_0)=2.76622e-06
.ic v(xmux.a2_0_nmid)=2.25322e-07
.ic v(xmux.a2_0_pmid)=0.604798
.ic v(xmux.a2_1)=1.14345
.ic v(xmux.a2_1_nmid)=0.876104
.ic v(xmux.a2_1_pmid)=1.14272
.ic v(xmux.a2_2)=2.91065e-06
.ic v(xmux.a2_2_nmid)=1.73322e-08
.ic v(xmux.a2_2_pmid)=0.604796
.ic v(xmux.b1_0)=1.14
.ic v(xmux.b1_0_nmid)=2.29268e-06
.ic v(xmux.b1_1)=0.00262042
.ic v(xmux.b1_1_nmid)=0.00133871
.ic v(xmux.b1_2)=1.14
.ic v(xmux.b1_2_nmid)=2.23383e-06
.ic v(xmux.b2_0)=1.14
.ic v(xmux.b2_0_nmid)=1.52426e-06
.ic v(xmux.b2_1)=0.00170079
.ic v(xmux.b2_1_nmid)=0.000861895
.ic v(xmux.b2_2)=1.14
.ic v(xmux.b2_2_nmid)=1.46644e-06
.ic v(xmux.c1_0)=1.14
.ic v(xmux.c1_0_nmid)=0.957795
.ic v(xmux.c1_0_pmid)=1.14
.ic v(xmux.c1_1)=0.00327542
.ic v(xmux.c1_1_nmid)=0.000793796
.ic v(xmux.c1_1_pmid)=0.508982
.ic v(xmux.c1_2)=1.14
.ic v(xmux.c1_2_nmid)=0.957796
.ic v(xmux.c1_2_pmid)=1.14
.ic v(xmux.c2_0)=1.14003
.ic v(xmux.c2_0_nmid)=0.957772
.ic v(xmux.c2_0_pmid)=1.14002
.ic v(xmux.c2_1)=0.00182258
.ic v(xmux.c2_1_nmid)=0.000740466
.ic v(xmux.c2_1_pmid)=0.508245
.ic v(xmux.c2_2)=1.14001
.ic v(xmux.c2_2_nmid)=0.957772
.ic v(xmux.c2_2_pmid)=1.14001
.ic v(xmux.ckn_0)=1.14
.ic v(xmux.ckn_1)=0.0171445
.ic v(xmux.ckn_2)=1.14
.ic v(xmux.ckp_0)=1.88457e-06
.ic v(xmux.ckp_1)=1.14423
.ic v(xmux.ckp_2)=2.66133e-06
.ic v(xmux.d1_0)=3.18616e-06
.ic v(xmux.d1_0_pmid1)=1.09782
.ic v(xmux.d1_0_pmid2)=1.14002
.ic v(xmux.d1_1)=1.14192
.ic v(xmux.d1_1_pmid1)=1.14094
.ic v(xmux.d1_1_pmid2)=1.14038
.ic v(xmux.d1_2)=2.8772e-06
.ic v(xmux.d1_2_pmid1)=1.0992
.ic v(xmux.d1_2_pmid2)=1.09921
.ic v(xmux.en_0)=-8.76613e-06
.ic v(xmux.en_0_nmid)=4.79949e-06
.ic v(xmux.en_0_pmid)=1.10439
.ic v(xmux.en_1)=1.14016
.ic v(xmux.en_1_nmid)=0.621392
.ic v(xmux.en_1_pmid)=1.14001
.ic v(xmux.en_2)=-3.54509e-05
.ic v(xmux.en_2_nmid)=-1.37162e-07
.ic v(xmux.en_2_pmid)=1.1044
.ic v(xmux.enb_0)=1.14002
.ic v(xmux.enb_1)=-6.20599e-05
.ic v(xmux.enb_2)=1.14001
.ic v(xmux.gated_0)=1.10477
.ic v(xmux.gated_0_nmid)=0.054199
.ic v(xmux.gated_1)=1.1179
.ic v(xmux.gated_1_nmid)=-0.00014676
.ic v(xmux.gated_2)=1.12995
.ic v(xmux.gated_2_nmid)=0.0541842
.ic v(xmux.inb_0)=1.14001
.ic v(xmux.inb_1)=1.13869
.ic v(xmux.inb_2)=1.14002
.ic v(xmux.out_nmid1)=0.190004
.ic v(xmux.out_nmid2)=0.0845216
.ic v(xmux.q1_0)=3.83495e-06
.ic v(xmux.q1_0_pmid)=1.14001
.ic v(xmux.q1_1)=1.14201
.ic v(xmux.q1_1_pmid)=1.14101
.ic v(xmux.q1_2)=3.83017e-06
.ic v(xmux.q1_2_pmid)=1.14001
.ic v(xmux.q2_0)=-7.33092e-06
.ic v(xmux.q2_0_pmid)=1.14001
.ic v(xmux.q2_1)=1.14044
.ic v(xmux.q2_1_pmid)=1.14036
.ic v(xmux.q2_2)=-1.33724e-05
.ic v(xmux.q2_2_pmid)=1.14001
.ic v(xmux.rst)=-9.69189e-05
.ic v(xmux.selb_0)=1.14
.ic v(xmux.selb_1)=0.000210245
.ic v(xmux.selb_2)=1.14
.ic v(xnext.n1)=1.30087
.ic v(xnext.n2)=-0.0121129
.ic v(xnext.n3)=0.622343
.ic v(xnext.qb)=1.05915
.ic v(xnext.qi)=0.518248
.ic v(xnext.x)=0.285522
.ic v(xnext.y)=-0.0255318
.ic v(xout.average)=0.554361
.ic v(xout.bias_n)=0.641115
.ic v(xout.bias_p)=0.421274
.ic v(xout.data)=1.14206
.ic v(xout.fall0)=0.569798
.ic v(xout.fall0_p)=0.569755
.ic v(xout.fall1)=0.703947
.ic v(xout.fall1_p)=0.703956
.ic v(xout.gate_n0)=0.00107722
.ic v(xout.gate_n1)=0.00107788
.ic v(xout.gate_n2)=0.000845282
.ic v(xout.gate_n3)=0.000845275
.ic v(xout.gate_p0)=0.00571874
.ic v(xout.gate_p1)=0.00571872
.ic v(xout.gate_p2)=1.15262
.ic v(xout.gate_p3)=1.15262
.ic v(xout.hold1)=0.0467874
.ic v(xout.hold2)=6.24057e-05
.ic v(xout.hold3)=4.53551e-05
.ic v(xout.in_b)=0.0136131
.ic v(xout.late0)=1.14
.ic v(xout.late0_b)=3.32675e-05
.ic v(xout.late0_s)=1.14004
.ic v(xout.late1)=5.49812e-07
.ic v(xout.late1_b)=1.14004
.ic v(xout.late1_s)=3.29982e-05
.ic v(xout.mid)=0.569878
.ic v(xout.nand0_a)=0.00468118
.ic v(xout.nand0_b)=0.00341746
.ic v(xout.nand1_a)=0.00468117
.ic v(xout.nand1_b)=0.00341745
.ic v(xout.nand2_a)=0.970867
.ic v(xout.nand2_b)=8.47241e-06
.ic v(xout.nand3_a)=0.970867
.ic v(xout.nand3_b)=8.47202e-06
.ic v(xout.nor0_a)=1.14038
.ic v(xout.nor0_b)=1.1402
.ic v(xout.nor1_a)=1.14042
.ic v(xout.nor1_b)=1.14024
.ic v(xout.nor2_a)=0.606897
.ic v(xout.nor2_b)=1.14003
.ic v(xout.nor3_a)=0.606898
.ic v(xout.nor3_b)=1.14003
.ic v(xout.obias0_b)=-1.18351e-05
.ic v(xout.obias1_b)=1.13999
.ic v(xout.omirror)=0.711879
.ic v(xout.otail)=0.245175
.ic v(xout.rise0)=0.703951
.ic v(xout.rise0_p)=0.703954
.ic v(xout.rise1)=0.5698
.ic v(xout.rise1_p)=0.569753
.ic v(xout.seg0_b)=0.000568417
.ic v(xout.seg1_b)=0.000216347
.ic v(xout.seg2_b)=1.14029
.ic v(xout.seg3_b)=1.14029
.ic v(xout.tap0)=0.392276
.ic v(xout.tap1)=1.0553e-05
.ic v(xout.trim_n)=-0.018768
.ic v(xout.trim_p)=0.900793
.ic v(xout.vt)=0.703923
.ic v(xout.xc1.1)=0.55436
.ic v(xout.xc2.1)=0.569878
.ic v(xout.xc3.1)=0.703923
.ic v(xout.xc4.1)=1.14
.ic v(xout.xc5.1)=5.49815e-07
.ic v(xout.xr1.dt)=0
.ic v(xout.xr2.dt)=0
.ic v(xout.xr3.dt)=0
.ic v(xout.xr4.dt)=0
.ic v(xout.xr5.dt)=0
.ic v(xstage.n1)=1.32625
.ic v(xstage.n2)=-0.000227373
.ic v(xstage.n3)=0.718219
.ic v(xstage.qb)=1.13923
.ic v(xstage.qi)=-0.00180776
.ic v(xstage.x)=-3.21317e-05
.ic v(xstage.y)=-0.0594842
.ic v(xtap1.avg_out)=0.584566
.ic v(xtap1.avg_outb)=0.551494
.ic v(xtap1.bias_n)=0.37599
.ic v(xtap1.bias_r1)=0.875799
.ic v(xtap1.bias_r2)=0.625931
.ic v(xtap1.bias_top)=1.12559
.ic v(xtap1.drive)=1.13851
.ic v(xtap1.enb)=0.000228657
.ic v(xtap1.gate_mid)=1.10744
.ic v(xtap1.gated)=0.00185287
.ic v(xtap1.mirror)=0.663208
.ic v(xtap1.outb)=1.05778
.ic v(xtap1.outb_mid)=1.10104
.ic v(xtap1.preset)=0.604593
.ic v(xtap1.restored)=0.000418596
.ic v(xtap1.sharp)=0.000135866
.ic v(xtap1.slow)=1.14366
.ic v(xtap1.slow2)=1.13971
.ic v(xtap1.source)=0.202775
.ic v(xtap1.starve_n)=0.000775038
.ic v(xtap1.starve_n2)=-1.62153e-05
.ic v(xtap1.starve_p)=1.14207
.ic v(xtap1.starve_p2)=1.13973
.ic v(xtap1.vc)=0.608784
.ic v(xtap1.vc_hold)=0.604666
.ic v(xtap1.xc1.1)=0.584567
.ic v(xtap1.xc2.1)=0.551493
.ic v(xtap1.xc3.1)=0.604666
.ic v(xtap1.xc4.1)=0.604593
.ic v(xtap1.xr1.dt)=0
.ic v(xtap1.xr2.dt)=0
.ic v(xtap1.xr3.dt)=0
.ic v(xtap1.xr4.dt)=0
.ic v(xtap1.xr5.dt)=0
.ic v(xtap1.xr8.dt)=0
