* node voltages at the end of a nominal run of benches/buffer.sp (schematic), written by benches/buffer.py with BUFFER_SETTLING=1
.ic v(aon0)=0
.ic v(aon1)=0
.ic v(aon2)=1.00421e-05
.ic v(bias_en)=1.2
.ic v(chain)=1.20003
.ic v(clk_out)=1.01402
.ic v(clock)=1.19994
.ic v(iref_cp)=1.2
.ic v(iref_div)=1.2
.ic v(iref_out)=0.540618
.ic v(iref_vco)=1.2
.ic v(muxout)=1.19941
.ic v(next)=1.19999
.ic v(obias0)=3.57034e-06
.ic v(obias1)=3.5679e-06
.ic v(rst_n)=1.2
.ic v(seg0)=1.19964
.ic v(seg1)=-2.83886e-05
.ic v(seg2)=-2.82875e-05
.ic v(seg3)=-2.83605e-05
.ic v(tap0)=0
.ic v(tap1)=0
.ic v(tap2)=1.16396
.ic v(tap_en0)=1.85633e-07
.ic v(tap_en1)=1.91887e-07
.ic v(tap_en2)=1.2
.ic v(vdd)=1.2
.ic v(vmid)=0.599999
.ic v(xbias.divbot)=0.00133689
.ic v(xbias.enb)=7.73353e-08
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
.ic v(xmux.a1_0)=4.06415e-06
.ic v(xmux.a1_0_nmid)=7.62313e-07
.ic v(xmux.a1_0_pmid)=0.606008
.ic v(xmux.a1_1)=4.0853e-06
.ic v(xmux.a1_1_nmid)=7.42123e-07
.ic v(xmux.a1_1_pmid)=0.606008
.ic v(xmux.a1_2)=1.19995
.ic v(xmux.a1_2_nmid)=0.571847
.ic v(xmux.a1_2_pmid)=1.19999
.ic v(xmux.a2_0)=1.80713e-06
.ic v(xmux.a2_0_nmid)=1.17106e-06
.ic v(xmux.a2_0_pmid)=0.606017
.ic v(xmux.a2_1)=1.85706e-06
.ic v(xmux.a2_1_nmid)=1.15697e-06
.ic v(xmux.a2_1_pmid)=0.606017
.ic v(xmux.a2_2)=1.19997
.ic v(xmux.a2_2_nmid)=0.571867
.ic v(xmux.a2_2_pmid)=1.19999
.ic v(xmux.b1_0)=1.2
.ic v(xmux.b1_0_nmid)=7.34625e-06
.ic v(xmux.b1_1)=1.2
.ic v(xmux.b1_1_nmid)=7.31962e-06
.ic v(xmux.b1_2)=-1.52741e-05
.ic v(xmux.b1_2_nmid)=-5.54565e-06
.ic v(xmux.b2_0)=1.2
.ic v(xmux.b2_0_nmid)=8.00932e-06
.ic v(xmux.b2_1)=1.2
.ic v(xmux.b2_1_nmid)=8.01182e-06
.ic v(xmux.b2_2)=-8.04667e-06
.ic v(xmux.b2_2_nmid)=-1.1747e-05
.ic v(xmux.c1_0)=1.2
.ic v(xmux.c1_0_nmid)=1.02821
.ic v(xmux.c1_0_pmid)=1.2
.ic v(xmux.c1_1)=1.2
.ic v(xmux.c1_1_nmid)=1.02821
.ic v(xmux.c1_1_pmid)=1.2
.ic v(xmux.c1_2)=-3.62161e-05
.ic v(xmux.c1_2_nmid)=6.46528e-05
.ic v(xmux.c1_2_pmid)=0.185587
.ic v(xmux.c2_0)=1.2
.ic v(xmux.c2_0_nmid)=1.02818
.ic v(xmux.c2_0_pmid)=1.2
.ic v(xmux.c2_1)=1.2
.ic v(xmux.c2_1_nmid)=1.02817
.ic v(xmux.c2_1_pmid)=1.2
.ic v(xmux.c2_2)=2.35164e-05
.ic v(xmux.c2_2_nmid)=7.19472e-05
.ic v(xmux.c2_2_pmid)=0.185579
.ic v(xmux.ckn_0)=1.2
.ic v(xmux.ckn_1)=1.2
.ic v(xmux.ckn_2)=1.19999
.ic v(xmux.ckp_0)=6.18974e-07
.ic v(xmux.ckp_1)=8.1292e-07
.ic v(xmux.ckp_2)=-9.9187e-05
.ic v(xmux.d1_0)=-1.41154e-06
.ic v(xmux.d1_0_pmid1)=1.12915
.ic v(xmux.d1_0_pmid2)=1.12915
.ic v(xmux.d1_1)=-1.47788e-06
.ic v(xmux.d1_1_pmid1)=1.12915
.ic v(xmux.d1_1_pmid2)=1.12915
.ic v(xmux.d1_2)=1.19997
.ic v(xmux.d1_2_pmid1)=1.2
.ic v(xmux.d1_2_pmid2)=1.20001
.ic v(xmux.en_0)=9.19751e-07
.ic v(xmux.en_0_nmid)=6.55131e-08
.ic v(xmux.en_0_pmid)=1.1625
.ic v(xmux.en_1)=-1.02278e-06
.ic v(xmux.en_1_nmid)=-2.04499e-07
.ic v(xmux.en_1_pmid)=1.16247
.ic v(xmux.en_2)=1.20037
.ic v(xmux.en_2_nmid)=0.99734
.ic v(xmux.en_2_pmid)=1.19996
.ic v(xmux.enb_0)=1.2
.ic v(xmux.enb_1)=1.2
.ic v(xmux.enb_2)=0.000200992
.ic v(xmux.gated_0)=1.20004
.ic v(xmux.gated_0_nmid)=0.0504851
.ic v(xmux.gated_1)=1.20011
.ic v(xmux.gated_1_nmid)=0.0504495
.ic v(xmux.gated_2)=3.91561e-05
.ic v(xmux.gated_2_nmid)=0.000886677
.ic v(xmux.inb_0)=1.2
.ic v(xmux.inb_1)=1.2
.ic v(xmux.inb_2)=0.000541734
.ic v(xmux.out_nmid1)=0.779358
.ic v(xmux.out_nmid2)=0.749516
.ic v(xmux.q1_0)=1.71949e-07
.ic v(xmux.q1_0_pmid)=1.2
.ic v(xmux.q1_1)=2.13845e-07
.ic v(xmux.q1_1_pmid)=1.2
.ic v(xmux.q1_2)=1.19997
.ic v(xmux.q1_2_pmid)=1.19998
.ic v(xmux.q2_0)=7.65215e-07
.ic v(xmux.q2_0_pmid)=1.2
.ic v(xmux.q2_1)=2.15678e-06
.ic v(xmux.q2_1_pmid)=1.2
.ic v(xmux.q2_2)=1.20005
.ic v(xmux.q2_2_pmid)=1.20002
.ic v(xmux.rst)=3.16853e-06
.ic v(xmux.selb_0)=1.2
.ic v(xmux.selb_1)=1.2
.ic v(xmux.selb_2)=-1.64619e-05
.ic v(xnext.n1)=1.33425
.ic v(xnext.n2)=-0.000200831
.ic v(xnext.n3)=0.849878
.ic v(xnext.qb)=1.20006
.ic v(xnext.qi)=-0.000307874
.ic v(xnext.x)=-0.000366907
.ic v(xnext.y)=0.0257186
.ic v(xout.average)=0.447473
.ic v(xout.bias_n)=0.588239
.ic v(xout.bias_p)=0.566744
.ic v(xout.data)=1.19956
.ic v(xout.fall0)=0.881027
.ic v(xout.fall0_p)=0.881855
.ic v(xout.fall1)=0.881027
.ic v(xout.fall1_p)=0.881855
.ic v(xout.gate_n0)=0.00133917
.ic v(xout.gate_n1)=0.00136011
.ic v(xout.gate_n2)=0.00136016
.ic v(xout.gate_n3)=0.00136024
.ic v(xout.gate_p0)=0.0152959
.ic v(xout.gate_p1)=1.22099
.ic v(xout.gate_p2)=1.22099
.ic v(xout.gate_p3)=1.22099
.ic v(xout.hold1)=-6.79442e-05
.ic v(xout.hold2)=-4.41577e-05
.ic v(xout.hold3)=-2.40671e-05
.ic v(xout.in_b)=-1.79333e-05
.ic v(xout.late0)=8.46947e-07
.ic v(xout.late0_b)=1.20005
.ic v(xout.late0_s)=3.31313e-05
.ic v(xout.late1)=8.46945e-07
.ic v(xout.late1_b)=1.20005
.ic v(xout.late1_s)=3.31312e-05
.ic v(xout.mid)=0.597183
.ic v(xout.nand0_a)=0.0128112
.ic v(xout.nand0_b)=0.0108663
.ic v(xout.nand1_a)=1.0376
.ic v(xout.nand1_b)=1.61148e-05
.ic v(xout.nand2_a)=1.0376
.ic v(xout.nand2_b)=1.61306e-05
.ic v(xout.nand3_a)=1.0376
.ic v(xout.nand3_b)=1.61007e-05
.ic v(xout.nor0_a)=1.19994
.ic v(xout.nor0_b)=1.1999
.ic v(xout.nor1_a)=0.653888
.ic v(xout.nor1_b)=1.19998
.ic v(xout.nor2_a)=0.653888
.ic v(xout.nor2_b)=1.19998
.ic v(xout.nor3_a)=0.653891
.ic v(xout.nor3_b)=1.19998
.ic v(xout.obias0_b)=1.20003
.ic v(xout.obias1_b)=1.20003
.ic v(xout.omirror)=0.742932
.ic v(xout.otail)=0.213051
.ic v(xout.rise0)=0.59712
.ic v(xout.rise0_p)=0.597068
.ic v(xout.rise1)=0.59712
.ic v(xout.rise1_p)=0.597068
.ic v(xout.seg0_b)=0.000529871
.ic v(xout.seg1_b)=1.19995
.ic v(xout.seg2_b)=1.19995
.ic v(xout.seg3_b)=1.19996
.ic v(xout.tap0)=4.87411e-06
.ic v(xout.tap1)=4.57404e-06
.ic v(xout.trim_n)=-9.06664e-05
.ic v(xout.trim_p)=1.23027
.ic v(xout.vt)=0.881877
.ic v(xout.xc1.1)=0.447472
.ic v(xout.xc2.1)=0.597183
.ic v(xout.xc3.1)=0.881877
.ic v(xout.xc4.1)=8.46945e-07
.ic v(xout.xc5.1)=8.46943e-07
.ic v(xout.xr1.dt)=0
.ic v(xout.xr2.dt)=0
.ic v(xout.xr3.dt)=0
.ic v(xout.xr4.dt)=0
.ic v(xout.xr5.dt)=0
.ic v(xstage.n1)=1.37055
.ic v(xstage.n2)=-2.41875e-05
.ic v(xstage.n3)=0.822848
.ic v(xstage.qb)=1.19994
.ic v(xstage.qi)=0.000299396
.ic v(xstage.x)=8.76219e-05
.ic v(xstage.y)=-0.0702034
.ic v(xtap2.avg_out)=0.543849
.ic v(xtap2.avg_outb)=0.650664
.ic v(xtap2.bias_n)=0.381883
.ic v(xtap2.bias_r1)=0.91894
.ic v(xtap2.bias_r2)=0.65047
.ic v(xtap2.bias_top)=1.18731
.ic v(xtap2.drive)=0.000309202
.ic v(xtap2.enb)=3.49394e-05
.ic v(xtap2.gate_mid)=1.2
.ic v(xtap2.gated)=1.20008
.ic v(xtap2.mirror)=0.690349
.ic v(xtap2.outb)=0.0482386
.ic v(xtap2.outb_mid)=1.20005
.ic v(xtap2.preset)=0.633548
.ic v(xtap2.restored)=1.19998
.ic v(xtap2.sharp)=1.19962
.ic v(xtap2.slow)=-4.08049e-05
.ic v(xtap2.slow2)=-0.000207208
.ic v(xtap2.source)=0.238694
.ic v(xtap2.starve_n)=0.000205862
.ic v(xtap2.starve_n2)=0.000421711
.ic v(xtap2.starve_p)=1.20018
.ic v(xtap2.starve_p2)=1.20018
.ic v(xtap2.vc)=0.665177
.ic v(xtap2.vc_hold)=0.63624
.ic v(xtap2.xc1.1)=0.543847
.ic v(xtap2.xc2.1)=0.650665
.ic v(xtap2.xc3.1)=0.63624
.ic v(xtap2.xc4.1)=0.633548
.ic v(xtap2.xr1.dt)=0
.ic v(xtap2.xr2.dt)=0
.ic v(xtap2.xr3.dt)=0
.ic v(xtap2.xr4.dt)=0
.ic v(xtap2.xr5.dt)=0
.ic v(xtap2.xr8.dt)=0
