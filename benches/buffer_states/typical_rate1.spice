* node voltages at the end of a nominal run of benches/buffer.sp (schematic), written by benches/buffer.py with BUFFER_SETTLING=1
.ic v(aon0)=0
.ic v(aon1)=0.0800376
.ic v(aon2)=0
.ic v(bias_en)=1.2
.ic v(chain)=1.19905
.ic v(clk_out)=0.556714
.ic v(clock)=1.20005
.ic v(iref_cp)=1.2
.ic v(iref_div)=1.2
.ic v(iref_out)=0.540763
.ic v(iref_vco)=1.2
.ic v(muxout)=0.000282754
.ic v(next)=0.000288806
.ic v(obias0)=1.20002
.ic v(obias1)=5.48213e-06
.ic v(rst_n)=1.20028
.ic v(seg0)=1.19998
.ic v(seg1)=1.19998
.ic v(seg2)=-1.398e-06
.ic v(seg3)=-1.42607e-06
.ic v(tap0)=0
.ic v(tap1)=0.0285279
.ic v(tap2)=0
.ic v(tap_en0)=5.43318e-07
.ic v(tap_en1)=1.20003
.ic v(tap_en2)=5.27386e-07
.ic v(vdd)=1.2
.ic v(vmid)=0.599999
.ic v(xbias.divbot)=0.00133689
.ic v(xbias.enb)=7.72309e-08
.ic v(xbias.fb)=0.533798
.ic v(xbias.load)=0.648397
.ic v(xbias.nbias)=0.371298
.ic v(xbias.pbias)=0.640767
.ic v(xbias.rref)=0.266899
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
.ic v(xmux.a1_0)=5.14371e-05
.ic v(xmux.a1_0_nmid)=4.68615e-07
.ic v(xmux.a1_0_pmid)=0.670168
.ic v(xmux.a1_1)=1.14752
.ic v(xmux.a1_1_nmid)=0.556055
.ic v(xmux.a1_1_pmid)=1.20253
.ic v(xmux.a1_2)=4.7477e-05
.ic v(xmux.a1_2_nmid)=2.93465e-07
.ic v(xmux.a1_2_pmid)=0.670166
.ic v(xmux.a2_0)=1.42954e-05
.ic v(xmux.a2_0_nmid)=3.72188e-07
.ic v(xmux.a2_0_pmid)=0.67019
.ic v(xmux.a2_1)=1.16311
.ic v(xmux.a2_1_nmid)=0.557488
.ic v(xmux.a2_1_pmid)=1.2026
.ic v(xmux.a2_2)=1.35346e-05
.ic v(xmux.a2_2_nmid)=1.5624e-07
.ic v(xmux.a2_2_pmid)=0.670189
.ic v(xmux.b1_0)=1.20004
.ic v(xmux.b1_0_nmid)=3.0447e-05
.ic v(xmux.b1_1)=-0.0359184
.ic v(xmux.b1_1_nmid)=-0.0189172
.ic v(xmux.b1_2)=1.20004
.ic v(xmux.b1_2_nmid)=3.0538e-05
.ic v(xmux.b2_0)=1.20003
.ic v(xmux.b2_0_nmid)=2.7808e-05
.ic v(xmux.b2_1)=-0.0313367
.ic v(xmux.b2_1_nmid)=-0.0166179
.ic v(xmux.b2_2)=1.20003
.ic v(xmux.b2_2_nmid)=2.776e-05
.ic v(xmux.c1_0)=1.20002
.ic v(xmux.c1_0_nmid)=1.02834
.ic v(xmux.c1_0_pmid)=1.20001
.ic v(xmux.c1_1)=-0.0370799
.ic v(xmux.c1_1_nmid)=-0.0178679
.ic v(xmux.c1_1_pmid)=0.211867
.ic v(xmux.c1_2)=1.20002
.ic v(xmux.c1_2_nmid)=1.02834
.ic v(xmux.c1_2_pmid)=1.20001
.ic v(xmux.c2_0)=1.19976
.ic v(xmux.c2_0_nmid)=1.028
.ic v(xmux.c2_0_pmid)=1.19988
.ic v(xmux.c2_1)=-0.0473747
.ic v(xmux.c2_1_nmid)=-0.022443
.ic v(xmux.c2_1_pmid)=0.217758
.ic v(xmux.c2_2)=1.19991
.ic v(xmux.c2_2_nmid)=1.02821
.ic v(xmux.c2_2_pmid)=1.19996
.ic v(xmux.ckn_0)=1.20001
.ic v(xmux.ckn_1)=1.12569
.ic v(xmux.ckn_2)=1.20001
.ic v(xmux.ckp_0)=8.75526e-06
.ic v(xmux.ckp_1)=0.118265
.ic v(xmux.ckp_2)=6.87352e-06
.ic v(xmux.d1_0)=7.75898e-05
.ic v(xmux.d1_0_pmid1)=1.15574
.ic v(xmux.d1_0_pmid2)=1.20033
.ic v(xmux.d1_1)=1.16001
.ic v(xmux.d1_1_pmid1)=1.17665
.ic v(xmux.d1_1_pmid2)=1.18948
.ic v(xmux.d1_2)=7.62355e-05
.ic v(xmux.d1_2_pmid1)=1.12807
.ic v(xmux.d1_2_pmid2)=1.12827
.ic v(xmux.en_0)=-0.00122525
.ic v(xmux.en_0_nmid)=2.63416e-06
.ic v(xmux.en_0_pmid)=1.16247
.ic v(xmux.en_1)=1.19397
.ic v(xmux.en_1_nmid)=0.650591
.ic v(xmux.en_1_pmid)=1.20005
.ic v(xmux.en_2)=-0.000533459
.ic v(xmux.en_2_nmid)=1.1336e-06
.ic v(xmux.en_2_pmid)=1.16248
.ic v(xmux.enb_0)=1.19996
.ic v(xmux.enb_1)=4.06486e-05
.ic v(xmux.enb_2)=1.19998
.ic v(xmux.gated_0)=1.19995
.ic v(xmux.gated_0_nmid)=0.0500651
.ic v(xmux.gated_1)=1.19994
.ic v(xmux.gated_1_nmid)=5.1269e-05
.ic v(xmux.gated_2)=1.19998
.ic v(xmux.gated_2_nmid)=0.0502762
.ic v(xmux.inb_0)=1.19993
.ic v(xmux.inb_1)=1.20035
.ic v(xmux.inb_2)=1.19997
.ic v(xmux.out_nmid1)=0.000202338
.ic v(xmux.out_nmid2)=0.000104613
.ic v(xmux.q1_0)=2.07703e-05
.ic v(xmux.q1_0_pmid)=1.20009
.ic v(xmux.q1_1)=1.17016
.ic v(xmux.q1_1_pmid)=1.18532
.ic v(xmux.q1_2)=2.01785e-05
.ic v(xmux.q1_2_pmid)=1.20009
.ic v(xmux.q2_0)=-0.00125097
.ic v(xmux.q2_0_pmid)=1.2001
.ic v(xmux.q2_1)=1.19553
.ic v(xmux.q2_1_pmid)=1.19755
.ic v(xmux.q2_2)=-0.000545579
.ic v(xmux.q2_2_pmid)=1.2001
.ic v(xmux.rst)=-0.000465271
.ic v(xmux.selb_0)=1.20009
.ic v(xmux.selb_1)=-0.00209202
.ic v(xmux.selb_2)=1.20003
.ic v(xnext.n1)=1.19995
.ic v(xnext.n2)=4.33259e-05
.ic v(xnext.n3)=0.000357412
.ic v(xnext.qb)=0.00051485
.ic v(xnext.qi)=1.19754
.ic v(xnext.x)=-0.0795384
.ic v(xnext.y)=1.14341
.ic v(xout.average)=0.627543
.ic v(xout.bias_n)=0.651495
.ic v(xout.bias_p)=0.482242
.ic v(xout.data)=0.00185448
.ic v(xout.fall0)=0.601296
.ic v(xout.fall0_p)=0.601283
.ic v(xout.fall1)=0.805308
.ic v(xout.fall1_p)=0.806418
.ic v(xout.gate_n0)=1.15403
.ic v(xout.gate_n1)=1.15411
.ic v(xout.gate_n2)=-0.0258945
.ic v(xout.gate_n3)=-0.0258944
.ic v(xout.gate_p0)=1.18104
.ic v(xout.gate_p1)=1.18104
.ic v(xout.gate_p2)=1.18546
.ic v(xout.gate_p3)=1.18546
.ic v(xout.hold1)=0.0555661
.ic v(xout.hold2)=-0.000247324
.ic v(xout.hold3)=-0.000114025
.ic v(xout.in_b)=1.19889
.ic v(xout.late0)=1.2
.ic v(xout.late0_b)=2.44382e-08
.ic v(xout.late0_s)=1.2
.ic v(xout.late1)=1.06755e-06
.ic v(xout.late1_b)=1.2
.ic v(xout.late1_s)=-6.90524e-07
.ic v(xout.mid)=0.601293
.ic v(xout.nand0_a)=-6.0559e-05
.ic v(xout.nand0_b)=-5.17e-05
.ic v(xout.nand1_a)=-6.06264e-05
.ic v(xout.nand1_b)=-5.17572e-05
.ic v(xout.nand2_a)=0.637951
.ic v(xout.nand2_b)=-3.80975e-06
.ic v(xout.nand3_a)=0.637951
.ic v(xout.nand3_b)=-3.80986e-06
.ic v(xout.nor0_a)=1.16231
.ic v(xout.nor0_b)=1.173
.ic v(xout.nor1_a)=1.16239
.ic v(xout.nor1_b)=1.17308
.ic v(xout.nor2_a)=0.316004
.ic v(xout.nor2_b)=1.20029
.ic v(xout.nor3_a)=0.316004
.ic v(xout.nor3_b)=1.20029
.ic v(xout.obias0_b)=-2.91227e-06
.ic v(xout.obias1_b)=1.2
.ic v(xout.omirror)=0.742761
.ic v(xout.otail)=0.267464
.ic v(xout.rise0)=0.805316
.ic v(xout.rise0_p)=0.806418
.ic v(xout.rise1)=0.601296
.ic v(xout.rise1_p)=0.601286
.ic v(xout.seg0_b)=0.0205733
.ic v(xout.seg1_b)=0.0226734
.ic v(xout.seg2_b)=1.19923
.ic v(xout.seg3_b)=1.19923
.ic v(xout.tap0)=0.451433
.ic v(xout.tap1)=8.72797e-06
.ic v(xout.trim_n)=-1.62564e-05
.ic v(xout.trim_p)=1.19881
.ic v(xout.vt)=0.806416
.ic v(xout.xc1.1)=0.627543
.ic v(xout.xc2.1)=0.601293
.ic v(xout.xc3.1)=0.806416
.ic v(xout.xc4.1)=1.2
.ic v(xout.xc5.1)=1.06756e-06
.ic v(xout.xr1.dt)=0
.ic v(xout.xr2.dt)=0
.ic v(xout.xr3.dt)=0
.ic v(xout.xr4.dt)=0
.ic v(xout.xr5.dt)=0
.ic v(xstage.n1)=1.4101
.ic v(xstage.n2)=-6.63465e-06
.ic v(xstage.n3)=0.767844
.ic v(xstage.qb)=1.19962
.ic v(xstage.qi)=-6.33103e-05
.ic v(xstage.x)=3.95192e-06
.ic v(xstage.y)=-0.0616766
.ic v(xtap1.avg_out)=0.586208
.ic v(xtap1.avg_outb)=0.602844
.ic v(xtap1.bias_n)=0.382388
.ic v(xtap1.bias_r1)=0.919015
.ic v(xtap1.bias_r2)=0.650696
.ic v(xtap1.bias_top)=1.18733
.ic v(xtap1.drive)=1.20001
.ic v(xtap1.enb)=0.00279718
.ic v(xtap1.gate_mid)=1.05239
.ic v(xtap1.gated)=0.779939
.ic v(xtap1.mirror)=0.712196
.ic v(xtap1.outb)=1.13592
.ic v(xtap1.outb_mid)=1.16914
.ic v(xtap1.preset)=0.639467
.ic v(xtap1.restored)=-0.00747956
.ic v(xtap1.sharp)=-0.000107082
.ic v(xtap1.slow)=1.13293
.ic v(xtap1.slow2)=1.19826
.ic v(xtap1.source)=0.217972
.ic v(xtap1.starve_n)=0.0686155
.ic v(xtap1.starve_n2)=-0.000227454
.ic v(xtap1.starve_p)=1.21961
.ic v(xtap1.starve_p2)=1.19892
.ic v(xtap1.vc)=0.640999
.ic v(xtap1.vc_hold)=0.639407
.ic v(xtap1.xc1.1)=0.586209
.ic v(xtap1.xc2.1)=0.602843
.ic v(xtap1.xc3.1)=0.639407
.ic v(xtap1.xc4.1)=0.639467
.ic v(xtap1.xr1.dt)=0
.ic v(xtap1.xr2.dt)=0
.ic v(xtap1.xr3.dt)=0
.ic v(xtap1.xr4.dt)=0
.ic v(xtap1.xr5.dt)=0
.ic v(xtap1.xr8.dt)=0
