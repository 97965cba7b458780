* node voltages at the end of a nominal run of benches/buffer.sp at typical (schematic), written by benches/buffer.py with BUFFER_SETTLING=1
.ic v(aon0)=0
.ic v(aon1)=0
.ic v(aon2)=9.1288e-06
.ic v(bias_en)=1.2
.ic v(chain)=1.20004
.ic v(clk_out)=1.01365
.ic v(clock)=1.19995
.ic v(iref_cp)=1.2
.ic v(iref_div)=1.2
.ic v(iref_out)=0.540618
.ic v(iref_vco)=1.2
.ic v(muxout)=1.19941
.ic v(next)=1.19999
.ic v(obias0)=3.35081e-06
.ic v(obias1)=3.34726e-06
.ic v(rst_n)=1.2
.ic v(seg0)=1.19965
.ic v(seg1)=-4.46425e-05
.ic v(seg2)=-4.45553e-05
.ic v(seg3)=-4.4595e-05
.ic v(tap0)=0
.ic v(tap1)=0
.ic v(tap2)=1.16394
.ic v(tap_en0)=1.6217e-07
.ic v(tap_en1)=1.66191e-07
.ic v(tap_en2)=1.2
.ic v(vdd)=1.2
.ic v(vmid)=0.599999
.ic v(xbias.divbot)=0.00133689
.ic v(xbias.enb)=7.73318e-08
.ic v(xbias.fb)=0.533797
.ic v(xbias.load)=0.648399
.ic v(xbias.nbias)=0.371297
.ic v(xbias.pbias)=0.640767
.ic v(xbias.rref)=0.266898
.ic v(xbias.sense)=1.1456
.ic v(xbias.tail)=0.258134
.ic v(xbias.vmid1)=1.05
.ic v(xbias.vmid2)=0.9
.ic v(xbias.vmid3)=0.749999
.ic v(xbias.vmid5)=0.449999
.ic v(xbias.vmid6)=0.3
.ic v(xbias.vmid7)=0.15
.ic v(xbias.vref)=0.534076
.ic v(xbias.vref1)=1.06682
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
.ic v(xmux.a1_0)=4.53733e-06
.ic v(xmux.a1_0_nmid)=7.6236e-07
.ic v(xmux.a1_0_pmid)=0.606344
.ic v(xmux.a1_1)=4.58629e-06
.ic v(xmux.a1_1_nmid)=7.53881e-07
.ic v(xmux.a1_1_pmid)=0.606345
.ic v(xmux.a1_2)=1.19994
.ic v(xmux.a1_2_nmid)=0.578318
.ic v(xmux.a1_2_pmid)=1.19997
.ic v(xmux.a2_0)=1.53e-06
.ic v(xmux.a2_0_nmid)=1.15369e-06
.ic v(xmux.a2_0_pmid)=0.606353
.ic v(xmux.a2_1)=1.58347e-06
.ic v(xmux.a2_1_nmid)=1.15273e-06
.ic v(xmux.a2_1_pmid)=0.606353
.ic v(xmux.a2_2)=1.19996
.ic v(xmux.a2_2_nmid)=0.57834
.ic v(xmux.a2_2_pmid)=1.19997
.ic v(xmux.b1_0)=1.2
.ic v(xmux.b1_0_nmid)=6.20083e-06
.ic v(xmux.b1_1)=1.2
.ic v(xmux.b1_1_nmid)=6.17676e-06
.ic v(xmux.b1_2)=-2.1836e-05
.ic v(xmux.b1_2_nmid)=-1.17157e-05
.ic v(xmux.b2_0)=1.2
.ic v(xmux.b2_0_nmid)=6.71223e-06
.ic v(xmux.b2_1)=1.2
.ic v(xmux.b2_1_nmid)=6.71792e-06
.ic v(xmux.b2_2)=-1.53407e-05
.ic v(xmux.b2_2_nmid)=-1.52526e-05
.ic v(xmux.c1_0)=1.2
.ic v(xmux.c1_0_nmid)=1.02823
.ic v(xmux.c1_0_pmid)=1.2
.ic v(xmux.c1_1)=1.2
.ic v(xmux.c1_1_nmid)=1.02823
.ic v(xmux.c1_1_pmid)=1.2
.ic v(xmux.c1_2)=-3.94007e-05
.ic v(xmux.c1_2_nmid)=3.9545e-05
.ic v(xmux.c1_2_pmid)=0.185779
.ic v(xmux.c2_0)=1.2
.ic v(xmux.c2_0_nmid)=1.0282
.ic v(xmux.c2_0_pmid)=1.2
.ic v(xmux.c2_1)=1.2
.ic v(xmux.c2_1_nmid)=1.02819
.ic v(xmux.c2_1_pmid)=1.2
.ic v(xmux.c2_2)=2.3735e-05
.ic v(xmux.c2_2_nmid)=4.95999e-05
.ic v(xmux.c2_2_pmid)=0.185769
.ic v(xmux.ckn_0)=1.2
.ic v(xmux.ckn_1)=1.2
.ic v(xmux.ckn_2)=1.19998
.ic v(xmux.ckp_0)=5.53633e-07
.ic v(xmux.ckp_1)=7.62085e-07
.ic v(xmux.ckp_2)=-0.000112617
.ic v(xmux.d1_0)=-1.69786e-06
.ic v(xmux.d1_0_pmid1)=1.12915
.ic v(xmux.d1_0_pmid2)=1.12915
.ic v(xmux.d1_1)=-1.80094e-06
.ic v(xmux.d1_1_pmid1)=1.12915
.ic v(xmux.d1_1_pmid2)=1.12915
.ic v(xmux.d1_2)=1.19996
.ic v(xmux.d1_2_pmid1)=1.2
.ic v(xmux.d1_2_pmid2)=1.20002
.ic v(xmux.en_0)=1.1188e-06
.ic v(xmux.en_0_nmid)=-2.06649e-07
.ic v(xmux.en_0_pmid)=1.1625
.ic v(xmux.en_1)=-5.93329e-07
.ic v(xmux.en_1_nmid)=-5.21453e-07
.ic v(xmux.en_1_pmid)=1.16247
.ic v(xmux.en_2)=1.2003
.ic v(xmux.en_2_nmid)=0.997101
.ic v(xmux.en_2_pmid)=1.19994
.ic v(xmux.enb_0)=1.2
.ic v(xmux.enb_1)=1.2
.ic v(xmux.enb_2)=0.000196084
.ic v(xmux.gated_0)=1.20004
.ic v(xmux.gated_0_nmid)=0.0504887
.ic v(xmux.gated_1)=1.20012
.ic v(xmux.gated_1_nmid)=0.0504532
.ic v(xmux.gated_2)=0.000102526
.ic v(xmux.gated_2_nmid)=0.000624903
.ic v(xmux.inb_0)=1.2
.ic v(xmux.inb_1)=1.2
.ic v(xmux.inb_2)=0.000597691
.ic v(xmux.out_nmid1)=0.779281
.ic v(xmux.out_nmid2)=0.749458
.ic v(xmux.q1_0)=-1.0182e-07
.ic v(xmux.q1_0_pmid)=1.2
.ic v(xmux.q1_1)=-5.26562e-08
.ic v(xmux.q1_1_pmid)=1.2
.ic v(xmux.q1_2)=1.19996
.ic v(xmux.q1_2_pmid)=1.19998
.ic v(xmux.q2_0)=1.31258e-06
.ic v(xmux.q2_0_pmid)=1.2
.ic v(xmux.q2_1)=2.35249e-06
.ic v(xmux.q2_1_pmid)=1.2
.ic v(xmux.q2_2)=1.20006
.ic v(xmux.q2_2_pmid)=1.20002
.ic v(xmux.rst)=2.4682e-06
.ic v(xmux.selb_0)=1.2
.ic v(xmux.selb_1)=1.2
.ic v(xmux.selb_2)=-1.99929e-05
.ic v(xnext.n1)=1.33426
.ic v(xnext.n2)=-3.49644e-05
.ic v(xnext.n3)=0.849887
.ic v(xnext.qb)=1.20006
.ic v(xnext.qi)=-0.000299024
.ic v(xnext.x)=-0.000295857
.ic v(xnext.y)=0.0257346
.ic v(xout.average)=0.447109
.ic v(xout.bias_n)=0.588245
.ic v(xout.bias_p)=0.56674
.ic v(xout.data)=1.19955
.ic v(xout.fall0)=0.884247
.ic v(xout.fall0_p)=0.884989
.ic v(xout.fall1)=0.884247
.ic v(xout.fall1_p)=0.884989
.ic v(xout.gate_n0)=0.00129524
.ic v(xout.gate_n1)=0.00134325
.ic v(xout.gate_n2)=0.00134329
.ic v(xout.gate_n3)=0.0013434
.ic v(xout.gate_p0)=0.0152725
.ic v(xout.gate_p1)=1.22102
.ic v(xout.gate_p2)=1.22102
.ic v(xout.gate_p3)=1.22102
.ic v(xout.hold1)=-6.93865e-05
.ic v(xout.hold2)=-5.46027e-05
.ic v(xout.hold3)=-3.45973e-05
.ic v(xout.in_b)=-3.0746e-05
.ic v(xout.late0)=8.34849e-07
.ic v(xout.late0_b)=1.20005
.ic v(xout.late0_s)=3.30202e-05
.ic v(xout.late1)=8.34848e-07
.ic v(xout.late1_b)=1.20005
.ic v(xout.late1_s)=3.302e-05
.ic v(xout.mid)=0.597188
.ic v(xout.nand0_a)=0.0128954
.ic v(xout.nand0_b)=0.0109206
.ic v(xout.nand1_a)=1.03707
.ic v(xout.nand1_b)=1.54644e-05
.ic v(xout.nand2_a)=1.03707
.ic v(xout.nand2_b)=1.54769e-05
.ic v(xout.nand3_a)=1.03707
.ic v(xout.nand3_b)=1.5453e-05
.ic v(xout.nor0_a)=1.19996
.ic v(xout.nor0_b)=1.19987
.ic v(xout.nor1_a)=0.647427
.ic v(xout.nor1_b)=1.19998
.ic v(xout.nor2_a)=0.647427
.ic v(xout.nor2_b)=1.19998
.ic v(xout.nor3_a)=0.647428
.ic v(xout.nor3_b)=1.19998
.ic v(xout.obias0_b)=1.20003
.ic v(xout.obias1_b)=1.20003
.ic v(xout.omirror)=0.742825
.ic v(xout.otail)=0.213021
.ic v(xout.rise0)=0.597125
.ic v(xout.rise0_p)=0.597074
.ic v(xout.rise1)=0.597125
.ic v(xout.rise1_p)=0.597074
.ic v(xout.seg0_b)=0.000526962
.ic v(xout.seg1_b)=1.19995
.ic v(xout.seg2_b)=1.19995
.ic v(xout.seg3_b)=1.19995
.ic v(xout.tap0)=4.80099e-06
.ic v(xout.tap1)=4.50551e-06
.ic v(xout.trim_n)=4.45467e-05
.ic v(xout.trim_p)=1.23225
.ic v(xout.vt)=0.88501
.ic v(xout.xc1.1)=0.447107
.ic v(xout.xc2.1)=0.597188
.ic v(xout.xc3.1)=0.88501
.ic v(xout.xc4.1)=8.34847e-07
.ic v(xout.xc5.1)=8.34846e-07
.ic v(xout.xr1.dt)=0
.ic v(xout.xr2.dt)=0
.ic v(xout.xr3.dt)=0
.ic v(xout.xr4.dt)=0
.ic v(xout.xr5.dt)=0
.ic v(xstage.n1)=1.37056
.ic v(xstage.n2)=-9.8934e-06
.ic v(xstage.n3)=0.822852
.ic v(xstage.qb)=1.19995
.ic v(xstage.qi)=0.000298088
.ic v(xstage.x)=9.43987e-05
.ic v(xstage.y)=-0.0701987
.ic v(xtap2.avg_out)=0.543636
.ic v(xtap2.avg_outb)=0.650904
.ic v(xtap2.bias_n)=0.381882
.ic v(xtap2.bias_r1)=0.91894
.ic v(xtap2.bias_r2)=0.65047
.ic v(xtap2.bias_top)=1.18731
.ic v(xtap2.drive)=0.000335091
.ic v(xtap2.enb)=3.30486e-05
.ic v(xtap2.gate_mid)=1.19998
.ic v(xtap2.gated)=1.20009
.ic v(xtap2.mirror)=0.690206
.ic v(xtap2.outb)=0.0482581
.ic v(xtap2.outb_mid)=1.20005
.ic v(xtap2.preset)=0.632136
.ic v(xtap2.restored)=1.20006
.ic v(xtap2.sharp)=1.19976
.ic v(xtap2.slow)=7.48449e-05
.ic v(xtap2.slow2)=0.000126673
.ic v(xtap2.source)=0.238786
.ic v(xtap2.starve_n)=9.57293e-05
.ic v(xtap2.starve_n2)=0.000140871
.ic v(xtap2.starve_p)=1.20016
.ic v(xtap2.starve_p2)=1.20016
.ic v(xtap2.vc)=0.66382
.ic v(xtap2.vc_hold)=0.634847
.ic v(xtap2.xc1.1)=0.543634
.ic v(xtap2.xc2.1)=0.650905
.ic v(xtap2.xc3.1)=0.634847
.ic v(xtap2.xc4.1)=0.632136
.ic v(xtap2.xr1.dt)=0
.ic v(xtap2.xr2.dt)=0
.ic v(xtap2.xr3.dt)=0
.ic v(xtap2.xr4.dt)=0
.ic v(xtap2.xr5.dt)=0
.ic v(xtap2.xr8.dt)=0
