* node voltages at the end of a nominal run of benches/buffer.sp (schematic), written by benches/buffer.py with BUFFER_SETTLING=1
.ic v(aon0)=0
.ic v(aon1)=0
.ic v(aon2)=-2.0221e-05
.ic v(bias_en)=1.26
.ic v(chain)=1.25993
.ic v(clk_out)=1.25618
.ic v(clock)=1.25993
.ic v(iref_cp)=1.26
.ic v(iref_div)=1.26
.ic v(iref_out)=0.512385
.ic v(iref_vco)=1.26
.ic v(muxout)=1.25986
.ic v(next)=8.48139e-06
.ic v(obias0)=5.44736e-06
.ic v(obias1)=5.43867e-06
.ic v(rst_n)=1.26002
.ic v(seg0)=1.26045
.ic v(seg1)=-0.00010292
.ic v(seg2)=-0.000102947
.ic v(seg3)=-0.000102552
.ic v(tap0)=0
.ic v(tap1)=0
.ic v(tap2)=1.23127
.ic v(tap_en0)=2.83372e-07
.ic v(tap_en1)=3.85564e-07
.ic v(tap_en2)=1.26002
.ic v(vdd)=1.26
.ic v(vmid)=0.629999
.ic v(xbias.divbot)=0.00132027
.ic v(xbias.enb)=4.90818e-08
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
.ic v(xmux.a1_0)=1.62082e-07
.ic v(xmux.a1_0_nmid)=1.9435e-06
.ic v(xmux.a1_0_pmid)=0.660862
.ic v(xmux.a1_1)=1.42815e-07
.ic v(xmux.a1_1_nmid)=1.90752e-06
.ic v(xmux.a1_1_pmid)=0.660862
.ic v(xmux.a1_2)=1.26003
.ic v(xmux.a1_2_nmid)=0.565414
.ic v(xmux.a1_2_pmid)=1.2601
.ic v(xmux.a2_0)=4.72649e-06
.ic v(xmux.a2_0_nmid)=1.9026e-06
.ic v(xmux.a2_0_pmid)=0.660878
.ic v(xmux.a2_1)=4.81152e-06
.ic v(xmux.a2_1_nmid)=1.87247e-06
.ic v(xmux.a2_1_pmid)=0.660878
.ic v(xmux.a2_2)=1.26006
.ic v(xmux.a2_2_nmid)=0.565459
.ic v(xmux.a2_2_pmid)=1.26009
.ic v(xmux.b1_0)=1.26
.ic v(xmux.b1_0_nmid)=1.9357e-05
.ic v(xmux.b1_1)=1.26
.ic v(xmux.b1_1_nmid)=1.93086e-05
.ic v(xmux.b1_2)=3.61382e-05
.ic v(xmux.b1_2_nmid)=0.00010454
.ic v(xmux.b2_0)=1.26
.ic v(xmux.b2_0_nmid)=1.95473e-05
.ic v(xmux.b2_1)=1.26
.ic v(xmux.b2_1_nmid)=1.95484e-05
.ic v(xmux.b2_2)=6.99477e-05
.ic v(xmux.b2_2_nmid)=9.16933e-05
.ic v(xmux.c1_0)=1.26
.ic v(xmux.c1_0_nmid)=1.09024
.ic v(xmux.c1_0_pmid)=1.26
.ic v(xmux.c1_1)=1.26
.ic v(xmux.c1_1_nmid)=1.09024
.ic v(xmux.c1_1_pmid)=1.26
.ic v(xmux.c1_2)=-1.12222e-05
.ic v(xmux.c1_2_nmid)=0.000184323
.ic v(xmux.c1_2_pmid)=0.187881
.ic v(xmux.c2_0)=1.26
.ic v(xmux.c2_0_nmid)=1.09025
.ic v(xmux.c2_0_pmid)=1.26
.ic v(xmux.c2_1)=1.26
.ic v(xmux.c2_1_nmid)=1.09025
.ic v(xmux.c2_1_pmid)=1.26
.ic v(xmux.c2_2)=5.21406e-05
.ic v(xmux.c2_2_nmid)=0.000189391
.ic v(xmux.c2_2_pmid)=0.187883
.ic v(xmux.ckn_0)=1.26
.ic v(xmux.ckn_1)=1.26
.ic v(xmux.ckn_2)=1.26
.ic v(xmux.ckp_0)=3.01767e-06
.ic v(xmux.ckp_1)=3.37215e-06
.ic v(xmux.ckp_2)=-0.000252895
.ic v(xmux.d1_0)=1.67992e-05
.ic v(xmux.d1_0_pmid1)=0.941665
.ic v(xmux.d1_0_pmid2)=0.9417
.ic v(xmux.d1_1)=1.66315e-05
.ic v(xmux.d1_1_pmid1)=0.941663
.ic v(xmux.d1_1_pmid2)=0.941697
.ic v(xmux.d1_2)=1.25998
.ic v(xmux.d1_2_pmid1)=1.25993
.ic v(xmux.d1_2_pmid2)=1.26001
.ic v(xmux.en_0)=9.49404e-07
.ic v(xmux.en_0_nmid)=2.13013e-07
.ic v(xmux.en_0_pmid)=1.2232
.ic v(xmux.en_1)=-1.05639e-06
.ic v(xmux.en_1_nmid)=5.19199e-07
.ic v(xmux.en_1_pmid)=1.2232
.ic v(xmux.en_2)=1.26032
.ic v(xmux.en_2_nmid)=1.06591
.ic v(xmux.en_2_pmid)=1.26068
.ic v(xmux.enb_0)=1.26
.ic v(xmux.enb_1)=1.26
.ic v(xmux.enb_2)=0.000198696
.ic v(xmux.gated_0)=1.26004
.ic v(xmux.gated_0_nmid)=0.0456444
.ic v(xmux.gated_1)=1.26006
.ic v(xmux.gated_1_nmid)=0.0456403
.ic v(xmux.gated_2)=-4.79167e-05
.ic v(xmux.gated_2_nmid)=0.000797097
.ic v(xmux.inb_0)=1.26
.ic v(xmux.inb_1)=1.26
.ic v(xmux.inb_2)=0.000320914
.ic v(xmux.out_nmid1)=0.850003
.ic v(xmux.out_nmid2)=0.824308
.ic v(xmux.q1_0)=2.661e-06
.ic v(xmux.q1_0_pmid)=1.26
.ic v(xmux.q1_1)=2.73769e-06
.ic v(xmux.q1_1_pmid)=1.26
.ic v(xmux.q1_2)=1.26002
.ic v(xmux.q1_2_pmid)=1.25993
.ic v(xmux.q2_0)=-5.06627e-06
.ic v(xmux.q2_0_pmid)=1.26
.ic v(xmux.q2_1)=1.36723e-06
.ic v(xmux.q2_1_pmid)=1.26
.ic v(xmux.q2_2)=1.26006
.ic v(xmux.q2_2_pmid)=1.26001
.ic v(xmux.rst)=-2.6654e-07
.ic v(xmux.selb_0)=1.26
.ic v(xmux.selb_1)=1.26
.ic v(xmux.selb_2)=-2.32115e-06
.ic v(xnext.n1)=1.26009
.ic v(xnext.n2)=-1.13689e-05
.ic v(xnext.n3)=-0.00108814
.ic v(xnext.qb)=0.00010226
.ic v(xnext.qi)=1.26024
.ic v(xnext.x)=-0.100871
.ic v(xnext.y)=1.2055
.ic v(xout.average)=0.511638
.ic v(xout.bias_n)=0.582072
.ic v(xout.bias_p)=0.64348
.ic v(xout.data)=1.25988
.ic v(xout.fall0)=0.828964
.ic v(xout.fall0_p)=0.8316
.ic v(xout.fall1)=0.828964
.ic v(xout.fall1_p)=0.8316
.ic v(xout.gate_n0)=0.000211563
.ic v(xout.gate_n1)=-3.78111e-05
.ic v(xout.gate_n2)=-3.78448e-05
.ic v(xout.gate_n3)=-3.77221e-05
.ic v(xout.gate_p0)=0.000107771
.ic v(xout.gate_p1)=1.26022
.ic v(xout.gate_p2)=1.26022
.ic v(xout.gate_p3)=1.26022
.ic v(xout.hold1)=1.9496e-05
.ic v(xout.hold2)=-4.58189e-05
.ic v(xout.hold3)=-6.0839e-05
.ic v(xout.in_b)=-3.07881e-05
.ic v(xout.late0)=1.57785e-06
.ic v(xout.late0_b)=1.26006
.ic v(xout.late0_s)=4.80269e-05
.ic v(xout.late1)=1.57784e-06
.ic v(xout.late1_b)=1.26006
.ic v(xout.late1_s)=4.80265e-05
.ic v(xout.mid)=0.628288
.ic v(xout.nand0_a)=0.000817386
.ic v(xout.nand0_b)=0.000445656
.ic v(xout.nand1_a)=1.09904
.ic v(xout.nand1_b)=-6.08134e-06
.ic v(xout.nand2_a)=1.09904
.ic v(xout.nand2_b)=-6.0764e-06
.ic v(xout.nand3_a)=1.09904
.ic v(xout.nand3_b)=-5.97891e-06
.ic v(xout.nor0_a)=1.2601
.ic v(xout.nor0_b)=1.25991
.ic v(xout.nor1_a)=0.7423
.ic v(xout.nor1_b)=1.25998
.ic v(xout.nor2_a)=0.7423
.ic v(xout.nor2_b)=1.25998
.ic v(xout.nor3_a)=0.742301
.ic v(xout.nor3_b)=1.25998
.ic v(xout.obias0_b)=1.26005
.ic v(xout.obias1_b)=1.26005
.ic v(xout.omirror)=0.803165
.ic v(xout.otail)=0.248104
.ic v(xout.rise0)=0.628236
.ic v(xout.rise0_p)=0.628198
.ic v(xout.rise1)=0.628236
.ic v(xout.rise1_p)=0.628198
.ic v(xout.seg0_b)=5.43194e-05
.ic v(xout.seg1_b)=1.25997
.ic v(xout.seg2_b)=1.25996
.ic v(xout.seg3_b)=1.25996
.ic v(xout.tap0)=1.00279e-06
.ic v(xout.tap1)=9.36961e-07
.ic v(xout.trim_n)=0.00235436
.ic v(xout.trim_p)=1.26018
.ic v(xout.vt)=0.831642
.ic v(xout.xc1.1)=0.511637
.ic v(xout.xc2.1)=0.628288
.ic v(xout.xc3.1)=0.831642
.ic v(xout.xc4.1)=1.57783e-06
.ic v(xout.xc5.1)=1.57782e-06
.ic v(xout.xr1.dt)=0
.ic v(xout.xr2.dt)=0
.ic v(xout.xr3.dt)=0
.ic v(xout.xr4.dt)=0
.ic v(xout.xr5.dt)=0
.ic v(xstage.n1)=1.44469
.ic v(xstage.n2)=-0.000239164
.ic v(xstage.n3)=0.879891
.ic v(xstage.qb)=1.2599
.ic v(xstage.qi)=0.00013401
.ic v(xstage.x)=0.000103192
.ic v(xstage.y)=-0.0484155
.ic v(xtap2.avg_out)=0.598067
.ic v(xtap2.avg_outb)=0.661519
.ic v(xtap2.bias_n)=0.372067
.ic v(xtap2.bias_r1)=0.95679
.ic v(xtap2.bias_r2)=0.66439
.ic v(xtap2.bias_top)=1.24919
.ic v(xtap2.drive)=0.000349539
.ic v(xtap2.enb)=3.78098e-05
.ic v(xtap2.gate_mid)=1.25998
.ic v(xtap2.gated)=1.2601
.ic v(xtap2.mirror)=0.757184
.ic v(xtap2.outb)=0.0434708
.ic v(xtap2.outb_mid)=1.26001
.ic v(xtap2.preset)=0.680631
.ic v(xtap2.restored)=1.26001
.ic v(xtap2.sharp)=1.25909
.ic v(xtap2.slow)=0.000316436
.ic v(xtap2.slow2)=-0.00103241
.ic v(xtap2.source)=0.269532
.ic v(xtap2.starve_n)=-0.000269864
.ic v(xtap2.starve_n2)=0.000798781
.ic v(xtap2.starve_p)=1.26012
.ic v(xtap2.starve_p2)=1.26011
.ic v(xtap2.vc)=0.724675
.ic v(xtap2.vc_hold)=0.685087
.ic v(xtap2.xc1.1)=0.598066
.ic v(xtap2.xc2.1)=0.661521
.ic v(xtap2.xc3.1)=0.685087
.ic v(xtap2.xc4.1)=0.680631
.ic v(xtap2.xr1.dt)=0
.ic v(xtap2.xr2.dt)=0
.ic v(xtap2.xr3.dt)=0
.ic v(xtap2.xr4.dt)=0
.ic v(xtap2.xr5.dt)=0
.ic v(xtap2.xr8.dt)=0
