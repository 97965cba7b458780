* node voltages at the end of a nominal run of benches/buffer.sp (schematic), written by benches/buffer.py with BUFFER_SETTLING=1
.ic v(aon0)=1.12306
.ic v(aon1)=0
.ic v(aon2)=0
.ic v(bias_en)=1.14
.ic v(chain)=0.275327
.ic v(clk_out)=1.14625
.ic v(clock)=1.14057
.ic v(iref_cp)=1.14
.ic v(iref_div)=1.14
.ic v(iref_out)=0.563617
.ic v(iref_vco)=1.14
.ic v(muxout)=-0.0264245
.ic v(next)=0.000137162
.ic v(obias0)=1.13991
.ic v(obias1)=1.13991
.ic v(rst_n)=1.13997
.ic v(seg0)=1.14084
.ic v(seg1)=1.14085
.ic v(seg2)=1.14085
.ic v(seg3)=1.14084
.ic v(tap0)=0.881614
.ic v(tap1)=0
.ic v(tap2)=0
.ic v(tap_en0)=1.14
.ic v(tap_en1)=2.17837e-07
.ic v(tap_en2)=2.1774e-07
.ic v(vdd)=1.14
.ic v(vmid)=0.569999
.ic v(xbias.divbot)=0.00156091
.ic v(xbias.enb)=8.57191e-07
.ic v(xbias.fb)=0.507175
.ic v(xbias.load)=0.590521
.ic v(xbias.nbias)=0.367904
.ic v(xbias.pbias)=0.58305
.ic v(xbias.rref)=0.253588
.ic v(xbias.sense)=1.10367
.ic v(xbias.tail)=0.26346
.ic v(xbias.vmid1)=0.9975
.ic v(xbias.vmid2)=0.855
.ic v(xbias.vmid3)=0.712499
.ic v(xbias.vmid5)=0.427499
.ic v(xbias.vmid6)=0.285
.ic v(xbias.vmid7)=0.1425
.ic v(xbias.vref)=0.507532
.ic v(xbias.vref1)=1.01351
.ic v(xbias.vref2)=0.887013
.ic v(xbias.vref3)=0.76052
.ic v(xbias.vref4)=0.634026
.ic v(xbias.vref6)=0.38104
.ic v(xbias.vref7)=0.254547
.ic v(xbias.vref8)=0.128054
.ic v(xbias.xc1.1)=0.58305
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
.ic v(xmux.a1_0)=1.14452
.ic v(xmux.a1_0_nmid)=0.858892
.ic v(xmux.a1_0_pmid)=1.14234
.ic v(xmux.a1_1)=-9.53576e-05
.ic v(xmux.a1_1_nmid)=1.28344e-07
.ic v(xmux.a1_1_pmid)=0.604297
.ic v(xmux.a1_2)=-9.5681e-05
.ic v(xmux.a1_2_nmid)=1.23646e-07
.ic v(xmux.a1_2_pmid)=0.604296
.ic v(xmux.a2_0)=1.14625
.ic v(xmux.a2_0_nmid)=0.858616
.ic v(xmux.a2_0_pmid)=1.14321
.ic v(xmux.a2_1)=-4.35484e-06
.ic v(xmux.a2_1_nmid)=1.38034e-08
.ic v(xmux.a2_1_pmid)=0.604387
.ic v(xmux.a2_2)=-4.56812e-06
.ic v(xmux.a2_2_nmid)=1.07913e-08
.ic v(xmux.a2_2_pmid)=0.604389
.ic v(xmux.b1_0)=0.00492804
.ic v(xmux.b1_0_nmid)=0.00250953
.ic v(xmux.b1_1)=1.14
.ic v(xmux.b1_1_nmid)=2.21686e-06
.ic v(xmux.b1_2)=1.14
.ic v(xmux.b1_2_nmid)=2.2346e-06
.ic v(xmux.b2_0)=0.00258249
.ic v(xmux.b2_0_nmid)=0.00133
.ic v(xmux.b2_1)=1.14
.ic v(xmux.b2_1_nmid)=1.39522e-06
.ic v(xmux.b2_2)=1.14
.ic v(xmux.b2_2_nmid)=1.39786e-06
.ic v(xmux.c1_0)=0.00652354
.ic v(xmux.c1_0_nmid)=-2.55208e-06
.ic v(xmux.c1_0_pmid)=0.505626
.ic v(xmux.c1_1)=1.14001
.ic v(xmux.c1_1_nmid)=0.957499
.ic v(xmux.c1_1_pmid)=1.14
.ic v(xmux.c1_2)=1.14
.ic v(xmux.c1_2_nmid)=0.957499
.ic v(xmux.c1_2_pmid)=1.14
.ic v(xmux.c2_0)=0.00316501
.ic v(xmux.c2_0_nmid)=-0.000161461
.ic v(xmux.c2_0_pmid)=0.503538
.ic v(xmux.c2_1)=1.13993
.ic v(xmux.c2_1_nmid)=0.957419
.ic v(xmux.c2_1_pmid)=1.13997
.ic v(xmux.c2_2)=1.13997
.ic v(xmux.c2_2_nmid)=0.957437
.ic v(xmux.c2_2_pmid)=1.13999
.ic v(xmux.ckn_0)=0.00129793
.ic v(xmux.ckn_1)=1.14
.ic v(xmux.ckn_2)=1.14
.ic v(xmux.ckp_0)=1.13847
.ic v(xmux.ckp_1)=3.26483e-06
.ic v(xmux.ckp_2)=2.83022e-06
.ic v(xmux.d1_0)=1.14304
.ic v(xmux.d1_0_pmid1)=1.14235
.ic v(xmux.d1_0_pmid2)=1.14128
.ic v(xmux.d1_1)=-8.36088e-05
.ic v(xmux.d1_1_pmid1)=1.09562
.ic v(xmux.d1_1_pmid2)=1.1397
.ic v(xmux.d1_2)=-8.37074e-05
.ic v(xmux.d1_2_pmid1)=1.09562
.ic v(xmux.d1_2_pmid2)=1.1397
.ic v(xmux.en_0)=1.16438
.ic v(xmux.en_0_nmid)=0.855556
.ic v(xmux.en_0_pmid)=1.12769
.ic v(xmux.en_1)=-0.000114748
.ic v(xmux.en_1_nmid)=3.80139e-07
.ic v(xmux.en_1_pmid)=1.10438
.ic v(xmux.en_2)=-5.65708e-05
.ic v(xmux.en_2_nmid)=1.68776e-07
.ic v(xmux.en_2_pmid)=1.10439
.ic v(xmux.enb_0)=-0.00110126
.ic v(xmux.enb_1)=1.14
.ic v(xmux.enb_2)=1.14
.ic v(xmux.gated_0)=0.770742
.ic v(xmux.gated_0_nmid)=0.0724555
.ic v(xmux.gated_1)=1.13702
.ic v(xmux.gated_1_nmid)=0.0541812
.ic v(xmux.gated_2)=1.13853
.ic v(xmux.gated_2_nmid)=0.054199
.ic v(xmux.inb_0)=0.647236
.ic v(xmux.inb_1)=1.14
.ic v(xmux.inb_2)=1.14
.ic v(xmux.out_nmid1)=-0.0202497
.ic v(xmux.out_nmid2)=-0.00994812
.ic v(xmux.q1_0)=1.1384
.ic v(xmux.q1_0_pmid)=1.13899
.ic v(xmux.q1_1)=-1.77352e-06
.ic v(xmux.q1_1_pmid)=1.14
.ic v(xmux.q1_2)=-1.90871e-06
.ic v(xmux.q1_2_pmid)=1.14
.ic v(xmux.q2_0)=1.1315
.ic v(xmux.q2_0_pmid)=1.13599
.ic v(xmux.q2_1)=-0.000122322
.ic v(xmux.q2_1_pmid)=1.14
.ic v(xmux.q2_2)=-5.69121e-05
.ic v(xmux.q2_2_pmid)=1.14
.ic v(xmux.rst)=-0.000867743
.ic v(xmux.selb_0)=-0.000212471
.ic v(xmux.selb_1)=1.13991
.ic v(xmux.selb_2)=1.13991
.ic v(xnext.n1)=1.18285
.ic v(xnext.n2)=0.827793
.ic v(xnext.n3)=0.00720394
.ic v(xnext.qb)=0.00504051
.ic v(xnext.qi)=1.14351
.ic v(xnext.x)=1.21089
.ic v(xnext.y)=1.16819
.ic v(xout.average)=0.564157
.ic v(xout.bias_n)=0.710349
.ic v(xout.bias_p)=0.26843
.ic v(xout.data)=0.190237
.ic v(xout.fall0)=0.570081
.ic v(xout.fall0_p)=0.570046
.ic v(xout.fall1)=0.570081
.ic v(xout.fall1_p)=0.570045
.ic v(xout.gate_n0)=0.445532
.ic v(xout.gate_n1)=0.445828
.ic v(xout.gate_n2)=0.445827
.ic v(xout.gate_n3)=0.445833
.ic v(xout.gate_p0)=0.21149
.ic v(xout.gate_p1)=0.21149
.ic v(xout.gate_p2)=0.21149
.ic v(xout.gate_p3)=0.21149
.ic v(xout.hold1)=0.0522565
.ic v(xout.hold2)=0.00602015
.ic v(xout.hold3)=-0.0138442
.ic v(xout.in_b)=1.06237
.ic v(xout.late0)=1.14
.ic v(xout.late0_b)=4.20715e-05
.ic v(xout.late0_s)=1.14005
.ic v(xout.late1)=1.14
.ic v(xout.late1_b)=4.17658e-05
.ic v(xout.late1_s)=1.14005
.ic v(xout.mid)=0.570159
.ic v(xout.nand0_a)=-0.00582709
.ic v(xout.nand0_b)=-0.0038666
.ic v(xout.nand1_a)=-0.00582705
.ic v(xout.nand1_b)=-0.00386658
.ic v(xout.nand2_a)=-0.00582705
.ic v(xout.nand2_b)=-0.00386658
.ic v(xout.nand3_a)=-0.0058271
.ic v(xout.nand3_b)=-0.00386662
.ic v(xout.nor0_a)=0.957258
.ic v(xout.nor0_b)=1.04067
.ic v(xout.nor1_a)=0.957325
.ic v(xout.nor1_b)=1.04069
.ic v(xout.nor2_a)=0.957324
.ic v(xout.nor2_b)=1.04069
.ic v(xout.nor3_a)=0.957309
.ic v(xout.nor3_b)=1.04068
.ic v(xout.obias0_b)=4.20316e-05
.ic v(xout.obias1_b)=4.1803e-05
.ic v(xout.omirror)=0.710674
.ic v(xout.otail)=0.248671
.ic v(xout.rise0)=0.684659
.ic v(xout.rise0_p)=0.684839
.ic v(xout.rise1)=0.684658
.ic v(xout.rise1_p)=0.684839
.ic v(xout.seg0_b)=-0.0501346
.ic v(xout.seg1_b)=-0.0505895
.ic v(xout.seg2_b)=-0.0505864
.ic v(xout.seg3_b)=-0.0505002
.ic v(xout.tap0)=0.256032
.ic v(xout.tap1)=0.242875
.ic v(xout.trim_n)=-0.00169972
.ic v(xout.trim_p)=1.05736
.ic v(xout.vt)=0.684874
.ic v(xout.xc1.1)=0.564156
.ic v(xout.xc2.1)=0.570159
.ic v(xout.xc3.1)=0.684874
.ic v(xout.xc4.1)=1.14
.ic v(xout.xc5.1)=1.14
.ic v(xout.xr1.dt)=0
.ic v(xout.xr2.dt)=0
.ic v(xout.xr3.dt)=0
.ic v(xout.xr4.dt)=0
.ic v(xout.xr5.dt)=0
.ic v(xstage.n1)=1.33203
.ic v(xstage.n2)=-0.000449185
.ic v(xstage.n3)=0.645889
.ic v(xstage.qb)=1.12164
.ic v(xstage.qi)=0.0434326
.ic v(xstage.x)=0.00709615
.ic v(xstage.y)=-0.0725221
.ic v(xtap0.avg_out)=0.567305
.ic v(xtap0.avg_outb)=0.586913
.ic v(xtap0.bias_n)=0.376151
.ic v(xtap0.bias_r1)=0.875779
.ic v(xtap0.bias_r2)=0.625915
.ic v(xtap0.bias_top)=1.12565
.ic v(xtap0.drive)=0.0116253
.ic v(xtap0.enb)=-0.00493981
.ic v(xtap0.gate_mid)=1.14085
.ic v(xtap0.gated)=0.0616434
.ic v(xtap0.mirror)=0.664433
.ic v(xtap0.outb)=0.656693
.ic v(xtap0.outb_mid)=1.14389
.ic v(xtap0.preset)=0.607648
.ic v(xtap0.restored)=0.941302
.ic v(xtap0.sharp)=1.13731
.ic v(xtap0.slow)=0.922165
.ic v(xtap0.slow2)=-0.0386304
.ic v(xtap0.source)=0.209415
.ic v(xtap0.starve_n)=-0.000874196
.ic v(xtap0.starve_n2)=-0.0253625
.ic v(xtap0.starve_p)=0.961333
.ic v(xtap0.starve_p2)=1.13012
.ic v(xtap0.vc)=0.587727
.ic v(xtap0.vc_hold)=0.60746
.ic v(xtap0.xc1.1)=0.567304
.ic v(xtap0.xc2.1)=0.586913
.ic v(xtap0.xc3.1)=0.60746
.ic v(xtap0.xc4.1)=0.607648
.ic v(xtap0.xr1.dt)=0
.ic v(xtap0.xr2.dt)=0
.ic v(xtap0.xr3.dt)=0
.ic v(xtap0.xr4.dt)=0
.ic v(xtap0.xr5.dt)=0
.ic v(xtap0.xr8.dt)=0
