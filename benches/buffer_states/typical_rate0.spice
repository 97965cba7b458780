* node voltages at the end of a nominal run of benches/buffer.sp at typical (schematic), written by benches/buffer.py with BUFFER_SETTLING=1
.ic v(aon0)=1.15257
.ic v(aon1)=0
.ic v(aon2)=0
.ic v(bias_en)=1.2
.ic v(chain)=0.981055
.ic v(clk_out)=-0.00294417
.ic v(clock)=1.20015
.ic v(iref_cp)=1.2
.ic v(iref_div)=1.2
.ic v(iref_out)=0.540887
.ic v(iref_vco)=1.2
.ic v(muxout)=1.19
.ic v(next)=1.19817
.ic v(obias0)=1.19985
.ic v(obias1)=1.19986
.ic v(rst_n)=1.2
.ic v(seg0)=1.20384
.ic v(seg1)=1.20384
.ic v(seg2)=1.20384
.ic v(seg3)=1.20384
.ic v(tap0)=1.18833
.ic v(tap1)=0
.ic v(tap2)=0
.ic v(tap_en0)=1.2
.ic v(tap_en1)=-1.05334e-07
.ic v(tap_en2)=-1.0531e-07
.ic v(vdd)=1.2
.ic v(vmid)=0.599999
.ic v(xbias.divbot)=0.00133689
.ic v(xbias.enb)=7.51642e-08
.ic v(xbias.fb)=0.533796
.ic v(xbias.load)=0.6484
.ic v(xbias.nbias)=0.371297
.ic v(xbias.pbias)=0.640768
.ic v(xbias.rref)=0.266898
.ic v(xbias.sense)=1.14561
.ic v(xbias.tail)=0.258134
.ic v(xbias.vmid1)=1.05
.ic v(xbias.vmid2)=0.9
.ic v(xbias.vmid3)=0.749999
.ic v(xbias.vmid5)=0.449999
.ic v(xbias.vmid6)=0.3
.ic v(xbias.vmid7)=0.15
.ic v(xbias.vref)=0.534076
.ic v(xbias.vref1)=1.06681
.ic v(xbias.vref2)=0.93363
.ic v(xbias.vref3)=0.800445
.ic v(xbias.vref4)=0.667261
.ic v(xbias.vref6)=0.400891
.ic v(xbias.vref7)=0.267706
.ic v(xbias.vref8)=0.134521
.ic v(xbias.xc1.1)=0.640768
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
.ic v(xmux.a1_0)=1.1993
.ic v(xmux.a1_0_nmid)=0.898525
.ic v(xmux.a1_0_pmid)=1.19956
.ic v(xmux.a1_1)=-8.18211e-07
.ic v(xmux.a1_1_nmid)=-4.98083e-08
.ic v(xmux.a1_1_pmid)=0.66845
.ic v(xmux.a1_2)=-8.25738e-07
.ic v(xmux.a1_2_nmid)=-4.99977e-08
.ic v(xmux.a1_2_pmid)=0.66845
.ic v(xmux.a2_0)=1.19949
.ic v(xmux.a2_0_nmid)=0.898667
.ic v(xmux.a2_0_pmid)=1.19965
.ic v(xmux.a2_1)=-4.96827e-08
.ic v(xmux.a2_1_nmid)=-1.05176e-08
.ic v(xmux.a2_1_pmid)=0.668513
.ic v(xmux.a2_2)=-4.75019e-08
.ic v(xmux.a2_2_nmid)=-1.076e-08
.ic v(xmux.a2_2_pmid)=0.668515
.ic v(xmux.b1_0)=-0.000331311
.ic v(xmux.b1_0_nmid)=-0.000168599
.ic v(xmux.b1_1)=1.2
.ic v(xmux.b1_1_nmid)=-2.23049e-07
.ic v(xmux.b1_2)=1.2
.ic v(xmux.b1_2_nmid)=-2.23259e-07
.ic v(xmux.b2_0)=-0.000250737
.ic v(xmux.b2_0_nmid)=-0.00012667
.ic v(xmux.b2_1)=1.2
.ic v(xmux.b2_1_nmid)=4.82721e-09
.ic v(xmux.b2_2)=1.2
.ic v(xmux.b2_2_nmid)=4.71429e-09
.ic v(xmux.c1_0)=-0.000420905
.ic v(xmux.c1_0_nmid)=-6.84833e-05
.ic v(xmux.c1_0_pmid)=0.503938
.ic v(xmux.c1_1)=1.2
.ic v(xmux.c1_1_nmid)=1.02882
.ic v(xmux.c1_1_pmid)=1.2
.ic v(xmux.c1_2)=1.2
.ic v(xmux.c1_2_nmid)=1.02882
.ic v(xmux.c1_2_pmid)=1.2
.ic v(xmux.c2_0)=-0.000316256
.ic v(xmux.c2_0_nmid)=-7.83591e-05
.ic v(xmux.c2_0_pmid)=0.503983
.ic v(xmux.c2_1)=1.2
.ic v(xmux.c2_1_nmid)=1.02881
.ic v(xmux.c2_1_pmid)=1.2
.ic v(xmux.c2_2)=1.2
.ic v(xmux.c2_2_nmid)=1.02882
.ic v(xmux.c2_2_pmid)=1.2
.ic v(xmux.ckn_0)=-0.00446529
.ic v(xmux.ckn_1)=1.2
.ic v(xmux.ckn_2)=1.2
.ic v(xmux.ckp_0)=1.19949
.ic v(xmux.ckp_1)=-3.35852e-07
.ic v(xmux.ckp_2)=-3.18987e-07
.ic v(xmux.d1_0)=1.19974
.ic v(xmux.d1_0_pmid1)=1.19985
.ic v(xmux.d1_0_pmid2)=1.19993
.ic v(xmux.d1_1)=-3.89834e-06
.ic v(xmux.d1_1_pmid1)=1.15699
.ic v(xmux.d1_1_pmid2)=1.19999
.ic v(xmux.d1_2)=-3.90672e-06
.ic v(xmux.d1_2_pmid1)=1.15699
.ic v(xmux.d1_2_pmid2)=1.19998
.ic v(xmux.en_0)=1.19889
.ic v(xmux.en_0_nmid)=1.00525
.ic v(xmux.en_0_pmid)=1.19939
.ic v(xmux.en_1)=-1.95562e-05
.ic v(xmux.en_1_nmid)=-1.44724e-08
.ic v(xmux.en_1_pmid)=1.1625
.ic v(xmux.en_2)=-1.39683e-05
.ic v(xmux.en_2_nmid)=-1.14711e-08
.ic v(xmux.en_2_pmid)=1.1625
.ic v(xmux.enb_0)=2.52561e-05
.ic v(xmux.enb_1)=1.2
.ic v(xmux.enb_2)=1.2
.ic v(xmux.gated_0)=0.00241891
.ic v(xmux.gated_0_nmid)=0.00131151
.ic v(xmux.gated_1)=1.20027
.ic v(xmux.gated_1_nmid)=0.0504592
.ic v(xmux.gated_2)=1.20029
.ic v(xmux.gated_2_nmid)=0.0504614
.ic v(xmux.inb_0)=0.000572393
.ic v(xmux.inb_1)=1.2
.ic v(xmux.inb_2)=1.2
.ic v(xmux.out_nmid1)=-9.81795e-05
.ic v(xmux.out_nmid2)=-4.88919e-05
.ic v(xmux.q1_0)=1.19975
.ic v(xmux.q1_0_pmid)=1.19987
.ic v(xmux.q1_1)=-2.93438e-07
.ic v(xmux.q1_1_pmid)=1.2
.ic v(xmux.q1_2)=-2.92331e-07
.ic v(xmux.q1_2_pmid)=1.2
.ic v(xmux.q2_0)=1.2002
.ic v(xmux.q2_0_pmid)=1.20011
.ic v(xmux.q2_1)=-1.71256e-05
.ic v(xmux.q2_1_pmid)=1.2
.ic v(xmux.q2_2)=-1.17079e-05
.ic v(xmux.q2_2_pmid)=1.2
.ic v(xmux.rst)=6.37956e-06
.ic v(xmux.selb_0)=-1.66892e-05
.ic v(xmux.selb_1)=1.2
.ic v(xmux.selb_2)=1.2
.ic v(xnext.n1)=0.675799
.ic v(xnext.n2)=0.0062983
.ic v(xnext.n3)=0.0971402
.ic v(xnext.qb)=0.956807
.ic v(xnext.qi)=-0.021099
.ic v(xnext.x)=-0.00852363
.ic v(xnext.y)=1.25042
.ic v(xout.average)=0.580906
.ic v(xout.bias_n)=0.753206
.ic v(xout.bias_p)=0.381556
.ic v(xout.data)=0.829809
.ic v(xout.fall0)=0.599739
.ic v(xout.fall0_p)=0.599761
.ic v(xout.fall1)=0.599739
.ic v(xout.fall1_p)=0.599762
.ic v(xout.gate_n0)=1.22471
.ic v(xout.gate_n1)=1.22468
.ic v(xout.gate_n2)=1.22468
.ic v(xout.gate_n3)=1.22469
.ic v(xout.gate_p0)=1.04779
.ic v(xout.gate_p1)=1.04779
.ic v(xout.gate_p2)=1.04779
.ic v(xout.gate_p3)=1.04779
.ic v(xout.hold1)=0.0695653
.ic v(xout.hold2)=0.0262929
.ic v(xout.hold3)=0.00891208
.ic v(xout.in_b)=0.0608099
.ic v(xout.late0)=1.2
.ic v(xout.late0_b)=-4.15766e-05
.ic v(xout.late0_s)=1.19994
.ic v(xout.late1)=1.2
.ic v(xout.late1_b)=-4.14161e-05
.ic v(xout.late1_s)=1.19994
.ic v(xout.mid)=0.599661
.ic v(xout.nand0_a)=0.117111
.ic v(xout.nand0_b)=0.0725632
.ic v(xout.nand1_a)=0.117111
.ic v(xout.nand1_b)=0.0725632
.ic v(xout.nand2_a)=0.117111
.ic v(xout.nand2_b)=0.0725632
.ic v(xout.nand3_a)=0.117111
.ic v(xout.nand3_b)=0.0725632
.ic v(xout.nor0_a)=1.23722
.ic v(xout.nor0_b)=1.2239
.ic v(xout.nor1_a)=1.23719
.ic v(xout.nor1_b)=1.22388
.ic v(xout.nor2_a)=1.23719
.ic v(xout.nor2_b)=1.22388
.ic v(xout.nor3_a)=1.23722
.ic v(xout.nor3_b)=1.2239
.ic v(xout.obias0_b)=-3.31018e-05
.ic v(xout.obias1_b)=-3.29142e-05
.ic v(xout.omirror)=0.742573
.ic v(xout.otail)=0.246205
.ic v(xout.rise0)=0.771194
.ic v(xout.rise0_p)=0.771618
.ic v(xout.rise1)=0.771196
.ic v(xout.rise1_p)=0.771618
.ic v(xout.seg0_b)=-0.00472922
.ic v(xout.seg1_b)=-0.00477701
.ic v(xout.seg2_b)=-0.00477556
.ic v(xout.seg3_b)=-0.00464558
.ic v(xout.tap0)=0.365245
.ic v(xout.tap1)=0.348552
.ic v(xout.trim_n)=0.046637
.ic v(xout.trim_p)=1.22544
.ic v(xout.vt)=0.771602
.ic v(xout.xc1.1)=0.580907
.ic v(xout.xc2.1)=0.599661
.ic v(xout.xc3.1)=0.771602
.ic v(xout.xc4.1)=1.2
.ic v(xout.xc5.1)=1.2
.ic v(xout.xr1.dt)=0
.ic v(xout.xr2.dt)=0
.ic v(xout.xr3.dt)=0
.ic v(xout.xr4.dt)=0
.ic v(xout.xr5.dt)=0
.ic v(xstage.n1)=1.41463
.ic v(xstage.n2)=4.43365e-05
.ic v(xstage.n3)=0.720965
.ic v(xstage.qb)=1.19817
.ic v(xstage.qi)=0.0207322
.ic v(xstage.x)=0.00031233
.ic v(xstage.y)=-0.0686622
.ic v(xtap0.avg_out)=0.61355
.ic v(xtap0.avg_outb)=0.592167
.ic v(xtap0.bias_n)=0.382493
.ic v(xtap0.bias_r1)=0.919038
.ic v(xtap0.bias_r2)=0.650756
.ic v(xtap0.bias_top)=1.18729
.ic v(xtap0.drive)=0.642383
.ic v(xtap0.enb)=-0.00018138
.ic v(xtap0.gate_mid)=1.19621
.ic v(xtap0.gated)=-0.00311749
.ic v(xtap0.mirror)=0.708253
.ic v(xtap0.outb)=0.0432037
.ic v(xtap0.outb_mid)=1.20034
.ic v(xtap0.preset)=0.640517
.ic v(xtap0.restored)=0.0245853
.ic v(xtap0.sharp)=0.0985954
.ic v(xtap0.slow)=1.199
.ic v(xtap0.slow2)=1.10335
.ic v(xtap0.source)=0.224186
.ic v(xtap0.starve_n)=0.000533353
.ic v(xtap0.starve_n2)=0.000586359
.ic v(xtap0.starve_p)=1.19979
.ic v(xtap0.starve_p2)=1.11833
.ic v(xtap0.vc)=0.643582
.ic v(xtap0.vc_hold)=0.640042
.ic v(xtap0.xc1.1)=0.613548
.ic v(xtap0.xc2.1)=0.592168
.ic v(xtap0.xc3.1)=0.640042
.ic v(xtap0.xc4.1)=0.640517
.ic v(xtap0.xr1.dt)=0
.ic v(xtap0.xr2.dt)=0
.ic v(xtap0.xr3.dt)=0
.ic v(xtap0.xr4.dt)=0
.ic v(xtap0.xr5.dt)=0
.ic v(xtap0.xr8.dt)=0
