* node voltages at the end of a nominal run of benches/buffer.sp at typical (schematic), written by benches/buffer.py with BUFFER_SETTLING=1
.ic v(aon0)=0
.ic v(aon1)=0.0905162
.ic v(aon2)=0
.ic v(bias_en)=1.2
.ic v(chain)=1.19934
.ic v(clk_out)=0.612291
.ic v(clock)=1.19978
.ic v(iref_cp)=1.2
.ic v(iref_div)=1.2
.ic v(iref_out)=0.540763
.ic v(iref_vco)=1.2
.ic v(muxout)=0.000335482
.ic v(next)=0.00843703
.ic v(obias0)=1.20001
.ic v(obias1)=1.63831e-06
.ic v(rst_n)=1.19983
.ic v(seg0)=1.19992
.ic v(seg1)=1.19992
.ic v(seg2)=2.25146e-05
.ic v(seg3)=2.22958e-05
.ic v(tap0)=0
.ic v(tap1)=0.0283992
.ic v(tap2)=0
.ic v(tap_en0)=9.20961e-07
.ic v(tap_en1)=1.2
.ic v(tap_en2)=4.0777e-07
.ic v(vdd)=1.2
.ic v(vmid)=0.599999
.ic v(xbias.divbot)=0.00133689
.ic v(xbias.enb)=7.71472e-08
.ic v(xbias.fb)=0.533797
.ic v(xbias.load)=0.648398
.ic v(xbias.nbias)=0.371297
.ic v(xbias.pbias)=0.640767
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
.ic v(xbias.vref4)=0.66726
.ic v(xbias.vref6)=0.400891
.ic v(xbias.vref7)=0.267706
.ic v(xbias.vref8)=0.134521
.ic v(xbias.xc1.1)=0.640767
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
.ic v(xmux.a1_0)=-2.86153e-05
.ic v(xmux.a1_0_nmid)=1.73571e-06
.ic v(xmux.a1_0_pmid)=0.670471
.ic v(xmux.a1_1)=1.16757
.ic v(xmux.a1_1_nmid)=0.623558
.ic v(xmux.a1_1_pmid)=1.19874
.ic v(xmux.a1_2)=-3.28009e-05
.ic v(xmux.a1_2_nmid)=1.67351e-06
.ic v(xmux.a1_2_pmid)=0.670469
.ic v(xmux.a2_0)=-4.00284e-07
.ic v(xmux.a2_0_nmid)=1.57709e-06
.ic v(xmux.a2_0_pmid)=0.670497
.ic v(xmux.a2_1)=1.17538
.ic v(xmux.a2_1_nmid)=0.624691
.ic v(xmux.a2_1_pmid)=1.19938
.ic v(xmux.a2_2)=-4.32316e-07
.ic v(xmux.a2_2_nmid)=1.51327e-06
.ic v(xmux.a2_2_pmid)=0.670498
.ic v(xmux.b1_0)=1.20002
.ic v(xmux.b1_0_nmid)=2.40165e-05
.ic v(xmux.b1_1)=-0.0425928
.ic v(xmux.b1_1_nmid)=-0.0225603
.ic v(xmux.b1_2)=1.20001
.ic v(xmux.b1_2_nmid)=2.3948e-05
.ic v(xmux.b2_0)=1.20001
.ic v(xmux.b2_0_nmid)=2.25674e-05
.ic v(xmux.b2_1)=-0.0390965
.ic v(xmux.b2_1_nmid)=-0.0204994
.ic v(xmux.b2_2)=1.20001
.ic v(xmux.b2_2_nmid)=2.25494e-05
.ic v(xmux.c1_0)=1.20001
.ic v(xmux.c1_0_nmid)=1.02835
.ic v(xmux.c1_0_pmid)=1.2
.ic v(xmux.c1_1)=-0.0441235
.ic v(xmux.c1_1_nmid)=-0.0209943
.ic v(xmux.c1_1_pmid)=0.257259
.ic v(xmux.c1_2)=1.20001
.ic v(xmux.c1_2_nmid)=1.02835
.ic v(xmux.c1_2_pmid)=1.2
.ic v(xmux.c2_0)=1.19972
.ic v(xmux.c2_0_nmid)=1.02802
.ic v(xmux.c2_0_pmid)=1.19985
.ic v(xmux.c2_1)=-0.0477234
.ic v(xmux.c2_1_nmid)=-0.0222029
.ic v(xmux.c2_1_pmid)=0.262605
.ic v(xmux.c2_2)=1.19988
.ic v(xmux.c2_2_nmid)=1.02823
.ic v(xmux.c2_2_pmid)=1.19993
.ic v(xmux.ckn_0)=1.2
.ic v(xmux.ckn_1)=1.11363
.ic v(xmux.ckn_2)=1.2
.ic v(xmux.ckp_0)=2.50062e-06
.ic v(xmux.ckp_1)=0.280631
.ic v(xmux.ckp_2)=4.50525e-06
.ic v(xmux.d1_0)=-5.85452e-06
.ic v(xmux.d1_0_pmid1)=1.15474
.ic v(xmux.d1_0_pmid2)=1.19995
.ic v(xmux.d1_1)=1.16948
.ic v(xmux.d1_1_pmid1)=1.18464
.ic v(xmux.d1_1_pmid2)=1.19376
.ic v(xmux.d1_2)=-1.04948e-05
.ic v(xmux.d1_2_pmid1)=1.12777
.ic v(xmux.d1_2_pmid2)=1.12779
.ic v(xmux.en_0)=-0.00102151
.ic v(xmux.en_0_nmid)=9.33481e-07
.ic v(xmux.en_0_pmid)=1.16244
.ic v(xmux.en_1)=1.19432
.ic v(xmux.en_1_nmid)=0.650164
.ic v(xmux.en_1_pmid)=1.20002
.ic v(xmux.en_2)=-0.000445151
.ic v(xmux.en_2_nmid)=1.40634e-07
.ic v(xmux.en_2_pmid)=1.16247
.ic v(xmux.enb_0)=1.19993
.ic v(xmux.enb_1)=-0.000136666
.ic v(xmux.enb_2)=1.19997
.ic v(xmux.gated_0)=1.19988
.ic v(xmux.gated_0_nmid)=0.0501327
.ic v(xmux.gated_1)=1.19984
.ic v(xmux.gated_1_nmid)=-0.00011708
.ic v(xmux.gated_2)=1.19996
.ic v(xmux.gated_2_nmid)=0.050304
.ic v(xmux.inb_0)=1.19984
.ic v(xmux.inb_1)=1.19963
.ic v(xmux.inb_2)=1.19993
.ic v(xmux.out_nmid1)=0.000100938
.ic v(xmux.out_nmid2)=7.62923e-05
.ic v(xmux.q1_0)=1.437e-06
.ic v(xmux.q1_0_pmid)=1.20001
.ic v(xmux.q1_1)=1.16897
.ic v(xmux.q1_1_pmid)=1.1846
.ic v(xmux.q1_2)=1.37823e-06
.ic v(xmux.q1_2_pmid)=1.20001
.ic v(xmux.q2_0)=-0.00121556
.ic v(xmux.q2_0_pmid)=1.2
.ic v(xmux.q2_1)=1.19195
.ic v(xmux.q2_1_pmid)=1.19465
.ic v(xmux.q2_2)=-0.000528603
.ic v(xmux.q2_2_pmid)=1.20001
.ic v(xmux.rst)=-0.0010404
.ic v(xmux.selb_0)=1.19999
.ic v(xmux.selb_1)=-0.0031486
.ic v(xmux.selb_2)=1.19998
.ic v(xnext.n1)=1.2058
.ic v(xnext.n2)=0.000304151
.ic v(xnext.n3)=0.000155223
.ic v(xnext.qb)=0.00294385
.ic v(xnext.qi)=1.2026
.ic v(xnext.x)=-0.0763269
.ic v(xnext.y)=1.14758
.ic v(xout.average)=0.627201
.ic v(xout.bias_n)=0.651497
.ic v(xout.bias_p)=0.481701
.ic v(xout.data)=0.0020853
.ic v(xout.fall0)=0.601296
.ic v(xout.fall0_p)=0.601275
.ic v(xout.fall1)=0.830954
.ic v(xout.fall1_p)=0.832953
.ic v(xout.gate_n0)=1.15048
.ic v(xout.gate_n1)=1.15059
.ic v(xout.gate_n2)=-0.0257638
.ic v(xout.gate_n3)=-0.0257634
.ic v(xout.gate_p0)=1.18067
.ic v(xout.gate_p1)=1.18067
.ic v(xout.gate_p2)=1.18513
.ic v(xout.gate_p3)=1.18513
.ic v(xout.hold1)=0.0574938
.ic v(xout.hold2)=-0.000453655
.ic v(xout.hold3)=-0.000215065
.ic v(xout.in_b)=1.19877
.ic v(xout.late0)=1.2
.ic v(xout.late0_b)=1.76709e-06
.ic v(xout.late0_s)=1.2
.ic v(xout.late1)=1.10424e-06
.ic v(xout.late1_b)=1.2
.ic v(xout.late1_s)=2.49529e-06
.ic v(xout.mid)=0.601302
.ic v(xout.nand0_a)=-8.60674e-05
.ic v(xout.nand0_b)=-0.000109438
.ic v(xout.nand1_a)=-8.61281e-05
.ic v(xout.nand1_b)=-0.000109489
.ic v(xout.nand2_a)=0.637444
.ic v(xout.nand2_b)=6.63699e-07
.ic v(xout.nand3_a)=0.637444
.ic v(xout.nand3_b)=6.08058e-07
.ic v(xout.nor0_a)=1.15806
.ic v(xout.nor0_b)=1.1703
.ic v(xout.nor1_a)=1.15815
.ic v(xout.nor1_b)=1.17039
.ic v(xout.nor2_a)=0.292966
.ic v(xout.nor2_b)=1.20028
.ic v(xout.nor3_a)=0.292971
.ic v(xout.nor3_b)=1.20028
.ic v(xout.obias0_b)=-2.58392e-06
.ic v(xout.obias1_b)=1.2
.ic v(xout.omirror)=0.742793
.ic v(xout.otail)=0.267618
.ic v(xout.rise0)=0.830959
.ic v(xout.rise0_p)=0.832955
.ic v(xout.rise1)=0.601295
.ic v(xout.rise1_p)=0.601282
.ic v(xout.seg0_b)=0.0243505
.ic v(xout.seg1_b)=0.0264219
.ic v(xout.seg2_b)=1.19905
.ic v(xout.seg3_b)=1.19906
.ic v(xout.tap0)=0.451063
.ic v(xout.tap1)=1.1439e-05
.ic v(xout.trim_n)=6.06287e-06
.ic v(xout.trim_p)=1.19838
.ic v(xout.vt)=0.832954
.ic v(xout.xc1.1)=0.627201
.ic v(xout.xc2.1)=0.601302
.ic v(xout.xc3.1)=0.832954
.ic v(xout.xc4.1)=1.2
.ic v(xout.xc5.1)=1.10426e-06
.ic v(xout.xr1.dt)=0
.ic v(xout.xr2.dt)=0
.ic v(xout.xr3.dt)=0
.ic v(xout.xr4.dt)=0
.ic v(xout.xr5.dt)=0
.ic v(xstage.n1)=1.37547
.ic v(xstage.n2)=-0.000329017
.ic v(xstage.n3)=0.770924
.ic v(xstage.qb)=1.19967
.ic v(xstage.qi)=0.000520016
.ic v(xstage.x)=-8.3799e-05
.ic v(xstage.y)=-0.0699117
.ic v(xtap1.avg_out)=0.586592
.ic v(xtap1.avg_outb)=0.60275
.ic v(xtap1.bias_n)=0.382386
.ic v(xtap1.bias_r1)=0.919015
.ic v(xtap1.bias_r2)=0.650695
.ic v(xtap1.bias_top)=1.18732
.ic v(xtap1.drive)=1.19998
.ic v(xtap1.enb)=0.00255859
.ic v(xtap1.gate_mid)=1.04954
.ic v(xtap1.gated)=0.737052
.ic v(xtap1.mirror)=0.711343
.ic v(xtap1.outb)=1.13588
.ic v(xtap1.outb_mid)=1.1691
.ic v(xtap1.preset)=0.643387
.ic v(xtap1.restored)=-0.00477031
.ic v(xtap1.sharp)=-7.40245e-05
.ic v(xtap1.slow)=1.17342
.ic v(xtap1.slow2)=1.19893
.ic v(xtap1.source)=0.21813
.ic v(xtap1.starve_n)=0.0524497
.ic v(xtap1.starve_n2)=-0.000175348
.ic v(xtap1.starve_p)=1.22492
.ic v(xtap1.starve_p2)=1.19931
.ic v(xtap1.vc)=0.645614
.ic v(xtap1.vc_hold)=0.643465
.ic v(xtap1.xc1.1)=0.586593
.ic v(xtap1.xc2.1)=0.602749
.ic v(xtap1.xc3.1)=0.643465
.ic v(xtap1.xc4.1)=0.643387
.ic v(xtap1.xr1.dt)=0
.ic v(xtap1.xr2.dt)=0
.ic v(xtap1.xr3.dt)=0
.ic v(xtap1.xr4.dt)=0
.ic v(xtap1.xr5.dt)=0
.ic v(xtap1.xr8.dt)=0
