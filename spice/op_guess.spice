* Operating-point guesses for ngspice (written by scripts/make_op_guess.py, do not edit)
* From the end of a start-up transient at each corner and input common mode, with every node at
* zero at the start. The supply, or op_guess above 1, and the common mode select the set.
* The rppd model sends ngspice's first Newton steps to NaN from an all-zero start, so a plain
* operating point fails in some runs; these guesses start it near the live state instead.
.if ((op_guess == 2 || (op_guess == 1 && vdd < 2.4)) && vcm < 0.7)
.nodeset v(a)=0.9344
.nodeset v(afb)=0.9344
.nodeset v(b)=1.6069
.nodeset v(b5)=0.9346
.nodeset v(c6)=1.0648
.nodeset v(ccol)=1.3545
.nodeset v(h)=1.4737
.nodeset v(pref)=1.1507
.nodeset v(vbn)=0.7842
.nodeset v(vbp)=1.1507
.nodeset v(vbpc)=0.9831
.nodeset v(vcas)=2.0600
.nodeset v(vlift)=0.2623
.nodeset v(vlift_sense)=0.2623
.nodeset v(x1)=0.9341
.nodeset v(x2)=0.2624
.nodeset v(xbias.amp_mirror)=0.7692
.nodeset v(xbias.amp_out)=0.7689
.nodeset v(xbias.b5_mid)=1.9509
.nodeset v(xbias.b5_source)=2.0678
.nodeset v(xbias.b_mid)=1.9511
.nodeset v(xbias.b_source)=2.0679
.nodeset v(xbias.cas_bit0)=0.0482
.nodeset v(xbias.cas_bit1)=0.1454
.nodeset v(xbias.cas_msb)=0.1459
.nodeset v(xbias.casc_level)=1.3535
.nodeset v(xbias.comp)=0.7689
.nodeset v(xbias.fb_degen)=0.0912
.nodeset v(xbias.fb_mid)=1.9509
.nodeset v(xbias.fb_source)=2.0678
.nodeset v(xbias.feed_bias)=0.7842
.nodeset v(xbias.feed_degen)=0.0917
.nodeset v(xbias.feed_gate)=1.4878
.nodeset v(xbias.h_mid)=1.9510
.nodeset v(xbias.h_source)=2.0679
.nodeset v(xbias.msb_gate)=2.2498
.nodeset v(xbias.ref_degen)=0.0912
.nodeset v(xbias.ref_drain)=0.2617
.nodeset v(xbias.ref_mid)=1.9509
.nodeset v(xbias.ref_source)=2.0678
.nodeset v(xbias.stack_low)=0.6970
.nodeset v(xbias.tail)=1.0121
.nodeset v(xbias.tail_mid)=1.9509
.nodeset v(xbias.tail_source)=2.0678
.nodeset v(xbias.vbn_degen)=0.0912
.nodeset v(xbias.vbn_mid)=1.9509
.nodeset v(xbias.vbn_source)=2.0678
.nodeset v(xbias.vbnx)=0.7858
.nodeset v(xbias.vcg)=0.9801
.nodeset v(xbias.vref)=0.2623
.nodeset v(xbias.vref_mid)=1.9509
.nodeset v(xbias.vref_source)=2.0678
.nodeset v(xbias.x1_casc)=1.9186
.nodeset v(xbias.x1_main)=2.0369
.nodeset v(xbias.x1_mid)=1.9506
.nodeset v(xbias.x1_source)=2.0676
.nodeset v(xbias.x2_degen)=0.0917
.nodeset v(xcore.c4)=0.8684
.nodeset v(xcore.m9)=0.8680
.nodeset v(xinput.dn)=0.7582
.nodeset v(xinput.m7)=0.0912
.nodeset v(xinput.m8)=0.0915
.nodeset v(xinput.m9)=0.0913
.nodeset v(xinput.rm)=1.3618
.nodeset v(xinput.sn)=1.3617
.nodeset v(xinput.sp)=1.3618
.nodeset v(xinput.tn1)=2.0679
.nodeset v(xinput.tn2)=1.9510
.nodeset v(xinput.tp1)=2.0679
.nodeset v(xinput.tp2)=1.9510
.nodeset v(xout.d)=1.3521
.nodeset v(xout.m1)=1.9043
.nodeset v(xout.m2)=1.9043
.nodeset v(xout.m3)=1.9040
.nodeset v(xout.m4)=1.9040
.nodeset v(xout.s1)=2.1588
.nodeset v(xout.s2)=2.1588
.nodeset v(xout.s3)=2.1588
.nodeset v(xout.s4)=2.1588
.nodeset v(xptat.a_middle)=1.9510
.nodeset v(xptat.a_source)=2.0679
.nodeset v(xptat.b_middle)=1.9509
.nodeset v(xptat.b_source)=2.0679
.nodeset v(xptat.base)=0.6390
.nodeset v(xptat.c_source)=2.0664
.nodeset v(xptat.cascode_gate)=1.4473
.nodeset v(xptat.d_source)=0.0917
.nodeset v(xptat.msb_gate)=2.2498
.nodeset v(xptat.n3_source)=0.0919
.nodeset v(xptat.p_source)=2.0668
.nodeset v(xptat.ptat_r)=0.0497
.nodeset v(xptat.q2_collector)=0.6371
.nodeset v(xptat.sink_gate)=0.7852
.nodeset v(xptat.startup_gate)=0.0063
.nodeset v(xptat.string_bit0)=0.0035
.nodeset v(xptat.string_bit1)=0.0104
.nodeset v(xptat.string_msb)=0.0105
.elseif ((op_guess == 2 || (op_guess == 1 && vdd < 2.4)) && vcm > 0.8)
.nodeset v(a)=0.9344
.nodeset v(afb)=0.9344
.nodeset v(b)=1.6069
.nodeset v(b5)=0.9346
.nodeset v(c6)=1.0648
.nodeset v(ccol)=1.3545
.nodeset v(h)=1.4737
.nodeset v(pref)=1.1507
.nodeset v(vbn)=0.7842
.nodeset v(vbp)=1.1507
.nodeset v(vbpc)=0.9831
.nodeset v(vcas)=2.0600
.nodeset v(vlift)=0.2623
.nodeset v(vlift_sense)=0.2623
.nodeset v(x1)=0.9341
.nodeset v(x2)=0.2624
.nodeset v(xbias.amp_mirror)=0.7692
.nodeset v(xbias.amp_out)=0.7689
.nodeset v(xbias.b5_mid)=1.9509
.nodeset v(xbias.b5_source)=2.0678
.nodeset v(xbias.b_mid)=1.9511
.nodeset v(xbias.b_source)=2.0679
.nodeset v(xbias.cas_bit0)=0.0482
.nodeset v(xbias.cas_bit1)=0.1454
.nodeset v(xbias.cas_msb)=0.1459
.nodeset v(xbias.casc_level)=1.3535
.nodeset v(xbias.comp)=0.7689
.nodeset v(xbias.fb_degen)=0.0912
.nodeset v(xbias.fb_mid)=1.9509
.nodeset v(xbias.fb_source)=2.0678
.nodeset v(xbias.feed_bias)=0.7842
.nodeset v(xbias.feed_degen)=0.0917
.nodeset v(xbias.feed_gate)=1.4878
.nodeset v(xbias.h_mid)=1.9510
.nodeset v(xbias.h_source)=2.0679
.nodeset v(xbias.msb_gate)=2.2498
.nodeset v(xbias.ref_degen)=0.0912
.nodeset v(xbias.ref_drain)=0.2617
.nodeset v(xbias.ref_mid)=1.9509
.nodeset v(xbias.ref_source)=2.0678
.nodeset v(xbias.stack_low)=0.6970
.nodeset v(xbias.tail)=1.0121
.nodeset v(xbias.tail_mid)=1.9509
.nodeset v(xbias.tail_source)=2.0678
.nodeset v(xbias.vbn_degen)=0.0912
.nodeset v(xbias.vbn_mid)=1.9509
.nodeset v(xbias.vbn_source)=2.0678
.nodeset v(xbias.vbnx)=0.7858
.nodeset v(xbias.vcg)=0.9801
.nodeset v(xbias.vref)=0.2623
.nodeset v(xbias.vref_mid)=1.9509
.nodeset v(xbias.vref_source)=2.0678
.nodeset v(xbias.x1_casc)=1.9186
.nodeset v(xbias.x1_main)=2.0369
.nodeset v(xbias.x1_mid)=1.9506
.nodeset v(xbias.x1_source)=2.0676
.nodeset v(xbias.x2_degen)=0.0917
.nodeset v(xcore.c4)=0.8684
.nodeset v(xcore.m9)=0.8680
.nodeset v(xinput.dn)=0.7582
.nodeset v(xinput.m7)=0.0912
.nodeset v(xinput.m8)=0.0915
.nodeset v(xinput.m9)=0.0913
.nodeset v(xinput.rm)=1.6117
.nodeset v(xinput.sn)=1.6116
.nodeset v(xinput.sp)=1.6117
.nodeset v(xinput.tn1)=2.0679
.nodeset v(xinput.tn2)=1.9511
.nodeset v(xinput.tp1)=2.0679
.nodeset v(xinput.tp2)=1.9511
.nodeset v(xout.d)=1.3522
.nodeset v(xout.m1)=1.9043
.nodeset v(xout.m2)=1.9043
.nodeset v(xout.m3)=1.9040
.nodeset v(xout.m4)=1.9040
.nodeset v(xout.s1)=2.1588
.nodeset v(xout.s2)=2.1588
.nodeset v(xout.s3)=2.1588
.nodeset v(xout.s4)=2.1588
.nodeset v(xptat.a_middle)=1.9510
.nodeset v(xptat.a_source)=2.0679
.nodeset v(xptat.b_middle)=1.9509
.nodeset v(xptat.b_source)=2.0679
.nodeset v(xptat.base)=0.6390
.nodeset v(xptat.c_source)=2.0664
.nodeset v(xptat.cascode_gate)=1.4473
.nodeset v(xptat.d_source)=0.0917
.nodeset v(xptat.msb_gate)=2.2498
.nodeset v(xptat.n3_source)=0.0919
.nodeset v(xptat.p_source)=2.0668
.nodeset v(xptat.ptat_r)=0.0497
.nodeset v(xptat.q2_collector)=0.6371
.nodeset v(xptat.sink_gate)=0.7852
.nodeset v(xptat.startup_gate)=0.0063
.nodeset v(xptat.string_bit0)=0.0035
.nodeset v(xptat.string_bit1)=0.0104
.nodeset v(xptat.string_msb)=0.0105
.elseif ((op_guess == 2 || (op_guess == 1 && vdd < 2.4)))
.nodeset v(a)=0.9344
.nodeset v(afb)=0.9344
.nodeset v(b)=1.6069
.nodeset v(b5)=0.9346
.nodeset v(c6)=1.0648
.nodeset v(ccol)=1.3545
.nodeset v(h)=1.4737
.nodeset v(pref)=1.1507
.nodeset v(vbn)=0.7842
.nodeset v(vbp)=1.1507
.nodeset v(vbpc)=0.9831
.nodeset v(vcas)=2.0600
.nodeset v(vlift)=0.2623
.nodeset v(vlift_sense)=0.2623
.nodeset v(x1)=0.9341
.nodeset v(x2)=0.2624
.nodeset v(xbias.amp_mirror)=0.7692
.nodeset v(xbias.amp_out)=0.7689
.nodeset v(xbias.b5_mid)=1.9509
.nodeset v(xbias.b5_source)=2.0678
.nodeset v(xbias.b_mid)=1.9511
.nodeset v(xbias.b_source)=2.0679
.nodeset v(xbias.cas_bit0)=0.0482
.nodeset v(xbias.cas_bit1)=0.1454
.nodeset v(xbias.cas_msb)=0.1459
.nodeset v(xbias.casc_level)=1.3535
.nodeset v(xbias.comp)=0.7689
.nodeset v(xbias.fb_degen)=0.0912
.nodeset v(xbias.fb_mid)=1.9509
.nodeset v(xbias.fb_source)=2.0678
.nodeset v(xbias.feed_bias)=0.7842
.nodeset v(xbias.feed_degen)=0.0917
.nodeset v(xbias.feed_gate)=1.4878
.nodeset v(xbias.h_mid)=1.9510
.nodeset v(xbias.h_source)=2.0679
.nodeset v(xbias.msb_gate)=2.2498
.nodeset v(xbias.ref_degen)=0.0912
.nodeset v(xbias.ref_drain)=0.2617
.nodeset v(xbias.ref_mid)=1.9509
.nodeset v(xbias.ref_source)=2.0678
.nodeset v(xbias.stack_low)=0.6970
.nodeset v(xbias.tail)=1.0121
.nodeset v(xbias.tail_mid)=1.9509
.nodeset v(xbias.tail_source)=2.0678
.nodeset v(xbias.vbn_degen)=0.0912
.nodeset v(xbias.vbn_mid)=1.9509
.nodeset v(xbias.vbn_source)=2.0678
.nodeset v(xbias.vbnx)=0.7858
.nodeset v(xbias.vcg)=0.9801
.nodeset v(xbias.vref)=0.2623
.nodeset v(xbias.vref_mid)=1.9509
.nodeset v(xbias.vref_source)=2.0678
.nodeset v(xbias.x1_casc)=1.9186
.nodeset v(xbias.x1_main)=2.0369
.nodeset v(xbias.x1_mid)=1.9506
.nodeset v(xbias.x1_source)=2.0676
.nodeset v(xbias.x2_degen)=0.0917
.nodeset v(xcore.c4)=0.8684
.nodeset v(xcore.m9)=0.8680
.nodeset v(xinput.dn)=0.7582
.nodeset v(xinput.m7)=0.0912
.nodeset v(xinput.m8)=0.0915
.nodeset v(xinput.m9)=0.0913
.nodeset v(xinput.rm)=1.5117
.nodeset v(xinput.sn)=1.5117
.nodeset v(xinput.sp)=1.5117
.nodeset v(xinput.tn1)=2.0679
.nodeset v(xinput.tn2)=1.9510
.nodeset v(xinput.tp1)=2.0679
.nodeset v(xinput.tp2)=1.9510
.nodeset v(xout.d)=1.3522
.nodeset v(xout.m1)=1.9043
.nodeset v(xout.m2)=1.9043
.nodeset v(xout.m3)=1.9040
.nodeset v(xout.m4)=1.9040
.nodeset v(xout.s1)=2.1588
.nodeset v(xout.s2)=2.1588
.nodeset v(xout.s3)=2.1588
.nodeset v(xout.s4)=2.1588
.nodeset v(xptat.a_middle)=1.9510
.nodeset v(xptat.a_source)=2.0679
.nodeset v(xptat.b_middle)=1.9509
.nodeset v(xptat.b_source)=2.0679
.nodeset v(xptat.base)=0.6390
.nodeset v(xptat.c_source)=2.0664
.nodeset v(xptat.cascode_gate)=1.4473
.nodeset v(xptat.d_source)=0.0917
.nodeset v(xptat.msb_gate)=2.2498
.nodeset v(xptat.n3_source)=0.0919
.nodeset v(xptat.p_source)=2.0668
.nodeset v(xptat.ptat_r)=0.0497
.nodeset v(xptat.q2_collector)=0.6371
.nodeset v(xptat.sink_gate)=0.7852
.nodeset v(xptat.startup_gate)=0.0063
.nodeset v(xptat.string_bit0)=0.0035
.nodeset v(xptat.string_bit1)=0.0104
.nodeset v(xptat.string_msb)=0.0105
.elseif ((op_guess == 3 || (op_guess == 1 && vdd > 2.6)) && vcm < 0.7)
.nodeset v(a)=0.8906
.nodeset v(afb)=0.8906
.nodeset v(b)=1.4302
.nodeset v(b5)=0.8905
.nodeset v(c6)=1.1999
.nodeset v(ccol)=1.5094
.nodeset v(h)=1.2532
.nodeset v(pref)=1.7126
.nodeset v(vbn)=0.6806
.nodeset v(vbp)=1.7126
.nodeset v(vbpc)=1.4762
.nodeset v(vcas)=2.0932
.nodeset v(vlift)=0.3512
.nodeset v(vlift_sense)=0.3512
.nodeset v(x1)=0.8898
.nodeset v(x2)=0.3511
.nodeset v(xbias.amp_mirror)=0.6600
.nodeset v(xbias.amp_out)=0.6250
.nodeset v(xbias.b5_mid)=2.3390
.nodeset v(xbias.b5_source)=2.5058
.nodeset v(xbias.b_mid)=2.3391
.nodeset v(xbias.b_source)=2.5058
.nodeset v(xbias.cas_bit0)=0.0676
.nodeset v(xbias.cas_bit1)=0.2050
.nodeset v(xbias.cas_msb)=0.2058
.nodeset v(xbias.casc_level)=1.5065
.nodeset v(xbias.comp)=0.6250
.nodeset v(xbias.fb_degen)=0.1222
.nodeset v(xbias.fb_mid)=2.3389
.nodeset v(xbias.fb_source)=2.5058
.nodeset v(xbias.feed_bias)=0.6806
.nodeset v(xbias.feed_degen)=0.1233
.nodeset v(xbias.feed_gate)=2.1623
.nodeset v(xbias.h_mid)=2.3390
.nodeset v(xbias.h_source)=2.5058
.nodeset v(xbias.msb_gate)=2.7497
.nodeset v(xbias.ref_degen)=0.1222
.nodeset v(xbias.ref_drain)=0.3506
.nodeset v(xbias.ref_mid)=2.3389
.nodeset v(xbias.ref_source)=2.5058
.nodeset v(xbias.stack_low)=0.9862
.nodeset v(xbias.tail)=0.9243
.nodeset v(xbias.tail_mid)=2.3390
.nodeset v(xbias.tail_source)=2.5058
.nodeset v(xbias.vbn_degen)=0.1222
.nodeset v(xbias.vbn_mid)=2.3389
.nodeset v(xbias.vbn_source)=2.5058
.nodeset v(xbias.vbnx)=0.6817
.nodeset v(xbias.vcg)=0.9425
.nodeset v(xbias.vref)=0.3515
.nodeset v(xbias.vref_mid)=2.3390
.nodeset v(xbias.vref_source)=2.5058
.nodeset v(xbias.x1_casc)=2.2940
.nodeset v(xbias.x1_main)=2.4624
.nodeset v(xbias.x1_mid)=2.3386
.nodeset v(xbias.x1_source)=2.5054
.nodeset v(xbias.x2_degen)=0.1229
.nodeset v(xcore.c4)=0.8030
.nodeset v(xcore.m9)=0.8022
.nodeset v(xinput.dn)=0.6453
.nodeset v(xinput.m7)=0.1222
.nodeset v(xinput.m8)=0.1228
.nodeset v(xinput.m9)=0.1224
.nodeset v(xinput.rm)=1.1869
.nodeset v(xinput.sn)=1.1867
.nodeset v(xinput.sp)=1.1870
.nodeset v(xinput.tn1)=2.5058
.nodeset v(xinput.tn2)=2.3390
.nodeset v(xinput.tp1)=2.5058
.nodeset v(xinput.tp2)=2.3390
.nodeset v(xout.d)=1.9821
.nodeset v(xout.m1)=2.2776
.nodeset v(xout.m2)=2.2776
.nodeset v(xout.m3)=2.2764
.nodeset v(xout.m4)=2.2764
.nodeset v(xout.s1)=2.6283
.nodeset v(xout.s2)=2.6283
.nodeset v(xout.s3)=2.6283
.nodeset v(xout.s4)=2.6283
.nodeset v(xptat.a_middle)=2.3390
.nodeset v(xptat.a_source)=2.5058
.nodeset v(xptat.b_middle)=2.3392
.nodeset v(xptat.b_source)=2.5058
.nodeset v(xptat.base)=0.4952
.nodeset v(xptat.c_source)=2.5033
.nodeset v(xptat.cascode_gate)=1.1147
.nodeset v(xptat.d_source)=0.1228
.nodeset v(xptat.msb_gate)=2.7497
.nodeset v(xptat.n3_source)=0.1235
.nodeset v(xptat.p_source)=2.5046
.nodeset v(xptat.ptat_r)=0.0662
.nodeset v(xptat.q2_collector)=0.4987
.nodeset v(xptat.sink_gate)=0.6817
.nodeset v(xptat.startup_gate)=0.0095
.nodeset v(xptat.string_bit0)=0.0046
.nodeset v(xptat.string_bit1)=0.0136
.nodeset v(xptat.string_msb)=0.0137
.elseif ((op_guess == 3 || (op_guess == 1 && vdd > 2.6)) && vcm > 0.8)
.nodeset v(a)=0.8906
.nodeset v(afb)=0.8906
.nodeset v(b)=1.4302
.nodeset v(b5)=0.8905
.nodeset v(c6)=1.1999
.nodeset v(ccol)=1.5094
.nodeset v(h)=1.2532
.nodeset v(pref)=1.7126
.nodeset v(vbn)=0.6806
.nodeset v(vbp)=1.7126
.nodeset v(vbpc)=1.4762
.nodeset v(vcas)=2.0932
.nodeset v(vlift)=0.3512
.nodeset v(vlift_sense)=0.3512
.nodeset v(x1)=0.8898
.nodeset v(x2)=0.3511
.nodeset v(xbias.amp_mirror)=0.6600
.nodeset v(xbias.amp_out)=0.6250
.nodeset v(xbias.b5_mid)=2.3390
.nodeset v(xbias.b5_source)=2.5058
.nodeset v(xbias.b_mid)=2.3391
.nodeset v(xbias.b_source)=2.5058
.nodeset v(xbias.cas_bit0)=0.0676
.nodeset v(xbias.cas_bit1)=0.2050
.nodeset v(xbias.cas_msb)=0.2058
.nodeset v(xbias.casc_level)=1.5065
.nodeset v(xbias.comp)=0.6250
.nodeset v(xbias.fb_degen)=0.1222
.nodeset v(xbias.fb_mid)=2.3389
.nodeset v(xbias.fb_source)=2.5058
.nodeset v(xbias.feed_bias)=0.6806
.nodeset v(xbias.feed_degen)=0.1233
.nodeset v(xbias.feed_gate)=2.1623
.nodeset v(xbias.h_mid)=2.3390
.nodeset v(xbias.h_source)=2.5058
.nodeset v(xbias.msb_gate)=2.7497
.nodeset v(xbias.ref_degen)=0.1222
.nodeset v(xbias.ref_drain)=0.3506
.nodeset v(xbias.ref_mid)=2.3389
.nodeset v(xbias.ref_source)=2.5058
.nodeset v(xbias.stack_low)=0.9862
.nodeset v(xbias.tail)=0.9243
.nodeset v(xbias.tail_mid)=2.3390
.nodeset v(xbias.tail_source)=2.5058
.nodeset v(xbias.vbn_degen)=0.1222
.nodeset v(xbias.vbn_mid)=2.3389
.nodeset v(xbias.vbn_source)=2.5058
.nodeset v(xbias.vbnx)=0.6817
.nodeset v(xbias.vcg)=0.9425
.nodeset v(xbias.vref)=0.3515
.nodeset v(xbias.vref_mid)=2.3390
.nodeset v(xbias.vref_source)=2.5058
.nodeset v(xbias.x1_casc)=2.2940
.nodeset v(xbias.x1_main)=2.4624
.nodeset v(xbias.x1_mid)=2.3386
.nodeset v(xbias.x1_source)=2.5054
.nodeset v(xbias.x2_degen)=0.1229
.nodeset v(xcore.c4)=0.8030
.nodeset v(xcore.m9)=0.8022
.nodeset v(xinput.dn)=0.6453
.nodeset v(xinput.m7)=0.1222
.nodeset v(xinput.m8)=0.1227
.nodeset v(xinput.m9)=0.1224
.nodeset v(xinput.rm)=1.4367
.nodeset v(xinput.sn)=1.4366
.nodeset v(xinput.sp)=1.4367
.nodeset v(xinput.tn1)=2.5058
.nodeset v(xinput.tn2)=2.3391
.nodeset v(xinput.tp1)=2.5058
.nodeset v(xinput.tp2)=2.3391
.nodeset v(xout.d)=1.9822
.nodeset v(xout.m1)=2.2776
.nodeset v(xout.m2)=2.2776
.nodeset v(xout.m3)=2.2764
.nodeset v(xout.m4)=2.2764
.nodeset v(xout.s1)=2.6283
.nodeset v(xout.s2)=2.6283
.nodeset v(xout.s3)=2.6283
.nodeset v(xout.s4)=2.6283
.nodeset v(xptat.a_middle)=2.3390
.nodeset v(xptat.a_source)=2.5058
.nodeset v(xptat.b_middle)=2.3392
.nodeset v(xptat.b_source)=2.5058
.nodeset v(xptat.base)=0.4952
.nodeset v(xptat.c_source)=2.5033
.nodeset v(xptat.cascode_gate)=1.1147
.nodeset v(xptat.d_source)=0.1228
.nodeset v(xptat.msb_gate)=2.7497
.nodeset v(xptat.n3_source)=0.1235
.nodeset v(xptat.p_source)=2.5046
.nodeset v(xptat.ptat_r)=0.0662
.nodeset v(xptat.q2_collector)=0.4987
.nodeset v(xptat.sink_gate)=0.6817
.nodeset v(xptat.startup_gate)=0.0095
.nodeset v(xptat.string_bit0)=0.0046
.nodeset v(xptat.string_bit1)=0.0136
.nodeset v(xptat.string_msb)=0.0137
.elseif ((op_guess == 3 || (op_guess == 1 && vdd > 2.6)))
.nodeset v(a)=0.8906
.nodeset v(afb)=0.8906
.nodeset v(b)=1.4302
.nodeset v(b5)=0.8905
.nodeset v(c6)=1.1999
.nodeset v(ccol)=1.5094
.nodeset v(h)=1.2532
.nodeset v(pref)=1.7126
.nodeset v(vbn)=0.6806
.nodeset v(vbp)=1.7126
.nodeset v(vbpc)=1.4762
.nodeset v(vcas)=2.0932
.nodeset v(vlift)=0.3512
.nodeset v(vlift_sense)=0.3512
.nodeset v(x1)=0.8898
.nodeset v(x2)=0.3511
.nodeset v(xbias.amp_mirror)=0.6600
.nodeset v(xbias.amp_out)=0.6250
.nodeset v(xbias.b5_mid)=2.3390
.nodeset v(xbias.b5_source)=2.5058
.nodeset v(xbias.b_mid)=2.3391
.nodeset v(xbias.b_source)=2.5058
.nodeset v(xbias.cas_bit0)=0.0676
.nodeset v(xbias.cas_bit1)=0.2050
.nodeset v(xbias.cas_msb)=0.2058
.nodeset v(xbias.casc_level)=1.5065
.nodeset v(xbias.comp)=0.6250
.nodeset v(xbias.fb_degen)=0.1222
.nodeset v(xbias.fb_mid)=2.3389
.nodeset v(xbias.fb_source)=2.5058
.nodeset v(xbias.feed_bias)=0.6806
.nodeset v(xbias.feed_degen)=0.1233
.nodeset v(xbias.feed_gate)=2.1623
.nodeset v(xbias.h_mid)=2.3390
.nodeset v(xbias.h_source)=2.5058
.nodeset v(xbias.msb_gate)=2.7497
.nodeset v(xbias.ref_degen)=0.1222
.nodeset v(xbias.ref_drain)=0.3506
.nodeset v(xbias.ref_mid)=2.3389
.nodeset v(xbias.ref_source)=2.5058
.nodeset v(xbias.stack_low)=0.9862
.nodeset v(xbias.tail)=0.9243
.nodeset v(xbias.tail_mid)=2.3390
.nodeset v(xbias.tail_source)=2.5058
.nodeset v(xbias.vbn_degen)=0.1222
.nodeset v(xbias.vbn_mid)=2.3389
.nodeset v(xbias.vbn_source)=2.5058
.nodeset v(xbias.vbnx)=0.6817
.nodeset v(xbias.vcg)=0.9425
.nodeset v(xbias.vref)=0.3515
.nodeset v(xbias.vref_mid)=2.3390
.nodeset v(xbias.vref_source)=2.5058
.nodeset v(xbias.x1_casc)=2.2940
.nodeset v(xbias.x1_main)=2.4624
.nodeset v(xbias.x1_mid)=2.3386
.nodeset v(xbias.x1_source)=2.5054
.nodeset v(xbias.x2_degen)=0.1229
.nodeset v(xcore.c4)=0.8030
.nodeset v(xcore.m9)=0.8022
.nodeset v(xinput.dn)=0.6453
.nodeset v(xinput.m7)=0.1222
.nodeset v(xinput.m8)=0.1228
.nodeset v(xinput.m9)=0.1224
.nodeset v(xinput.rm)=1.3367
.nodeset v(xinput.sn)=1.3366
.nodeset v(xinput.sp)=1.3368
.nodeset v(xinput.tn1)=2.5058
.nodeset v(xinput.tn2)=2.3391
.nodeset v(xinput.tp1)=2.5058
.nodeset v(xinput.tp2)=2.3391
.nodeset v(xout.d)=1.9822
.nodeset v(xout.m1)=2.2776
.nodeset v(xout.m2)=2.2776
.nodeset v(xout.m3)=2.2764
.nodeset v(xout.m4)=2.2764
.nodeset v(xout.s1)=2.6283
.nodeset v(xout.s2)=2.6283
.nodeset v(xout.s3)=2.6283
.nodeset v(xout.s4)=2.6283
.nodeset v(xptat.a_middle)=2.3390
.nodeset v(xptat.a_source)=2.5058
.nodeset v(xptat.b_middle)=2.3392
.nodeset v(xptat.b_source)=2.5058
.nodeset v(xptat.base)=0.4952
.nodeset v(xptat.c_source)=2.5033
.nodeset v(xptat.cascode_gate)=1.1147
.nodeset v(xptat.d_source)=0.1228
.nodeset v(xptat.msb_gate)=2.7497
.nodeset v(xptat.n3_source)=0.1235
.nodeset v(xptat.p_source)=2.5046
.nodeset v(xptat.ptat_r)=0.0662
.nodeset v(xptat.q2_collector)=0.4987
.nodeset v(xptat.sink_gate)=0.6817
.nodeset v(xptat.startup_gate)=0.0095
.nodeset v(xptat.string_bit0)=0.0046
.nodeset v(xptat.string_bit1)=0.0136
.nodeset v(xptat.string_msb)=0.0137
.elseif ((op_guess == 4 || (op_guess == 1)) && vcm < 0.7)
.nodeset v(a)=0.9184
.nodeset v(afb)=0.9184
.nodeset v(b)=1.5473
.nodeset v(b5)=0.9185
.nodeset v(c6)=1.1355
.nodeset v(ccol)=1.4199
.nodeset v(h)=1.4003
.nodeset v(pref)=1.4383
.nodeset v(vbn)=0.7371
.nodeset v(vbp)=1.4383
.nodeset v(vbpc)=1.2489
.nodeset v(vcas)=2.0853
.nodeset v(vlift)=0.2898
.nodeset v(vlift_sense)=0.2898
.nodeset v(x1)=0.9179
.nodeset v(x2)=0.2898
.nodeset v(xbias.amp_mirror)=0.7207
.nodeset v(xbias.amp_out)=0.7026
.nodeset v(xbias.b5_mid)=2.1655
.nodeset v(xbias.b5_source)=2.2986
.nodeset v(xbias.b_mid)=2.1656
.nodeset v(xbias.b_source)=2.2986
.nodeset v(xbias.cas_bit0)=0.0557
.nodeset v(xbias.cas_bit1)=0.1680
.nodeset v(xbias.cas_msb)=0.1685
.nodeset v(xbias.casc_level)=1.4177
.nodeset v(xbias.comp)=0.7026
.nodeset v(xbias.fb_degen)=0.1008
.nodeset v(xbias.fb_mid)=2.1654
.nodeset v(xbias.fb_source)=2.2986
.nodeset v(xbias.feed_bias)=0.7371
.nodeset v(xbias.feed_degen)=0.1016
.nodeset v(xbias.feed_gate)=1.8094
.nodeset v(xbias.h_mid)=2.1656
.nodeset v(xbias.h_source)=2.2986
.nodeset v(xbias.msb_gate)=2.4998
.nodeset v(xbias.ref_degen)=0.1008
.nodeset v(xbias.ref_drain)=0.2893
.nodeset v(xbias.ref_mid)=2.1654
.nodeset v(xbias.ref_source)=2.2986
.nodeset v(xbias.stack_low)=0.8052
.nodeset v(xbias.tail)=0.9667
.nodeset v(xbias.tail_mid)=2.1655
.nodeset v(xbias.tail_source)=2.2986
.nodeset v(xbias.vbn_degen)=0.1008
.nodeset v(xbias.vbn_mid)=2.1654
.nodeset v(xbias.vbn_source)=2.2986
.nodeset v(xbias.vbnx)=0.7384
.nodeset v(xbias.vcg)=0.9530
.nodeset v(xbias.vref)=0.2900
.nodeset v(xbias.vref_mid)=2.1655
.nodeset v(xbias.vref_source)=2.2986
.nodeset v(xbias.x1_casc)=2.1292
.nodeset v(xbias.x1_main)=2.2636
.nodeset v(xbias.x1_mid)=2.1651
.nodeset v(xbias.x1_source)=2.2983
.nodeset v(xbias.x2_degen)=0.1014
.nodeset v(xcore.c4)=0.8456
.nodeset v(xcore.m9)=0.8451
.nodeset v(xinput.dn)=0.7084
.nodeset v(xinput.m7)=0.1008
.nodeset v(xinput.m8)=0.1012
.nodeset v(xinput.m9)=0.1010
.nodeset v(xinput.rm)=1.2900
.nodeset v(xinput.sn)=1.2899
.nodeset v(xinput.sp)=1.2901
.nodeset v(xinput.tn1)=2.2986
.nodeset v(xinput.tn2)=2.1655
.nodeset v(xinput.tp1)=2.2986
.nodeset v(xinput.tp2)=2.1655
.nodeset v(xout.d)=1.6608
.nodeset v(xout.m1)=2.1134
.nodeset v(xout.m2)=2.1134
.nodeset v(xout.m3)=2.1128
.nodeset v(xout.m4)=2.1128
.nodeset v(xout.s1)=2.3994
.nodeset v(xout.s2)=2.3994
.nodeset v(xout.s3)=2.3994
.nodeset v(xout.s4)=2.3994
.nodeset v(xptat.a_middle)=2.1655
.nodeset v(xptat.a_source)=2.2986
.nodeset v(xptat.b_middle)=2.1656
.nodeset v(xptat.b_source)=2.2986
.nodeset v(xptat.base)=0.5919
.nodeset v(xptat.c_source)=2.2966
.nodeset v(xptat.cascode_gate)=1.3248
.nodeset v(xptat.d_source)=0.1013
.nodeset v(xptat.msb_gate)=2.4998
.nodeset v(xptat.n3_source)=0.1018
.nodeset v(xptat.p_source)=2.2975
.nodeset v(xptat.ptat_r)=0.0549
.nodeset v(xptat.q2_collector)=0.5926
.nodeset v(xptat.sink_gate)=0.7381
.nodeset v(xptat.startup_gate)=0.0083
.nodeset v(xptat.string_bit0)=0.0038
.nodeset v(xptat.string_bit1)=0.0115
.nodeset v(xptat.string_msb)=0.0116
.elseif ((op_guess == 4 || (op_guess == 1)) && vcm > 0.8)
.nodeset v(a)=0.9184
.nodeset v(afb)=0.9184
.nodeset v(b)=1.5473
.nodeset v(b5)=0.9185
.nodeset v(c6)=1.1355
.nodeset v(ccol)=1.4199
.nodeset v(h)=1.4003
.nodeset v(pref)=1.4383
.nodeset v(vbn)=0.7371
.nodeset v(vbp)=1.4383
.nodeset v(vbpc)=1.2489
.nodeset v(vcas)=2.0853
.nodeset v(vlift)=0.2898
.nodeset v(vlift_sense)=0.2898
.nodeset v(x1)=0.9179
.nodeset v(x2)=0.2898
.nodeset v(xbias.amp_mirror)=0.7207
.nodeset v(xbias.amp_out)=0.7026
.nodeset v(xbias.b5_mid)=2.1655
.nodeset v(xbias.b5_source)=2.2986
.nodeset v(xbias.b_mid)=2.1656
.nodeset v(xbias.b_source)=2.2986
.nodeset v(xbias.cas_bit0)=0.0557
.nodeset v(xbias.cas_bit1)=0.1680
.nodeset v(xbias.cas_msb)=0.1685
.nodeset v(xbias.casc_level)=1.4177
.nodeset v(xbias.comp)=0.7026
.nodeset v(xbias.fb_degen)=0.1008
.nodeset v(xbias.fb_mid)=2.1654
.nodeset v(xbias.fb_source)=2.2986
.nodeset v(xbias.feed_bias)=0.7371
.nodeset v(xbias.feed_degen)=0.1016
.nodeset v(xbias.feed_gate)=1.8094
.nodeset v(xbias.h_mid)=2.1656
.nodeset v(xbias.h_source)=2.2986
.nodeset v(xbias.msb_gate)=2.4998
.nodeset v(xbias.ref_degen)=0.1008
.nodeset v(xbias.ref_drain)=0.2893
.nodeset v(xbias.ref_mid)=2.1654
.nodeset v(xbias.ref_source)=2.2986
.nodeset v(xbias.stack_low)=0.8052
.nodeset v(xbias.tail)=0.9667
.nodeset v(xbias.tail_mid)=2.1655
.nodeset v(xbias.tail_source)=2.2986
.nodeset v(xbias.vbn_degen)=0.1008
.nodeset v(xbias.vbn_mid)=2.1654
.nodeset v(xbias.vbn_source)=2.2986
.nodeset v(xbias.vbnx)=0.7384
.nodeset v(xbias.vcg)=0.9530
.nodeset v(xbias.vref)=0.2900
.nodeset v(xbias.vref_mid)=2.1655
.nodeset v(xbias.vref_source)=2.2986
.nodeset v(xbias.x1_casc)=2.1292
.nodeset v(xbias.x1_main)=2.2636
.nodeset v(xbias.x1_mid)=2.1651
.nodeset v(xbias.x1_source)=2.2983
.nodeset v(xbias.x2_degen)=0.1014
.nodeset v(xcore.c4)=0.8456
.nodeset v(xcore.m9)=0.8451
.nodeset v(xinput.dn)=0.7084
.nodeset v(xinput.m7)=0.1008
.nodeset v(xinput.m8)=0.1012
.nodeset v(xinput.m9)=0.1010
.nodeset v(xinput.rm)=1.5398
.nodeset v(xinput.sn)=1.5398
.nodeset v(xinput.sp)=1.5399
.nodeset v(xinput.tn1)=2.2986
.nodeset v(xinput.tn2)=2.1656
.nodeset v(xinput.tp1)=2.2986
.nodeset v(xinput.tp2)=2.1656
.nodeset v(xout.d)=1.6608
.nodeset v(xout.m1)=2.1134
.nodeset v(xout.m2)=2.1134
.nodeset v(xout.m3)=2.1128
.nodeset v(xout.m4)=2.1128
.nodeset v(xout.s1)=2.3994
.nodeset v(xout.s2)=2.3994
.nodeset v(xout.s3)=2.3994
.nodeset v(xout.s4)=2.3994
.nodeset v(xptat.a_middle)=2.1655
.nodeset v(xptat.a_source)=2.2986
.nodeset v(xptat.b_middle)=2.1656
.nodeset v(xptat.b_source)=2.2986
.nodeset v(xptat.base)=0.5919
.nodeset v(xptat.c_source)=2.2966
.nodeset v(xptat.cascode_gate)=1.3248
.nodeset v(xptat.d_source)=0.1013
.nodeset v(xptat.msb_gate)=2.4998
.nodeset v(xptat.n3_source)=0.1018
.nodeset v(xptat.p_source)=2.2975
.nodeset v(xptat.ptat_r)=0.0549
.nodeset v(xptat.q2_collector)=0.5926
.nodeset v(xptat.sink_gate)=0.7381
.nodeset v(xptat.startup_gate)=0.0083
.nodeset v(xptat.string_bit0)=0.0038
.nodeset v(xptat.string_bit1)=0.0115
.nodeset v(xptat.string_msb)=0.0116
.elseif ((op_guess == 4 || (op_guess == 1)))
.nodeset v(a)=0.9184
.nodeset v(afb)=0.9184
.nodeset v(b)=1.5473
.nodeset v(b5)=0.9185
.nodeset v(c6)=1.1355
.nodeset v(ccol)=1.4199
.nodeset v(h)=1.4003
.nodeset v(pref)=1.4383
.nodeset v(vbn)=0.7371
.nodeset v(vbp)=1.4383
.nodeset v(vbpc)=1.2489
.nodeset v(vcas)=2.0853
.nodeset v(vlift)=0.2898
.nodeset v(vlift_sense)=0.2898
.nodeset v(x1)=0.9179
.nodeset v(x2)=0.2898
.nodeset v(xbias.amp_mirror)=0.7207
.nodeset v(xbias.amp_out)=0.7026
.nodeset v(xbias.b5_mid)=2.1655
.nodeset v(xbias.b5_source)=2.2986
.nodeset v(xbias.b_mid)=2.1656
.nodeset v(xbias.b_source)=2.2986
.nodeset v(xbias.cas_bit0)=0.0557
.nodeset v(xbias.cas_bit1)=0.1680
.nodeset v(xbias.cas_msb)=0.1685
.nodeset v(xbias.casc_level)=1.4177
.nodeset v(xbias.comp)=0.7026
.nodeset v(xbias.fb_degen)=0.1008
.nodeset v(xbias.fb_mid)=2.1654
.nodeset v(xbias.fb_source)=2.2986
.nodeset v(xbias.feed_bias)=0.7371
.nodeset v(xbias.feed_degen)=0.1016
.nodeset v(xbias.feed_gate)=1.8094
.nodeset v(xbias.h_mid)=2.1656
.nodeset v(xbias.h_source)=2.2986
.nodeset v(xbias.msb_gate)=2.4998
.nodeset v(xbias.ref_degen)=0.1008
.nodeset v(xbias.ref_drain)=0.2893
.nodeset v(xbias.ref_mid)=2.1654
.nodeset v(xbias.ref_source)=2.2986
.nodeset v(xbias.stack_low)=0.8052
.nodeset v(xbias.tail)=0.9667
.nodeset v(xbias.tail_mid)=2.1655
.nodeset v(xbias.tail_source)=2.2986
.nodeset v(xbias.vbn_degen)=0.1008
.nodeset v(xbias.vbn_mid)=2.1654
.nodeset v(xbias.vbn_source)=2.2986
.nodeset v(xbias.vbnx)=0.7384
.nodeset v(xbias.vcg)=0.9530
.nodeset v(xbias.vref)=0.2900
.nodeset v(xbias.vref_mid)=2.1655
.nodeset v(xbias.vref_source)=2.2986
.nodeset v(xbias.x1_casc)=2.1292
.nodeset v(xbias.x1_main)=2.2636
.nodeset v(xbias.x1_mid)=2.1651
.nodeset v(xbias.x1_source)=2.2983
.nodeset v(xbias.x2_degen)=0.1014
.nodeset v(xcore.c4)=0.8456
.nodeset v(xcore.m9)=0.8451
.nodeset v(xinput.dn)=0.7084
.nodeset v(xinput.m7)=0.1008
.nodeset v(xinput.m8)=0.1012
.nodeset v(xinput.m9)=0.1010
.nodeset v(xinput.rm)=1.4399
.nodeset v(xinput.sn)=1.4398
.nodeset v(xinput.sp)=1.4399
.nodeset v(xinput.tn1)=2.2986
.nodeset v(xinput.tn2)=2.1656
.nodeset v(xinput.tp1)=2.2986
.nodeset v(xinput.tp2)=2.1656
.nodeset v(xout.d)=1.6608
.nodeset v(xout.m1)=2.1134
.nodeset v(xout.m2)=2.1134
.nodeset v(xout.m3)=2.1128
.nodeset v(xout.m4)=2.1128
.nodeset v(xout.s1)=2.3994
.nodeset v(xout.s2)=2.3994
.nodeset v(xout.s3)=2.3994
.nodeset v(xout.s4)=2.3994
.nodeset v(xptat.a_middle)=2.1655
.nodeset v(xptat.a_source)=2.2986
.nodeset v(xptat.b_middle)=2.1656
.nodeset v(xptat.b_source)=2.2986
.nodeset v(xptat.base)=0.5919
.nodeset v(xptat.c_source)=2.2966
.nodeset v(xptat.cascode_gate)=1.3248
.nodeset v(xptat.d_source)=0.1013
.nodeset v(xptat.msb_gate)=2.4998
.nodeset v(xptat.n3_source)=0.1018
.nodeset v(xptat.p_source)=2.2975
.nodeset v(xptat.ptat_r)=0.0549
.nodeset v(xptat.q2_collector)=0.5926
.nodeset v(xptat.sink_gate)=0.7381
.nodeset v(xptat.startup_gate)=0.0083
.nodeset v(xptat.string_bit0)=0.0038
.nodeset v(xptat.string_bit1)=0.0115
.nodeset v(xptat.string_msb)=0.0116
.endif
