* node voltages at the end of a nominal run of benches/buffer.sp (schematic), written by benches/buffer.py with BUFFER_SETTLING=1
.ic v(aon0)=0
.ic v(aon1)=0
.ic v(aon2)=-8.32155e-06
.ic v(bias_en)=1.14
.ic v(chain)=1.14013
.ic v(clk_out)=0.0349713
.ic v(clock)=1.13993
.ic v(iref_cp)=1.14
.ic v(iref_div)=1.14
.ic v(iref_out)=0.564522
.ic v(iref_vco)=1.14
.ic v(muxout)=1.13616
.ic v(next)=1.14
.ic v(obias0)=3.59206e-07
.ic v(obias1)=3.65606e-07
.ic v(rst_n)=1.14001
.ic v(seg0)=1.13629
.ic v(seg1)=0.000100664
.ic v(seg2)=0.000100803
.ic v(seg3)=0.000100822
.ic v(tap0)=0
.ic v(tap1)=0
.ic v(tap2)=1.09757
.ic v(tap_en0)=5.6413e-08
.ic v(tap_en1)=6.46934e-08
.ic v(tap_en2)=1.14001
.ic v(vdd)=1.14
.ic v(vmid)=0.569999
.ic v(xbias.divbot)=0.00156091
.ic v(xbias.enb)=8.58271e-07
.ic v(xbias.fb)=0.507178
.ic v(xbias.load)=0.590523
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
.ic v(xbias.vref)=0.507533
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
.ic v(xmux.a1_0)=-4.89886e-07
.ic v(xmux.a1_0_nmid)=-1.72685e-08
.ic v(xmux.a1_0_pmid)=0.549416
.ic v(xmux.a1_1)=-2.97275e-07
.ic v(xmux.a1_1_nmid)=3.09327e-08
.ic v(xmux.a1_1_pmid)=0.549417
.ic v(xmux.a1_2)=1.14002
.ic v(xmux.a1_2_nmid)=0.578898
.ic v(xmux.a1_2_pmid)=1.14
.ic v(xmux.a2_0)=1.78681e-06
.ic v(xmux.a2_0_nmid)=1.43684e-07
.ic v(xmux.a2_0_pmid)=0.549426
.ic v(xmux.a2_1)=1.76587e-06
.ic v(xmux.a2_1_nmid)=1.97897e-07
.ic v(xmux.a2_1_pmid)=0.549427
.ic v(xmux.a2_2)=1.14003
.ic v(xmux.a2_2_nmid)=0.579052
.ic v(xmux.a2_2_pmid)=1.14
.ic v(xmux.b1_0)=1.14
.ic v(xmux.b1_0_nmid)=2.15433e-06
.ic v(xmux.b1_1)=1.14
.ic v(xmux.b1_1_nmid)=2.16801e-06
.ic v(xmux.b1_2)=-2.90102e-06
.ic v(xmux.b1_2_nmid)=5.5523e-05
.ic v(xmux.b2_0)=1.14
.ic v(xmux.b2_0_nmid)=3.02603e-06
.ic v(xmux.b2_1)=1.14
.ic v(xmux.b2_1_nmid)=3.03952e-06
.ic v(xmux.b2_2)=6.85167e-06
.ic v(xmux.b2_2_nmid)=5.71161e-05
.ic v(xmux.c1_0)=1.14
.ic v(xmux.c1_0_nmid)=0.953751
.ic v(xmux.c1_0_pmid)=1.14
.ic v(xmux.c1_1)=1.14
.ic v(xmux.c1_1_nmid)=0.953753
.ic v(xmux.c1_1_pmid)=1.14
.ic v(xmux.c1_2)=-2.08237e-05
.ic v(xmux.c1_2_nmid)=1.74397e-05
.ic v(xmux.c1_2_pmid)=0.231082
.ic v(xmux.c2_0)=1.14
.ic v(xmux.c2_0_nmid)=0.953754
.ic v(xmux.c2_0_pmid)=1.14
.ic v(xmux.c2_1)=1.14
.ic v(xmux.c2_1_nmid)=0.953753
.ic v(xmux.c2_1_pmid)=1.14
.ic v(xmux.c2_2)=9.80982e-07
.ic v(xmux.c2_2_nmid)=4.26746e-05
.ic v(xmux.c2_2_pmid)=0.23086
.ic v(xmux.ckn_0)=1.14
.ic v(xmux.ckn_1)=1.14
.ic v(xmux.ckn_2)=1.14
.ic v(xmux.ckp_0)=-6.87064e-08
.ic v(xmux.ckp_1)=-1.72736e-07
.ic v(xmux.ckp_2)=-0.000113199
.ic v(xmux.d1_0)=-3.02269e-06
.ic v(xmux.d1_0_pmid1)=1.09918
.ic v(xmux.d1_0_pmid2)=1.09916
.ic v(xmux.d1_1)=-3.06378e-06
.ic v(xmux.d1_1_pmid1)=1.09918
.ic v(xmux.d1_1_pmid2)=1.09916
.ic v(xmux.d1_2)=1.14
.ic v(xmux.d1_2_pmid1)=1.13998
.ic v(xmux.d1_2_pmid2)=1.14002
.ic v(xmux.en_0)=-5.43941e-07
.ic v(xmux.en_0_nmid)=-2.41167e-06
.ic v(xmux.en_0_pmid)=1.10435
.ic v(xmux.en_1)=-6.96159e-07
.ic v(xmux.en_1_nmid)=3.27743e-07
.ic v(xmux.en_1_pmid)=1.10438
.ic v(xmux.en_2)=1.1397
.ic v(xmux.en_2_nmid)=0.917488
.ic v(xmux.en_2_pmid)=1.13961
.ic v(xmux.enb_0)=1.13999
.ic v(xmux.enb_1)=1.14
.ic v(xmux.enb_2)=4.50862e-05
.ic v(xmux.gated_0)=1.14051
.ic v(xmux.gated_0_nmid)=0.0541981
.ic v(xmux.gated_1)=1.1406
.ic v(xmux.gated_1_nmid)=0.0542394
.ic v(xmux.gated_2)=0.000182308
.ic v(xmux.gated_2_nmid)=0.0014124
.ic v(xmux.inb_0)=1.14
.ic v(xmux.inb_1)=1.14
.ic v(xmux.inb_2)=-2.52551e-05
.ic v(xmux.out_nmid1)=0.707094
.ic v(xmux.out_nmid2)=0.673224
.ic v(xmux.q1_0)=2.28012e-07
.ic v(xmux.q1_0_pmid)=1.13999
.ic v(xmux.q1_1)=2.3552e-07
.ic v(xmux.q1_1_pmid)=1.13999
.ic v(xmux.q1_2)=1.14
.ic v(xmux.q1_2_pmid)=1.13996
.ic v(xmux.q2_0)=6.18982e-06
.ic v(xmux.q2_0_pmid)=1.13999
.ic v(xmux.q2_1)=1.36467e-06
.ic v(xmux.q2_1_pmid)=1.13999
.ic v(xmux.q2_2)=1.13999
.ic v(xmux.q2_2_pmid)=1.14002
.ic v(xmux.rst)=-1.02835e-06
.ic v(xmux.selb_0)=1.14
.ic v(xmux.selb_1)=1.14
.ic v(xmux.selb_2)=-1.03806e-06
.ic v(xnext.n1)=1.25947
.ic v(xnext.n2)=0.000727078
.ic v(xnext.n3)=0.782642
.ic v(xnext.qb)=1.13991
.ic v(xnext.qi)=-0.000172445
.ic v(xnext.x)=0.000211371
.ic v(xnext.y)=-0.0907813
.ic v(xout.average)=0.452143
.ic v(xout.bias_n)=0.604765
.ic v(xout.bias_p)=0.509536
.ic v(xout.data)=1.12137
.ic v(xout.fall0)=0.764142
.ic v(xout.fall0_p)=0.763674
.ic v(xout.fall1)=0.764142
.ic v(xout.fall1_p)=0.763674
.ic v(xout.gate_n0)=0.00699573
.ic v(xout.gate_n1)=0.00255452
.ic v(xout.gate_n2)=0.00255463
.ic v(xout.gate_n3)=0.00255462
.ic v(xout.gate_p0)=0.295488
.ic v(xout.gate_p1)=1.16443
.ic v(xout.gate_p2)=1.16443
.ic v(xout.gate_p3)=1.16443
.ic v(xout.hold1)=-0.000434546
.ic v(xout.hold2)=-0.000416811
.ic v(xout.hold3)=-0.000269045
.ic v(xout.in_b)=0.00456456
.ic v(xout.late0)=3.42609e-07
.ic v(xout.late0_b)=1.13999
.ic v(xout.late0_s)=-4.50106e-06
.ic v(xout.late1)=3.42611e-07
.ic v(xout.late1_b)=1.13999
.ic v(xout.late1_s)=-4.50112e-06
.ic v(xout.mid)=0.567189
.ic v(xout.nand0_a)=0.261144
.ic v(xout.nand0_b)=0.224145
.ic v(xout.nand1_a)=0.95893
.ic v(xout.nand1_b)=-0.000650105
.ic v(xout.nand2_a)=0.95893
.ic v(xout.nand2_b)=-0.000650083
.ic v(xout.nand3_a)=0.95893
.ic v(xout.nand3_b)=-0.000650071
.ic v(xout.nor0_a)=1.14648
.ic v(xout.nor0_b)=1.14589
.ic v(xout.nor1_a)=0.574713
.ic v(xout.nor1_b)=1.13963
.ic v(xout.nor2_a)=0.574708
.ic v(xout.nor2_b)=1.13963
.ic v(xout.nor3_a)=0.574702
.ic v(xout.nor3_b)=1.13962
.ic v(xout.obias0_b)=1.14
.ic v(xout.obias1_b)=1.14
.ic v(xout.omirror)=0.717921
.ic v(xout.otail)=0.212256
.ic v(xout.rise0)=0.5672
.ic v(xout.rise0_p)=0.567214
.ic v(xout.rise1)=0.5672
.ic v(xout.rise1_p)=0.567214
.ic v(xout.seg0_b)=-0.0143345
.ic v(xout.seg1_b)=1.14518
.ic v(xout.seg2_b)=1.14516
.ic v(xout.seg3_b)=1.14513
.ic v(xout.tap0)=2.77149e-06
.ic v(xout.tap1)=2.65204e-06
.ic v(xout.trim_n)=0.004254
.ic v(xout.trim_p)=1.1598
.ic v(xout.vt)=0.763683
.ic v(xout.xc1.1)=0.452144
.ic v(xout.xc2.1)=0.567189
.ic v(xout.xc3.1)=0.763683
.ic v(xout.xc4.1)=3.42607e-07
.ic v(xout.xc5.1)=3.42609e-07
.ic v(xout.xr1.dt)=0
.ic v(xout.xr2.dt)=0
.ic v(xout.xr3.dt)=0
.ic v(xout.xr4.dt)=0
.ic v(xout.xr5.dt)=0
.ic v(xstage.n1)=1.2976
.ic v(xstage.n2)=-6.36588e-05
.ic v(xstage.n3)=0.784969
.ic v(xstage.qb)=1.13987
.ic v(xstage.qi)=4.02576e-05
.ic v(xstage.x)=4.54839e-05
.ic v(xstage.y)=-0.0519772
.ic v(xtap2.avg_out)=0.498848
.ic v(xtap2.avg_outb)=0.635449
.ic v(xtap2.bias_n)=0.376004
.ic v(xtap2.bias_r1)=0.87591
.ic v(xtap2.bias_r2)=0.626059
.ic v(xtap2.bias_top)=1.12567
.ic v(xtap2.drive)=-8.12174e-05
.ic v(xtap2.enb)=1.50998e-05
.ic v(xtap2.gate_mid)=1.13993
.ic v(xtap2.gated)=1.14004
.ic v(xtap2.mirror)=0.654676
.ic v(xtap2.outb)=0.0611503
.ic v(xtap2.outb_mid)=1.14004
.ic v(xtap2.preset)=0.609359
.ic v(xtap2.restored)=1.14039
.ic v(xtap2.sharp)=1.14067
.ic v(xtap2.slow)=0.000670315
.ic v(xtap2.slow2)=0.00168939
.ic v(xtap2.source)=0.218701
.ic v(xtap2.starve_n)=-0.00049987
.ic v(xtap2.starve_n2)=-0.00139134
.ic v(xtap2.starve_p)=1.14015
.ic v(xtap2.starve_p2)=1.14018
.ic v(xtap2.vc)=0.627416
.ic v(xtap2.vc_hold)=0.60964
.ic v(xtap2.xc1.1)=0.498847
.ic v(xtap2.xc2.1)=0.63545
.ic v(xtap2.xc3.1)=0.60964
.ic v(xtap2.xc4.1)=0.609359
.ic v(xtap2.xr1.dt)=0
.ic v(xtap2.xr2.dt)=0
.ic v(xtap2.xr3.dt)=0
.ic v(xtap2.xr4.dt)=0
.ic v(xtap2.xr5.dt)=0
.ic v(xtap2.xr8.dt)=0
