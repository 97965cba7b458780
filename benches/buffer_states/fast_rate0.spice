* node voltages at the end of a nominal run of benches/buffer.sp at fast (schematic), written by benches/buffer.py with BUFFER_SETTLING=1
.ic v(aon0)=0.731609
.ic v(aon1)=0
.ic v(aon2)=0
.ic v(bias_en)=1.26
.ic v(chain)=1.2408
.ic v(clk_out)=1.2592
.ic v(clock)=1.26026
.ic v(iref_cp)=1.26
.ic v(iref_div)=1.26
.ic v(iref_out)=0.512299
.ic v(iref_vco)=1.26
.ic v(muxout)=0.369949
.ic v(next)=1.3104
.ic v(obias0)=1.26
.ic v(obias1)=1.26
.ic v(rst_n)=1.26002
.ic v(seg0)=1.26006
.ic v(seg1)=1.26006
.ic v(seg2)=1.26006
.ic v(seg3)=1.26006
.ic v(tap0)=0.0555083
.ic v(tap1)=0
.ic v(tap2)=0
.ic v(tap_en0)=1.25999
.ic v(tap_en1)=7.21677e-07
.ic v(tap_en2)=7.19799e-07
.ic v(vdd)=1.26
.ic v(vmid)=0.629999
.ic v(xbias.divbot)=0.00132027
.ic v(xbias.enb)=4.92629e-08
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
.ic v(xmux.a1_0)=1.26026
.ic v(xmux.a1_0_nmid)=0.956634
.ic v(xmux.a1_0_pmid)=1.2603
.ic v(xmux.a1_1)=-1.31841e-05
.ic v(xmux.a1_1_nmid)=3.38566e-07
.ic v(xmux.a1_1_pmid)=0.688953
.ic v(xmux.a1_2)=-1.34749e-05
.ic v(xmux.a1_2_nmid)=3.55734e-07
.ic v(xmux.a1_2_pmid)=0.688953
.ic v(xmux.a2_0)=1.25991
.ic v(xmux.a2_0_nmid)=0.956559
.ic v(xmux.a2_0_pmid)=1.26014
.ic v(xmux.a2_1)=9.01318e-07
.ic v(xmux.a2_1_nmid)=2.32051e-07
.ic v(xmux.a2_1_pmid)=0.68898
.ic v(xmux.a2_2)=6.49891e-07
.ic v(xmux.a2_2_nmid)=2.51691e-07
.ic v(xmux.a2_2_pmid)=0.688983
.ic v(xmux.b1_0)=0.000319226
.ic v(xmux.b1_0_nmid)=0.000167672
.ic v(xmux.b1_1)=1.26
.ic v(xmux.b1_1_nmid)=2.09318e-06
.ic v(xmux.b1_2)=1.26
.ic v(xmux.b1_2_nmid)=2.13587e-06
.ic v(xmux.b2_0)=-0.000497335
.ic v(xmux.b2_0_nmid)=-0.000250103
.ic v(xmux.b2_1)=1.26
.ic v(xmux.b2_1_nmid)=1.66712e-06
.ic v(xmux.b2_2)=1.26
.ic v(xmux.b2_2_nmid)=1.67412e-06
.ic v(xmux.c1_0)=0.000357228
.ic v(xmux.c1_0_nmid)=0.000201783
.ic v(xmux.c1_0_pmid)=0.546291
.ic v(xmux.c1_1)=1.26
.ic v(xmux.c1_1_nmid)=1.0903
.ic v(xmux.c1_1_pmid)=1.26
.ic v(xmux.c1_2)=1.26
.ic v(xmux.c1_2_nmid)=1.0903
.ic v(xmux.c1_2_pmid)=1.26
.ic v(xmux.c2_0)=-0.000837623
.ic v(xmux.c2_0_nmid)=0.000181116
.ic v(xmux.c2_0_pmid)=0.546028
.ic v(xmux.c2_1)=1.25998
.ic v(xmux.c2_1_nmid)=1.09025
.ic v(xmux.c2_1_pmid)=1.25999
.ic v(xmux.c2_2)=1.26001
.ic v(xmux.c2_2_nmid)=1.0903
.ic v(xmux.c2_2_pmid)=1.26001
.ic v(xmux.ckn_0)=-0.0133326
.ic v(xmux.ckn_1)=1.26
.ic v(xmux.ckn_2)=1.26
.ic v(xmux.ckp_0)=1.26078
.ic v(xmux.ckp_1)=2.93264e-06
.ic v(xmux.ckp_2)=2.10767e-06
.ic v(xmux.d1_0)=1.26013
.ic v(xmux.d1_0_pmid1)=1.25999
.ic v(xmux.d1_0_pmid2)=1.25998
.ic v(xmux.d1_1)=-2.29782e-06
.ic v(xmux.d1_1_pmid1)=1.21766
.ic v(xmux.d1_1_pmid2)=1.25999
.ic v(xmux.d1_2)=-2.26566e-06
.ic v(xmux.d1_2_pmid1)=1.21766
.ic v(xmux.d1_2_pmid2)=1.26
.ic v(xmux.en_0)=1.25879
.ic v(xmux.en_0_nmid)=0.683399
.ic v(xmux.en_0_pmid)=1.25945
.ic v(xmux.en_1)=-0.0002886
.ic v(xmux.en_1_nmid)=-1.45962e-06
.ic v(xmux.en_1_pmid)=1.2232
.ic v(xmux.en_2)=-6.55499e-05
.ic v(xmux.en_2_nmid)=-4.98538e-07
.ic v(xmux.en_2_pmid)=1.2232
.ic v(xmux.enb_0)=-0.000306686
.ic v(xmux.enb_1)=1.26001
.ic v(xmux.enb_2)=1.26001
.ic v(xmux.gated_0)=1.20381
.ic v(xmux.gated_0_nmid)=-0.000462796
.ic v(xmux.gated_1)=1.24446
.ic v(xmux.gated_1_nmid)=0.0452482
.ic v(xmux.gated_2)=1.24951
.ic v(xmux.gated_2_nmid)=0.0455285
.ic v(xmux.inb_0)=1.25774
.ic v(xmux.inb_1)=1.26002
.ic v(xmux.inb_2)=1.26002
.ic v(xmux.out_nmid1)=0.209612
.ic v(xmux.out_nmid2)=0.0968936
.ic v(xmux.q1_0)=1.26038
.ic v(xmux.q1_0_pmid)=1.2602
.ic v(xmux.q1_1)=1.811e-06
.ic v(xmux.q1_1_pmid)=1.26001
.ic v(xmux.q1_2)=1.65058e-06
.ic v(xmux.q1_2_pmid)=1.26001
.ic v(xmux.q2_0)=1.25951
.ic v(xmux.q2_0_pmid)=1.25983
.ic v(xmux.q2_1)=-0.000190794
.ic v(xmux.q2_1_pmid)=1.26001
.ic v(xmux.q2_2)=-4.84167e-05
.ic v(xmux.q2_2_pmid)=1.26001
.ic v(xmux.rst)=-0.000204315
.ic v(xmux.selb_0)=7.62098e-05
.ic v(xmux.selb_1)=1.25999
.ic v(xmux.selb_2)=1.25999
.ic v(xnext.n1)=1.279
.ic v(xnext.n2)=-0.00101578
.ic v(xnext.n3)=0.0359567
.ic v(xnext.qb)=0.0692429
.ic v(xnext.qi)=0.509131
.ic v(xnext.x)=-0.0848753
.ic v(xnext.y)=1.21076
.ic v(xout.average)=0.625155
.ic v(xout.bias_n)=0.707201
.ic v(xout.bias_p)=0.447286
.ic v(xout.data)=1.26454
.ic v(xout.fall0)=0.629943
.ic v(xout.fall0_p)=0.629895
.ic v(xout.fall1)=0.629943
.ic v(xout.fall1_p)=0.629895
.ic v(xout.gate_n0)=0.00071623
.ic v(xout.gate_n1)=0.000716628
.ic v(xout.gate_n2)=0.000716625
.ic v(xout.gate_n3)=0.00071662
.ic v(xout.gate_p0)=0.00146633
.ic v(xout.gate_p1)=0.00146628
.ic v(xout.gate_p2)=0.00146628
.ic v(xout.gate_p3)=0.00146628
.ic v(xout.hold1)=0.0634154
.ic v(xout.hold2)=0.024654
.ic v(xout.hold3)=0.00963918
.ic v(xout.in_b)=0.0465305
.ic v(xout.late0)=1.26
.ic v(xout.late0_b)=5.4516e-05
.ic v(xout.late0_s)=1.26006
.ic v(xout.late1)=1.26
.ic v(xout.late1_b)=5.45096e-05
.ic v(xout.late1_s)=1.26006
.ic v(xout.mid)=0.630019
.ic v(xout.nand0_a)=0.00127175
.ic v(xout.nand0_b)=0.000843869
.ic v(xout.nand1_a)=0.0012717
.ic v(xout.nand1_b)=0.000843836
.ic v(xout.nand2_a)=0.0012717
.ic v(xout.nand2_b)=0.000843836
.ic v(xout.nand3_a)=0.0012717
.ic v(xout.nand3_b)=0.000843835
.ic v(xout.nor0_a)=1.26066
.ic v(xout.nor0_b)=1.26037
.ic v(xout.nor1_a)=1.26068
.ic v(xout.nor1_b)=1.26039
.ic v(xout.nor2_a)=1.26068
.ic v(xout.nor2_b)=1.26039
.ic v(xout.nor3_a)=1.26068
.ic v(xout.nor3_b)=1.26039
.ic v(xout.obias0_b)=-3.4037e-05
.ic v(xout.obias1_b)=-3.40435e-05
.ic v(xout.omirror)=0.811593
.ic v(xout.otail)=0.277385
.ic v(xout.rise0)=0.809672
.ic v(xout.rise0_p)=0.809566
.ic v(xout.rise1)=0.809672
.ic v(xout.rise1_p)=0.809566
.ic v(xout.seg0_b)=0.000353155
.ic v(xout.seg1_b)=0.00024829
.ic v(xout.seg2_b)=0.000249189
.ic v(xout.seg3_b)=0.000245057
.ic v(xout.tap0)=0.427893
.ic v(xout.tap1)=0.410598
.ic v(xout.trim_n)=-0.016274
.ic v(xout.trim_p)=0.93983
.ic v(xout.vt)=0.809524
.ic v(xout.xc1.1)=0.625153
.ic v(xout.xc2.1)=0.630019
.ic v(xout.xc3.1)=0.809524
.ic v(xout.xc4.1)=1.26
.ic v(xout.xc5.1)=1.26
.ic v(xout.xr1.dt)=0
.ic v(xout.xr2.dt)=0
.ic v(xout.xr3.dt)=0
.ic v(xout.xr4.dt)=0
.ic v(xout.xr5.dt)=0
.ic v(xstage.n1)=1.47552
.ic v(xstage.n2)=0.000264537
.ic v(xstage.n3)=0.798361
.ic v(xstage.qb)=1.25898
.ic v(xstage.qi)=0.00209999
.ic v(xstage.x)=0.000332199
.ic v(xstage.y)=-0.0600706
.ic v(xtap0.avg_out)=0.646343
.ic v(xtap0.avg_outb)=0.616529
.ic v(xtap0.bias_n)=0.372705
.ic v(xtap0.bias_r1)=0.957054
.ic v(xtap0.bias_r2)=0.664907
.ic v(xtap0.bias_top)=1.24907
.ic v(xtap0.drive)=1.25754
.ic v(xtap0.enb)=0.00129033
.ic v(xtap0.gate_mid)=1.23945
.ic v(xtap0.gated)=-0.0162721
.ic v(xtap0.mirror)=0.783859
.ic v(xtap0.outb)=1.19622
.ic v(xtap0.outb_mid)=1.22915
.ic v(xtap0.preset)=0.684486
.ic v(xtap0.restored)=0.000154627
.ic v(xtap0.sharp)=0.000200894
.ic v(xtap0.slow)=1.25918
.ic v(xtap0.slow2)=1.2597
.ic v(xtap0.source)=0.257257
.ic v(xtap0.starve_n)=2.82319e-05
.ic v(xtap0.starve_n2)=-5.92558e-05
.ic v(xtap0.starve_p)=1.25913
.ic v(xtap0.starve_p2)=1.25972
.ic v(xtap0.vc)=0.689201
.ic v(xtap0.vc_hold)=0.684472
.ic v(xtap0.xc1.1)=0.646344
.ic v(xtap0.xc2.1)=0.616528
.ic v(xtap0.xc3.1)=0.684472
.ic v(xtap0.xc4.1)=0.684486
.ic v(xtap0.xr1.dt)=0
.ic v(xtap0.xr2.dt)=0
.ic v(xtap0.xr3.dt)=0
.ic v(xtap0.xr4.dt)=0
.ic v(xtap0.xr5.dt)=0
.ic v(xtap0.xr8.dt)=0
