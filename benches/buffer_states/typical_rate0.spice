* node voltages at the end of a nominal run of benches/buffer.sp (schematic), written by benches/buffer.py with BUFFER_SETTLING=1
.ic v(aon0)=1.16704
.ic v(aon1)=0
.ic v(aon2)=0
.ic v(bias_en)=1.2
.ic v(chain)=0.935536
.ic v(clk_out)=-0.00373939
.ic v(clock)=1.20017
.ic v(iref_cp)=1.2
.ic v(iref_div)=1.2
.ic v(iref_out)=0.540842
.ic v(iref_vco)=1.2
.ic v(muxout)=1.19063
.ic v(next)=-0.000345265
.ic v(obias0)=1.19985
.ic v(obias1)=1.19986
.ic v(rst_n)=1.2
.ic v(seg0)=1.20355
.ic v(seg1)=1.20355
.ic v(seg2)=1.20355
.ic v(seg3)=1.20355
.ic v(tap0)=1.18979
.ic v(tap1)=0
.ic v(tap2)=0
.ic v(tap_en0)=1.2
.ic v(tap_en1)=-5.67645e-08
.ic v(tap_en2)=-5.67591e-08
.ic v(vdd)=1.2
.ic v(vmid)=0.599999
.ic v(xbias.divbot)=0.00133689
.ic v(xbias.enb)=7.52661e-08
.ic v(xbias.fb)=0.533795
.ic v(xbias.load)=0.648402
.ic v(xbias.nbias)=0.371297
.ic v(xbias.pbias)=0.640768
.ic v(xbias.rref)=0.266898
.ic v(xbias.sense)=1.14561
.ic v(xbias.tail)=0.258133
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
.ic v(xmux.a1_0)=1.19941
.ic v(xmux.a1_0_nmid)=0.887846
.ic v(xmux.a1_0_pmid)=1.19963
.ic v(xmux.a1_1)=2.12351e-06
.ic v(xmux.a1_1_nmid)=-2.70345e-08
.ic v(xmux.a1_1_pmid)=0.668353
.ic v(xmux.a1_2)=2.12165e-06
.ic v(xmux.a1_2_nmid)=-2.72845e-08
.ic v(xmux.a1_2_pmid)=0.668353
.ic v(xmux.a2_0)=1.19959
.ic v(xmux.a2_0_nmid)=0.887992
.ic v(xmux.a2_0_pmid)=1.19972
.ic v(xmux.a2_1)=1.77715e-07
.ic v(xmux.a2_1_nmid)=-6.67472e-09
.ic v(xmux.a2_1_pmid)=0.668415
.ic v(xmux.a2_2)=1.79574e-07
.ic v(xmux.a2_2_nmid)=-6.99183e-09
.ic v(xmux.a2_2_pmid)=0.668417
.ic v(xmux.b1_0)=-0.000266555
.ic v(xmux.b1_0_nmid)=-0.000135386
.ic v(xmux.b1_1)=1.2
.ic v(xmux.b1_1_nmid)=-7.49824e-08
.ic v(xmux.b1_2)=1.2
.ic v(xmux.b1_2_nmid)=-7.50489e-08
.ic v(xmux.b2_0)=-0.000165681
.ic v(xmux.b2_0_nmid)=-8.49462e-05
.ic v(xmux.b2_1)=1.2
.ic v(xmux.b2_1_nmid)=2.61683e-08
.ic v(xmux.b2_2)=1.2
.ic v(xmux.b2_2_nmid)=2.6016e-08
.ic v(xmux.c1_0)=-0.000339283
.ic v(xmux.c1_0_nmid)=-5.43835e-05
.ic v(xmux.c1_0_pmid)=0.503869
.ic v(xmux.c1_1)=1.2
.ic v(xmux.c1_1_nmid)=1.02882
.ic v(xmux.c1_1_pmid)=1.2
.ic v(xmux.c1_2)=1.2
.ic v(xmux.c1_2_nmid)=1.02882
.ic v(xmux.c1_2_pmid)=1.2
.ic v(xmux.c2_0)=-0.000187669
.ic v(xmux.c2_0_nmid)=-5.35628e-05
.ic v(xmux.c2_0_pmid)=0.503969
.ic v(xmux.c2_1)=1.2
.ic v(xmux.c2_1_nmid)=1.02881
.ic v(xmux.c2_1_pmid)=1.2
.ic v(xmux.c2_2)=1.2
.ic v(xmux.c2_2_nmid)=1.02882
.ic v(xmux.c2_2_pmid)=1.2
.ic v(xmux.ckn_0)=-0.00364561
.ic v(xmux.ckn_1)=1.2
.ic v(xmux.ckn_2)=1.2
.ic v(xmux.ckp_0)=1.19959
.ic v(xmux.ckp_1)=-1.19763e-07
.ic v(xmux.ckp_2)=-1.1103e-07
.ic v(xmux.d1_0)=1.19979
.ic v(xmux.d1_0_pmid1)=1.19988
.ic v(xmux.d1_0_pmid2)=1.19995
.ic v(xmux.d1_1)=7.54477e-07
.ic v(xmux.d1_1_pmid1)=1.15704
.ic v(xmux.d1_1_pmid2)=1.2
.ic v(xmux.d1_2)=7.53594e-07
.ic v(xmux.d1_2_pmid1)=1.15704
.ic v(xmux.d1_2_pmid2)=1.2
.ic v(xmux.en_0)=1.19946
.ic v(xmux.en_0_nmid)=1.00589
.ic v(xmux.en_0_pmid)=1.19966
.ic v(xmux.en_1)=-1.80388e-05
.ic v(xmux.en_1_nmid)=-1.2081e-09
.ic v(xmux.en_1_pmid)=1.1625
.ic v(xmux.en_2)=-1.28402e-05
.ic v(xmux.en_2_nmid)=-1.66348e-09
.ic v(xmux.en_2_pmid)=1.1625
.ic v(xmux.enb_0)=0.000137537
.ic v(xmux.enb_1)=1.2
.ic v(xmux.enb_2)=1.2
.ic v(xmux.gated_0)=0.00313272
.ic v(xmux.gated_0_nmid)=0.00187695
.ic v(xmux.gated_1)=1.20027
.ic v(xmux.gated_1_nmid)=0.0504599
.ic v(xmux.gated_2)=1.20027
.ic v(xmux.gated_2_nmid)=0.0504619
.ic v(xmux.inb_0)=0.00129204
.ic v(xmux.inb_1)=1.2
.ic v(xmux.inb_2)=1.2
.ic v(xmux.out_nmid1)=-2.23087e-05
.ic v(xmux.out_nmid2)=-1.36878e-05
.ic v(xmux.q1_0)=1.19979
.ic v(xmux.q1_0_pmid)=1.19989
.ic v(xmux.q1_1)=6.02779e-08
.ic v(xmux.q1_1_pmid)=1.2
.ic v(xmux.q1_2)=6.10543e-08
.ic v(xmux.q1_2_pmid)=1.2
.ic v(xmux.q2_0)=1.20039
.ic v(xmux.q2_0_pmid)=1.20018
.ic v(xmux.q2_1)=-1.53041e-05
.ic v(xmux.q2_1_pmid)=1.2
.ic v(xmux.q2_2)=-1.0351e-05
.ic v(xmux.q2_2_pmid)=1.2
.ic v(xmux.rst)=1.8184e-05
.ic v(xmux.selb_0)=-1.29013e-05
.ic v(xmux.selb_1)=1.2
.ic v(xmux.selb_2)=1.2
.ic v(xnext.n1)=1.20537
.ic v(xnext.n2)=0.246802
.ic v(xnext.n3)=-0.00424518
.ic v(xnext.qb)=0.00549646
.ic v(xnext.qi)=1.1969
.ic v(xnext.x)=1.08737
.ic v(xnext.y)=1.00457
.ic v(xout.average)=0.579679
.ic v(xout.bias_n)=0.755736
.ic v(xout.bias_p)=0.380103
.ic v(xout.data)=0.852119
.ic v(xout.fall0)=0.599695
.ic v(xout.fall0_p)=0.599721
.ic v(xout.fall1)=0.599695
.ic v(xout.fall1_p)=0.599722
.ic v(xout.gate_n0)=1.2059
.ic v(xout.gate_n1)=1.20587
.ic v(xout.gate_n2)=1.20587
.ic v(xout.gate_n3)=1.20588
.ic v(xout.gate_p0)=1.01262
.ic v(xout.gate_p1)=1.01262
.ic v(xout.gate_p2)=1.01262
.ic v(xout.gate_p3)=1.01262
.ic v(xout.hold1)=0.0676053
.ic v(xout.hold2)=0.0243215
.ic v(xout.hold3)=0.00694717
.ic v(xout.in_b)=0.0587893
.ic v(xout.late0)=1.2
.ic v(xout.late0_b)=-3.94041e-05
.ic v(xout.late0_s)=1.19995
.ic v(xout.late1)=1.2
.ic v(xout.late1_b)=-3.9357e-05
.ic v(xout.late1_s)=1.19994
.ic v(xout.mid)=0.599618
.ic v(xout.nand0_a)=0.127111
.ic v(xout.nand0_b)=0.0788679
.ic v(xout.nand1_a)=0.127111
.ic v(xout.nand1_b)=0.0788679
.ic v(xout.nand2_a)=0.127111
.ic v(xout.nand2_b)=0.0788679
.ic v(xout.nand3_a)=0.127111
.ic v(xout.nand3_b)=0.0788679
.ic v(xout.nor0_a)=1.23268
.ic v(xout.nor0_b)=1.22117
.ic v(xout.nor1_a)=1.23266
.ic v(xout.nor1_b)=1.22115
.ic v(xout.nor2_a)=1.23266
.ic v(xout.nor2_b)=1.22115
.ic v(xout.nor3_a)=1.23268
.ic v(xout.nor3_b)=1.22116
.ic v(xout.obias0_b)=-3.05248e-05
.ic v(xout.obias1_b)=-3.04211e-05
.ic v(xout.omirror)=0.742434
.ic v(xout.otail)=0.245565
.ic v(xout.rise0)=0.760971
.ic v(xout.rise0_p)=0.761278
.ic v(xout.rise1)=0.760973
.ic v(xout.rise1_p)=0.761278
.ic v(xout.seg0_b)=-0.00809262
.ic v(xout.seg1_b)=-0.00814713
.ic v(xout.seg2_b)=-0.00814553
.ic v(xout.seg3_b)=-0.00800803
.ic v(xout.tap0)=0.36389
.ic v(xout.tap1)=0.347314
.ic v(xout.trim_n)=0.0456276
.ic v(xout.trim_p)=1.22067
.ic v(xout.vt)=0.761262
.ic v(xout.xc1.1)=0.57968
.ic v(xout.xc2.1)=0.599618
.ic v(xout.xc3.1)=0.761262
.ic v(xout.xc4.1)=1.2
.ic v(xout.xc5.1)=1.2
.ic v(xout.xr1.dt)=0
.ic v(xout.xr2.dt)=0
.ic v(xout.xr3.dt)=0
.ic v(xout.xr4.dt)=0
.ic v(xout.xr5.dt)=0
.ic v(xstage.n1)=1.42094
.ic v(xstage.n2)=-1.23424e-05
.ic v(xstage.n3)=0.71982
.ic v(xstage.qb)=1.198
.ic v(xstage.qi)=0.019226
.ic v(xstage.x)=0.00029439
.ic v(xstage.y)=-0.0648027
.ic v(xtap0.avg_out)=0.613509
.ic v(xtap0.avg_outb)=0.592073
.ic v(xtap0.bias_n)=0.382492
.ic v(xtap0.bias_r1)=0.919039
.ic v(xtap0.bias_r2)=0.650756
.ic v(xtap0.bias_top)=1.1873
.ic v(xtap0.drive)=0.499428
.ic v(xtap0.enb)=-9.97036e-05
.ic v(xtap0.gate_mid)=1.19688
.ic v(xtap0.gated)=-0.00203171
.ic v(xtap0.mirror)=0.708749
.ic v(xtap0.outb)=0.0439216
.ic v(xtap0.outb_mid)=1.20083
.ic v(xtap0.preset)=0.640705
.ic v(xtap0.restored)=0.02624
.ic v(xtap0.sharp)=0.123617
.ic v(xtap0.slow)=1.19863
.ic v(xtap0.slow2)=1.08958
.ic v(xtap0.source)=0.224137
.ic v(xtap0.starve_n)=0.000601189
.ic v(xtap0.starve_n2)=0.000594673
.ic v(xtap0.starve_p)=1.1995
.ic v(xtap0.starve_p2)=1.10714
.ic v(xtap0.vc)=0.642165
.ic v(xtap0.vc_hold)=0.640138
.ic v(xtap0.xc1.1)=0.613508
.ic v(xtap0.xc2.1)=0.592074
.ic v(xtap0.xc3.1)=0.640138
.ic v(xtap0.xc4.1)=0.640705
.ic v(xtap0.xr1.dt)=0
.ic v(xtap0.xr2.dt)=0
.ic v(xtap0.xr3.dt)=0
.ic v(xtap0.xr4.dt)=0
.ic v(xtap0.xr5.dt)=0
.ic v(xtap0.xr8.dt)=0
