* node voltages at the end of a nominal run of benches/buffer.sp (schematic), written by benches/buffer.py with BUFFER_SETTLING=1
.ic v(aon0)=0.757466
.ic v(aon1)=0
.ic v(aon2)=0
.ic v(bias_en)=1.26
.ic v(chain)=1.26575
.ic v(clk_out)=1.2592
.ic v(clock)=1.26013
.ic v(iref_cp)=1.26
.ic v(iref_div)=1.26
.ic v(iref_out)=0.512299
.ic v(iref_vco)=1.26
.ic v(muxout)=0.412524
.ic v(next)=-0.00122207
.ic v(obias0)=1.26
.ic v(obias1)=1.26
.ic v(rst_n)=1.26002
.ic v(seg0)=1.26005
.ic v(seg1)=1.26005
.ic v(seg2)=1.26005
.ic v(seg3)=1.26005
.ic v(tap0)=0.0602143
.ic v(tap1)=0
.ic v(tap2)=0
.ic v(tap_en0)=1.25999
.ic v(tap_en1)=1.26931e-07
.ic v(tap_en2)=1.26775e-07
.ic v(vdd)=1.26
.ic v(vmid)=0.629999
.ic v(xbias.divbot)=0.00132027
.ic v(xbias.enb)=4.92511e-08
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
.ic v(xmux.a1_0)=1.25956
.ic v(xmux.a1_0_nmid)=0.944439
.ic v(xmux.a1_0_pmid)=1.25986
.ic v(xmux.a1_1)=-1.46849e-05
.ic v(xmux.a1_1_nmid)=4.59487e-08
.ic v(xmux.a1_1_pmid)=0.68888
.ic v(xmux.a1_2)=-1.50045e-05
.ic v(xmux.a1_2_nmid)=4.70885e-08
.ic v(xmux.a1_2_pmid)=0.68888
.ic v(xmux.a2_0)=1.25933
.ic v(xmux.a2_0_nmid)=0.944373
.ic v(xmux.a2_0_pmid)=1.25976
.ic v(xmux.a2_1)=3.00168e-07
.ic v(xmux.a2_1_nmid)=6.68317e-08
.ic v(xmux.a2_1_pmid)=0.688908
.ic v(xmux.a2_2)=1.90909e-07
.ic v(xmux.a2_2_nmid)=6.99264e-08
.ic v(xmux.a2_2_pmid)=0.688911
.ic v(xmux.b1_0)=-6.46254e-05
.ic v(xmux.b1_0_nmid)=-2.77044e-05
.ic v(xmux.b1_1)=1.26
.ic v(xmux.b1_1_nmid)=1.95814e-06
.ic v(xmux.b1_2)=1.26
.ic v(xmux.b1_2_nmid)=1.96931e-06
.ic v(xmux.b2_0)=-0.000841418
.ic v(xmux.b2_0_nmid)=-0.000425487
.ic v(xmux.b2_1)=1.26
.ic v(xmux.b2_1_nmid)=1.54646e-06
.ic v(xmux.b2_2)=1.26
.ic v(xmux.b2_2_nmid)=1.5494e-06
.ic v(xmux.c1_0)=-0.000130083
.ic v(xmux.c1_0_nmid)=0.000123129
.ic v(xmux.c1_0_pmid)=0.545962
.ic v(xmux.c1_1)=1.26
.ic v(xmux.c1_1_nmid)=1.0903
.ic v(xmux.c1_1_pmid)=1.26
.ic v(xmux.c1_2)=1.26
.ic v(xmux.c1_2_nmid)=1.0903
.ic v(xmux.c1_2_pmid)=1.26
.ic v(xmux.c2_0)=-0.00127368
.ic v(xmux.c2_0_nmid)=8.47726e-05
.ic v(xmux.c2_0_pmid)=0.545821
.ic v(xmux.c2_1)=1.25997
.ic v(xmux.c2_1_nmid)=1.09025
.ic v(xmux.c2_1_pmid)=1.25999
.ic v(xmux.c2_2)=1.26001
.ic v(xmux.c2_2_nmid)=1.0903
.ic v(xmux.c2_2_pmid)=1.26
.ic v(xmux.ckn_0)=-0.0174928
.ic v(xmux.ckn_1)=1.26
.ic v(xmux.ckn_2)=1.26
.ic v(xmux.ckp_0)=1.26027
.ic v(xmux.ckp_1)=1.71842e-06
.ic v(xmux.ckp_2)=1.47152e-06
.ic v(xmux.d1_0)=1.25985
.ic v(xmux.d1_0_pmid1)=1.25982
.ic v(xmux.d1_0_pmid2)=1.25989
.ic v(xmux.d1_1)=-8.74041e-06
.ic v(xmux.d1_1_pmid1)=1.2177
.ic v(xmux.d1_1_pmid2)=1.25998
.ic v(xmux.d1_2)=-8.95449e-06
.ic v(xmux.d1_2_pmid1)=1.2177
.ic v(xmux.d1_2_pmid2)=1.25998
.ic v(xmux.en_0)=1.25923
.ic v(xmux.en_0_nmid)=0.684886
.ic v(xmux.en_0_pmid)=1.26004
.ic v(xmux.en_1)=-0.000308972
.ic v(xmux.en_1_nmid)=-2.09797e-07
.ic v(xmux.en_1_pmid)=1.22319
.ic v(xmux.en_2)=-8.51097e-05
.ic v(xmux.en_2_nmid)=-1.12557e-07
.ic v(xmux.en_2_pmid)=1.2232
.ic v(xmux.enb_0)=-0.000160541
.ic v(xmux.enb_1)=1.26
.ic v(xmux.enb_2)=1.26001
.ic v(xmux.gated_0)=1.20219
.ic v(xmux.gated_0_nmid)=-0.000561753
.ic v(xmux.gated_1)=1.24568
.ic v(xmux.gated_1_nmid)=0.0452485
.ic v(xmux.gated_2)=1.2495
.ic v(xmux.gated_2_nmid)=0.0455224
.ic v(xmux.inb_0)=1.25747
.ic v(xmux.inb_1)=1.26001
.ic v(xmux.inb_2)=1.26001
.ic v(xmux.out_nmid1)=0.221668
.ic v(xmux.out_nmid2)=0.10147
.ic v(xmux.q1_0)=1.26012
.ic v(xmux.q1_0_pmid)=1.26006
.ic v(xmux.q1_1)=1.25154e-06
.ic v(xmux.q1_1_pmid)=1.26001
.ic v(xmux.q1_2)=1.18539e-06
.ic v(xmux.q1_2_pmid)=1.26001
.ic v(xmux.q2_0)=1.25966
.ic v(xmux.q2_0_pmid)=1.25993
.ic v(xmux.q2_1)=-0.000196585
.ic v(xmux.q2_1_pmid)=1.26001
.ic v(xmux.q2_2)=-6.16512e-05
.ic v(xmux.q2_2_pmid)=1.26001
.ic v(xmux.rst)=-0.000214152
.ic v(xmux.selb_0)=5.78598e-05
.ic v(xmux.selb_1)=1.25999
.ic v(xmux.selb_2)=1.25999
.ic v(xnext.n1)=1.3652
.ic v(xnext.n2)=0.021387
.ic v(xnext.n3)=0.551669
.ic v(xnext.qb)=0.757874
.ic v(xnext.qi)=1.29624
.ic v(xnext.x)=0.844943
.ic v(xnext.y)=0.0737725
.ic v(xout.average)=0.62517
.ic v(xout.bias_n)=0.707293
.ic v(xout.bias_p)=0.447212
.ic v(xout.data)=1.26309
.ic v(xout.fall0)=0.629949
.ic v(xout.fall0_p)=0.629901
.ic v(xout.fall1)=0.629949
.ic v(xout.fall1_p)=0.629901
.ic v(xout.gate_n0)=0.00061756
.ic v(xout.gate_n1)=0.000617928
.ic v(xout.gate_n2)=0.000617926
.ic v(xout.gate_n3)=0.00061792
.ic v(xout.gate_p0)=0.00127027
.ic v(xout.gate_p1)=0.00127023
.ic v(xout.gate_p2)=0.00127023
.ic v(xout.gate_p3)=0.00127023
.ic v(xout.hold1)=0.0634024
.ic v(xout.hold2)=0.0246371
.ic v(xout.hold3)=0.00962517
.ic v(xout.in_b)=0.0188597
.ic v(xout.late0)=1.26
.ic v(xout.late0_b)=5.45546e-05
.ic v(xout.late0_s)=1.26006
.ic v(xout.late1)=1.26
.ic v(xout.late1_b)=5.45483e-05
.ic v(xout.late1_s)=1.26006
.ic v(xout.mid)=0.630025
.ic v(xout.nand0_a)=0.00110188
.ic v(xout.nand0_b)=0.000733118
.ic v(xout.nand1_a)=0.00110184
.ic v(xout.nand1_b)=0.000733088
.ic v(xout.nand2_a)=0.00110184
.ic v(xout.nand2_b)=0.000733088
.ic v(xout.nand3_a)=0.00110184
.ic v(xout.nand3_b)=0.000733087
.ic v(xout.nor0_a)=1.26056
.ic v(xout.nor0_b)=1.26031
.ic v(xout.nor1_a)=1.26058
.ic v(xout.nor1_b)=1.26033
.ic v(xout.nor2_a)=1.26058
.ic v(xout.nor2_b)=1.26033
.ic v(xout.nor3_a)=1.26058
.ic v(xout.nor3_b)=1.26033
.ic v(xout.obias0_b)=-3.18438e-05
.ic v(xout.obias1_b)=-3.18502e-05
.ic v(xout.omirror)=0.811446
.ic v(xout.otail)=0.27733
.ic v(xout.rise0)=0.802686
.ic v(xout.rise0_p)=0.802607
.ic v(xout.rise1)=0.802686
.ic v(xout.rise1_p)=0.802607
.ic v(xout.seg0_b)=0.000313978
.ic v(xout.seg1_b)=0.000216966
.ic v(xout.seg2_b)=0.0002178
.ic v(xout.seg3_b)=0.000213923
.ic v(xout.tap0)=0.427826
.ic v(xout.tap1)=0.410536
.ic v(xout.trim_n)=-0.0186528
.ic v(xout.trim_p)=0.971381
.ic v(xout.vt)=0.802566
.ic v(xout.xc1.1)=0.625168
.ic v(xout.xc2.1)=0.630025
.ic v(xout.xc3.1)=0.802566
.ic v(xout.xc4.1)=1.26
.ic v(xout.xc5.1)=1.26
.ic v(xout.xr1.dt)=0
.ic v(xout.xr2.dt)=0
.ic v(xout.xr3.dt)=0
.ic v(xout.xr4.dt)=0
.ic v(xout.xr5.dt)=0
.ic v(xstage.n1)=1.49071
.ic v(xstage.n2)=1.32969e-05
.ic v(xstage.n3)=0.7965
.ic v(xstage.qb)=1.25892
.ic v(xstage.qi)=0.00480428
.ic v(xstage.x)=0.000106457
.ic v(xstage.y)=-0.0546408
.ic v(xtap0.avg_out)=0.647371
.ic v(xtap0.avg_outb)=0.61522
.ic v(xtap0.bias_n)=0.372708
.ic v(xtap0.bias_r1)=0.957056
.ic v(xtap0.bias_r2)=0.664908
.ic v(xtap0.bias_top)=1.24906
.ic v(xtap0.drive)=1.25725
.ic v(xtap0.enb)=0.00151385
.ic v(xtap0.gate_mid)=1.24215
.ic v(xtap0.gated)=-0.0189186
.ic v(xtap0.mirror)=0.784304
.ic v(xtap0.outb)=1.1946
.ic v(xtap0.outb_mid)=1.22773
.ic v(xtap0.preset)=0.684399
.ic v(xtap0.restored)=0.000111795
.ic v(xtap0.sharp)=0.000211821
.ic v(xtap0.slow)=1.25832
.ic v(xtap0.slow2)=1.25966
.ic v(xtap0.source)=0.257212
.ic v(xtap0.starve_n)=-8.37214e-05
.ic v(xtap0.starve_n2)=-6.99383e-05
.ic v(xtap0.starve_p)=1.25854
.ic v(xtap0.starve_p2)=1.25967
.ic v(xtap0.vc)=0.688753
.ic v(xtap0.vc_hold)=0.684326
.ic v(xtap0.xc1.1)=0.647372
.ic v(xtap0.xc2.1)=0.615219
.ic v(xtap0.xc3.1)=0.684326
.ic v(xtap0.xc4.1)=0.684399
.ic v(xtap0.xr1.dt)=0
.ic v(xtap0.xr2.dt)=0
.ic v(xtap0.xr3.dt)=0
.ic v(xtap0.xr4.dt)=0
.ic v(xtap0.xr5.dt)=0
.ic v(xtap0.xr8.dt)=0
