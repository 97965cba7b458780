* node voltages at the end of a nominal run of benches/buffer.sp at slow (schematic), written by benches/buffer.py with BUFFER_SETTLING=1
.ic v(aon0)=1.12724
.ic v(aon1)=0
.ic v(aon2)=0
.ic v(bias_en)=1.14
.ic v(chain)=0.285955
.ic v(clk_out)=1.14362
.ic v(clock)=1.14078
.ic v(iref_cp)=1.14
.ic v(iref_div)=1.14
.ic v(iref_out)=0.563718
.ic v(iref_vco)=1.14
.ic v(muxout)=-0.024409
.ic v(next)=1.1401
.ic v(obias0)=1.13986
.ic v(obias1)=1.13986
.ic v(rst_n)=1.13998
.ic v(seg0)=1.14069
.ic v(seg1)=1.14069
.ic v(seg2)=1.14069
.ic v(seg3)=1.14069
.ic v(tap0)=0.875028
.ic v(tap1)=0
.ic v(tap2)=0
.ic v(tap_en0)=1.13999
.ic v(tap_en1)=2.89079e-07
.ic v(tap_en2)=2.8816e-07
.ic v(vdd)=1.14
.ic v(vmid)=0.569999
.ic v(xbias.divbot)=0.00156091
.ic v(xbias.enb)=8.55891e-07
.ic v(xbias.fb)=0.507174
.ic v(xbias.load)=0.590521
.ic v(xbias.nbias)=0.367904
.ic v(xbias.pbias)=0.58305
.ic v(xbias.rref)=0.253588
.ic v(xbias.sense)=1.10367
.ic v(xbias.tail)=0.263459
.ic v(xbias.vmid1)=0.9975
.ic v(xbias.vmid2)=0.855
.ic v(xbias.vmid3)=0.7125
.ic v(xbias.vmid5)=0.4275
.ic v(xbias.vmid6)=0.285
.ic v(xbias.vmid7)=0.1425
.ic v(xbias.vref)=0.507531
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
.ic v(xmux.a1_0)=1.14348
.ic v(xmux.a1_0_nmid)=0.868414
.ic v(xmux.a1_0_pmid)=1.14181
.ic v(xmux.a1_1)=-9.70669e-05
.ic v(xmux.a1_1_nmid)=1.04113e-07
.ic v(xmux.a1_1_pmid)=0.606076
.ic v(xmux.a1_2)=-9.726e-05
.ic v(xmux.a1_2_nmid)=8.88423e-08
.ic v(xmux.a1_2_pmid)=0.606075
.ic v(xmux.a2_0)=1.14511
.ic v(xmux.a2_0_nmid)=0.868181
.ic v(xmux.a2_0_pmid)=1.14264
.ic v(xmux.a2_1)=-4.04621e-06
.ic v(xmux.a2_1_nmid)=-2.58309e-08
.ic v(xmux.a2_1_pmid)=0.606166
.ic v(xmux.a2_2)=-4.2409e-06
.ic v(xmux.a2_2_nmid)=-3.97556e-08
.ic v(xmux.a2_2_pmid)=0.606168
.ic v(xmux.b1_0)=0.00385709
.ic v(xmux.b1_0_nmid)=0.00195537
.ic v(xmux.b1_1)=1.14
.ic v(xmux.b1_1_nmid)=1.4321e-06
.ic v(xmux.b1_2)=1.14
.ic v(xmux.b1_2_nmid)=1.44344e-06
.ic v(xmux.b2_0)=0.0016071
.ic v(xmux.b2_0_nmid)=0.000823778
.ic v(xmux.b2_1)=1.14
.ic v(xmux.b2_1_nmid)=8.32873e-07
.ic v(xmux.b2_2)=1.14
.ic v(xmux.b2_2_nmid)=8.33321e-07
.ic v(xmux.c1_0)=0.0051061
.ic v(xmux.c1_0_nmid)=7.37458e-06
.ic v(xmux.c1_0_pmid)=0.506952
.ic v(xmux.c1_1)=1.14
.ic v(xmux.c1_1_nmid)=0.957574
.ic v(xmux.c1_1_pmid)=1.14
.ic v(xmux.c1_2)=1.14
.ic v(xmux.c1_2_nmid)=0.957574
.ic v(xmux.c1_2_pmid)=1.14
.ic v(xmux.c2_0)=0.00179754
.ic v(xmux.c2_0_nmid)=-0.00017248
.ic v(xmux.c2_0_pmid)=0.504895
.ic v(xmux.c2_1)=1.13994
.ic v(xmux.c2_1_nmid)=0.957496
.ic v(xmux.c2_1_pmid)=1.13997
.ic v(xmux.c2_2)=1.13997
.ic v(xmux.c2_2_nmid)=0.957514
.ic v(xmux.c2_2_pmid)=1.13999
.ic v(xmux.ckn_0)=0.00109625
.ic v(xmux.ckn_1)=1.14
.ic v(xmux.ckn_2)=1.14
.ic v(xmux.ckp_0)=1.13899
.ic v(xmux.ckp_1)=2.908e-06
.ic v(xmux.ckp_2)=2.38119e-06
.ic v(xmux.d1_0)=1.14248
.ic v(xmux.d1_0_pmid1)=1.14192
.ic v(xmux.d1_0_pmid2)=1.14104
.ic v(xmux.d1_1)=-8.93784e-05
.ic v(xmux.d1_1_pmid1)=1.09583
.ic v(xmux.d1_1_pmid2)=1.13968
.ic v(xmux.d1_2)=-8.9336e-05
.ic v(xmux.d1_2_pmid1)=1.09583
.ic v(xmux.d1_2_pmid2)=1.13968
.ic v(xmux.en_0)=1.16712
.ic v(xmux.en_0_nmid)=0.852599
.ic v(xmux.en_0_pmid)=1.12842
.ic v(xmux.en_1)=-0.00012528
.ic v(xmux.en_1_nmid)=2.99605e-07
.ic v(xmux.en_1_pmid)=1.10438
.ic v(xmux.en_2)=-6.11987e-05
.ic v(xmux.en_2_nmid)=1.45343e-07
.ic v(xmux.en_2_pmid)=1.10439
.ic v(xmux.enb_0)=-0.000997615
.ic v(xmux.enb_1)=1.14
.ic v(xmux.enb_2)=1.14
.ic v(xmux.gated_0)=0.791685
.ic v(xmux.gated_0_nmid)=0.0708431
.ic v(xmux.gated_1)=1.13678
.ic v(xmux.gated_1_nmid)=0.0541789
.ic v(xmux.gated_2)=1.13844
.ic v(xmux.gated_2_nmid)=0.054198
.ic v(xmux.inb_0)=0.68081
.ic v(xmux.inb_1)=1.14
.ic v(xmux.inb_2)=1.14
.ic v(xmux.out_nmid1)=-0.0192197
.ic v(xmux.out_nmid2)=-0.00938834
.ic v(xmux.q1_0)=1.13845
.ic v(xmux.q1_0_pmid)=1.13904
.ic v(xmux.q1_1)=-2.37532e-06
.ic v(xmux.q1_1_pmid)=1.13999
.ic v(xmux.q1_2)=-2.5005e-06
.ic v(xmux.q1_2_pmid)=1.13999
.ic v(xmux.q2_0)=1.13242
.ic v(xmux.q2_0_pmid)=1.13651
.ic v(xmux.q2_1)=-0.000124892
.ic v(xmux.q2_1_pmid)=1.14
.ic v(xmux.q2_2)=-5.87102e-05
.ic v(xmux.q2_2_pmid)=1.14
.ic v(xmux.rst)=-0.000805854
.ic v(xmux.selb_0)=-0.000170224
.ic v(xmux.selb_1)=1.13991
.ic v(xmux.selb_2)=1.13991
.ic v(xnext.n1)=0.541191
.ic v(xnext.n2)=-0.0805177
.ic v(xnext.n3)=0.00763754
.ic v(xnext.qb)=1.24181
.ic v(xnext.qi)=0.00168957
.ic v(xnext.x)=0.0253658
.ic v(xnext.y)=1.167
.ic v(xout.average)=0.563544
.ic v(xout.bias_n)=0.709248
.ic v(xout.bias_p)=0.271593
.ic v(xout.data)=0.235809
.ic v(xout.fall0)=0.570069
.ic v(xout.fall0_p)=0.570021
.ic v(xout.fall1)=0.570069
.ic v(xout.fall1_p)=0.57002
.ic v(xout.gate_n0)=0.304052
.ic v(xout.gate_n1)=0.304275
.ic v(xout.gate_n2)=0.304275
.ic v(xout.gate_n3)=0.304296
.ic v(xout.gate_p0)=0.124983
.ic v(xout.gate_p1)=0.124983
.ic v(xout.gate_p2)=0.124983
.ic v(xout.gate_p3)=0.124983
.ic v(xout.hold1)=0.0511271
.ic v(xout.hold2)=0.0050357
.ic v(xout.hold3)=-0.0148476
.ic v(xout.in_b)=1.05009
.ic v(xout.late0)=1.14
.ic v(xout.late0_b)=3.842e-05
.ic v(xout.late0_s)=1.14005
.ic v(xout.late1)=1.14
.ic v(xout.late1_b)=3.81495e-05
.ic v(xout.late1_s)=1.14005
.ic v(xout.mid)=0.570147
.ic v(xout.nand0_a)=-0.00770001
.ic v(xout.nand0_b)=-0.00507712
.ic v(xout.nand1_a)=-0.00769998
.ic v(xout.nand1_b)=-0.0050771
.ic v(xout.nand2_a)=-0.00769998
.ic v(xout.nand2_b)=-0.0050771
.ic v(xout.nand3_a)=-0.00770006
.ic v(xout.nand3_b)=-0.00507716
.ic v(xout.nor0_a)=0.976225
.ic v(xout.nor0_b)=1.05132
.ic v(xout.nor1_a)=0.976278
.ic v(xout.nor1_b)=1.05133
.ic v(xout.nor2_a)=0.976278
.ic v(xout.nor2_b)=1.05133
.ic v(xout.nor3_a)=0.97627
.ic v(xout.nor3_b)=1.05133
.ic v(xout.obias0_b)=3.99265e-05
.ic v(xout.obias1_b)=3.97405e-05
.ic v(xout.omirror)=0.710755
.ic v(xout.otail)=0.248513
.ic v(xout.rise0)=0.691263
.ic v(xout.rise0_p)=0.691458
.ic v(xout.rise1)=0.691264
.ic v(xout.rise1_p)=0.691458
.ic v(xout.seg0_b)=-0.05198
.ic v(xout.seg1_b)=-0.0524649
.ic v(xout.seg2_b)=-0.0524608
.ic v(xout.seg3_b)=-0.052329
.ic v(xout.tap0)=0.259521
.ic v(xout.tap1)=0.246256
.ic v(xout.trim_n)=-0.00170889
.ic v(xout.trim_p)=1.0451
.ic v(xout.vt)=0.691493
.ic v(xout.xc1.1)=0.563543
.ic v(xout.xc2.1)=0.570147
.ic v(xout.xc3.1)=0.691492
.ic v(xout.xc4.1)=1.14
.ic v(xout.xc5.1)=1.14
.ic v(xout.xr1.dt)=0
.ic v(xout.xr2.dt)=0
.ic v(xout.xr3.dt)=0
.ic v(xout.xr4.dt)=0
.ic v(xout.xr5.dt)=0
.ic v(xstage.n1)=1.33024
.ic v(xstage.n2)=-1.75537e-05
.ic v(xstage.n3)=0.647059
.ic v(xstage.qb)=1.12224
.ic v(xstage.qi)=0.0417548
.ic v(xstage.x)=0.00546221
.ic v(xstage.y)=-0.0743447
.ic v(xtap0.avg_out)=0.567655
.ic v(xtap0.avg_outb)=0.586733
.ic v(xtap0.bias_n)=0.376149
.ic v(xtap0.bias_r1)=0.87578
.ic v(xtap0.bias_r2)=0.625916
.ic v(xtap0.bias_top)=1.12564
.ic v(xtap0.drive)=0.0120348
.ic v(xtap0.enb)=-0.004567
.ic v(xtap0.gate_mid)=1.14083
.ic v(xtap0.gated)=0.0520886
.ic v(xtap0.mirror)=0.663651
.ic v(xtap0.outb)=0.67772
.ic v(xtap0.outb_mid)=1.14402
.ic v(xtap0.preset)=0.607312
.ic v(xtap0.restored)=0.866875
.ic v(xtap0.sharp)=1.13747
.ic v(xtap0.slow)=0.94532
.ic v(xtap0.slow2)=-0.0455144
.ic v(xtap0.source)=0.209466
.ic v(xtap0.starve_n)=-0.000424392
.ic v(xtap0.starve_n2)=-0.0282885
.ic v(xtap0.starve_p)=0.978636
.ic v(xtap0.starve_p2)=1.12834
.ic v(xtap0.vc)=0.589623
.ic v(xtap0.vc_hold)=0.607248
.ic v(xtap0.xc1.1)=0.567655
.ic v(xtap0.xc2.1)=0.586733
.ic v(xtap0.xc3.1)=0.607248
.ic v(xtap0.xc4.1)=0.607312
.ic v(xtap0.xr1.dt)=0
.ic v(xtap0.xr2.dt)=0
.ic v(xtap0.xr3.dt)=0
.ic v(xtap0.xr4.dt)=0
.ic v(xtap0.xr5.dt)=0
.ic v(xtap0.xr8.dt)=0
