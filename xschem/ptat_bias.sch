v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ptat_bias} 0 -1400 0 0 0.6 0.6 {}
C {iopin.sym} 0 -1300 0 0 {name=p1 lab=vdda}
C {iopin.sym} 120 -1300 0 0 {name=p2 lab=vssa}
C {ipin.sym} 240 -1300 0 0 {name=p3 lab=trim2}
C {ipin.sym} 360 -1300 0 0 {name=p4 lab=trim1}
C {ipin.sym} 480 -1300 0 0 {name=p5 lab=trim0}
C {iopin.sym} 600 -1300 0 0 {name=p6 lab=pref}
C {iopin.sym} 720 -1300 0 0 {name=p7 lab=vbp}
C {iopin.sym} 840 -1300 0 0 {name=p8 lab=vbpc}
C {sg13g2_pr/rppd.sym} 0 -600 0 0 {name=RA w=1u l=77u model=rppd body=vdda spiceprefix=X b=9 m=1}
C {lab_pin.sym} 0 -630 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} 0 -570 0 0 {name=l2 lab=a_source}
T {shared unit degeneration, 0.2 V at Io} 110 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -450 0 0 {name=MA w=20u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=10p ad=10p ps=41u pd=41u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -480 0 0 {name=l3 lab=a_source}
C {lab_pin.sym} -20 -450 0 0 {name=l4 lab=vbp}
C {lab_pin.sym} 20 -420 0 0 {name=l5 lab=a_middle}
C {lab_pin.sym} 20 -450 0 0 {name=l6 lab=vdda}
T {shared unit main, long L for flicker (npn leg)} 110 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MAC w=20u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=10p ad=10p ps=41u pd=41u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -330 0 0 {name=l7 lab=a_middle}
C {lab_pin.sym} -20 -300 0 0 {name=l8 lab=vbpc}
C {lab_pin.sym} 20 -270 0 0 {name=l9 lab=cascode_gate}
C {lab_pin.sym} 20 -300 0 0 {name=l10 lab=vdda}
T {shared unit cascode} 110 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 w=20u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=10p ad=10p ps=41u pd=41u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 0 {name=l11 lab=cascode_gate}
C {lab_pin.sym} -20 0 0 0 {name=l12 lab=cascode_gate}
C {lab_pin.sym} 20 30 0 0 {name=l13 lab=base}
C {lab_pin.sym} 20 0 0 0 {name=l14 lab=vssa}
T {level shift, sets the cascode gates to VBE + VGS} 110 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Q1[15:0] model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 170 0 0 {name=l15 lab=base}
C {lab_pin.sym} -20 200 0 0 {name=l16 lab=base}
C {lab_pin.sym} 20 230 0 0 {name=l17 lab=vssa}
C {lab_pin.sym} 20 200 0 0 {name=l18 lab=vssa}
T {16 units, diode side, selft=0: self-heating below 0.1 K at 1 uA} 110 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -600 0 0 {name=RB w=1u l=77u model=rppd body=vdda spiceprefix=X b=9 m=1}
C {lab_pin.sym} 700 -630 0 0 {name=l19 lab=vdda}
C {lab_pin.sym} 700 -570 0 0 {name=l20 lab=b_source}
T {shared unit degeneration, 0.2 V at Io} 810 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -450 0 0 {name=MB w=20u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=10p ad=10p ps=41u pd=41u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 -480 0 0 {name=l21 lab=b_source}
C {lab_pin.sym} 680 -450 0 0 {name=l22 lab=pref}
C {lab_pin.sym} 720 -420 0 0 {name=l23 lab=b_middle}
C {lab_pin.sym} 720 -450 0 0 {name=l24 lab=vdda}
T {shared unit main, long L for flicker (diode on pref)} 810 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -300 0 0 {name=MBC w=20u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=10p ad=10p ps=41u pd=41u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 -330 0 0 {name=l25 lab=b_middle}
C {lab_pin.sym} 680 -300 0 0 {name=l26 lab=vbpc}
C {lab_pin.sym} 720 -270 0 0 {name=l27 lab=pref}
C {lab_pin.sym} 720 -300 0 0 {name=l28 lab=vdda}
T {shared unit cascode} 810 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=MN2 w=20u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=10p ad=10p ps=41u pd=41u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 -30 0 0 {name=l29 lab=pref}
C {lab_pin.sym} 680 0 0 0 {name=l30 lab=cascode_gate}
C {lab_pin.sym} 720 30 0 0 {name=l31 lab=q2_collector}
C {lab_pin.sym} 720 0 0 0 {name=l32 lab=vssa}
T {collector cascode, matches MN1 so VCB is near 0} 810 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 200 0 0 {name=Q2[127:0] model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 720 170 0 0 {name=l33 lab=q2_collector}
C {lab_pin.sym} 680 200 0 0 {name=l34 lab=base}
C {lab_pin.sym} 720 230 0 0 {name=l35 lab=ptat_r}
C {lab_pin.sym} 720 200 0 0 {name=l36 lab=vssa}
T {128 units, N = 8, sigma of delta-VBE 1.3%, selft=0: self-heating below 0.1 K at 1 uA} 810 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 400 0 0 {name=RMAIN w=1u l=15.62u model=rppd body=vssa spiceprefix=X b=9 m=1}
C {lab_pin.sym} 700 370 0 0 {name=l37 lab=ptat_r}
C {lab_pin.sym} 700 430 0 0 {name=l38 lab=string_msb}
T {fixed part, Io = 1 uA at tt} 810 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 550 0 0 {name=RMSB w=1u l=13.89u model=rppd body=vssa spiceprefix=X b=3 m=1}
C {lab_pin.sym} 700 520 0 0 {name=l39 lab=string_msb}
C {lab_pin.sym} 700 580 0 0 {name=l40 lab=string_bit1}
T {four trim steps} 810 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 700 0 0 {name=RBIT1 w=1u l=14.14u model=rppd body=vssa spiceprefix=X b=1 m=1}
C {lab_pin.sym} 700 670 0 0 {name=l41 lab=string_bit1}
C {lab_pin.sym} 700 730 0 0 {name=l42 lab=string_bit0}
T {two trim steps} 810 690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 850 0 0 {name=RBIT0 w=1u l=14.64u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 820 0 0 {name=l43 lab=string_bit0}
C {lab_pin.sym} 700 880 0 0 {name=l44 lab=vssa}
T {one trim step, 7% of R} 810 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 550 0 0 {name=SMSB w=20u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=10p ad=10p ps=41u pd=41u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 520 0 0 {name=l45 lab=string_msb}
C {lab_pin.sym} 1280 550 0 0 {name=l46 lab=msb_gate}
C {lab_pin.sym} 1320 580 0 0 {name=l47 lab=string_bit1}
C {lab_pin.sym} 1320 550 0 0 {name=l48 lab=vssa}
T {held on from vdda, about 90 ohm} 1410 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 700 0 0 {name=SBIT1 w=20u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=10p ad=10p ps=41u pd=41u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 670 0 0 {name=l49 lab=string_bit1}
C {lab_pin.sym} 1280 700 0 0 {name=l50 lab=trim1}
C {lab_pin.sym} 1320 730 0 0 {name=l51 lab=string_bit0}
C {lab_pin.sym} 1320 700 0 0 {name=l52 lab=vssa}
T {gate on the pin, source below 70 mV} 1410 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 850 0 0 {name=SBIT0 w=20u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=10p ad=10p ps=41u pd=41u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 820 0 0 {name=l53 lab=string_bit0}
C {lab_pin.sym} 1280 850 0 0 {name=l54 lab=trim0}
C {lab_pin.sym} 1320 880 0 0 {name=l55 lab=vssa}
C {lab_pin.sym} 1320 850 0 0 {name=l56 lab=vssa}
T {gate on the pin, source below 70 mV} 1410 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 550 0 0 {name=MMSBUP w=0.3u l=100u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1920 520 0 0 {name=l57 lab=vdda}
C {lab_pin.sym} 1880 550 0 0 {name=l58 lab=vssa}
C {lab_pin.sym} 1920 580 0 0 {name=l59 lab=msb_gate}
C {lab_pin.sym} 1920 550 0 0 {name=l60 lab=vdda}
T {weak pull-up, draws current only when trim2 is high} 2010 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 700 0 0 {name=MMSBDN w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.5p ad=0.5p ps=3u pd=3u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1920 670 0 0 {name=l61 lab=msb_gate}
C {lab_pin.sym} 1880 700 0 0 {name=l62 lab=trim2}
C {lab_pin.sym} 1920 730 0 0 {name=l63 lab=vssa}
C {lab_pin.sym} 1920 700 0 0 {name=l64 lab=vssa}
T {overpowers the pull-up from 1.08 V} 2010 690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 -600 0 0 {name=RC w=1u l=77u model=rppd body=vdda spiceprefix=X b=15 m=1}
C {lab_pin.sym} 1400 -630 0 0 {name=l65 lab=vdda}
C {lab_pin.sym} 1400 -570 0 0 {name=l66 lab=c_source}
T {1.6 units: the extra 0.6 unit drops vbpc 0.11 to 0.13 V, PTAT like Vdsat, so every main keeps 0.1 V over Vdsat} 1510 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -450 0 0 {name=MC w=4u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=2p ad=2p ps=9u pd=9u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -480 0 0 {name=l67 lab=c_source}
C {lab_pin.sym} 1380 -450 0 0 {name=l68 lab=vbpc}
C {lab_pin.sym} 1420 -420 0 0 {name=l69 lab=vbpc}
C {lab_pin.sym} 1420 -450 0 0 {name=l70 lab=vdda}
T {narrow diode, vbpc 1.42 to 1.48 V below vdda} 1510 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MN3 w=20u l=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=10p ad=10p ps=41u pd=41u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -30 0 0 {name=l71 lab=vbpc}
C {lab_pin.sym} 1380 0 0 0 {name=l72 lab=sink_gate}
C {lab_pin.sym} 1420 30 0 0 {name=l73 lab=n3_source}
C {lab_pin.sym} 1420 0 0 0 {name=l74 lab=vssa}
T {shared NMOS unit, sinks Io for vbpc} 1510 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 150 0 0 {name=RN3 w=1u l=38u model=rppd body=vssa spiceprefix=X b=9 m=1}
C {lab_pin.sym} 1400 120 0 0 {name=l75 lab=n3_source}
C {lab_pin.sym} 1400 180 0 0 {name=l76 lab=vssa}
T {shared NMOS unit degeneration} 1510 140 0 0 0.2 0.2 {}
T {Copy the vbpc sink from vbp, not from the npn core: a copy of the core closes a second loop through the cascodes, and the DC solver stalls in it.} 2100 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 -600 0 0 {name=RP w=1u l=77u model=rppd body=vdda spiceprefix=X b=9 m=1}
C {lab_pin.sym} 2100 -630 0 0 {name=l77 lab=vdda}
C {lab_pin.sym} 2100 -570 0 0 {name=l78 lab=p_source}
T {shared unit degeneration} 2210 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -450 0 0 {name=MP w=20u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=10p ad=10p ps=41u pd=41u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 -480 0 0 {name=l79 lab=p_source}
C {lab_pin.sym} 2080 -450 0 0 {name=l80 lab=vbp}
C {lab_pin.sym} 2120 -420 0 0 {name=l81 lab=sink_gate}
C {lab_pin.sym} 2120 -450 0 0 {name=l82 lab=vdda}
T {unit main, no cascode, so vbpc cannot starve it} 2210 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MD w=20u l=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=10p ad=10p ps=41u pd=41u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 -30 0 0 {name=l83 lab=sink_gate}
C {lab_pin.sym} 2080 0 0 0 {name=l84 lab=sink_gate}
C {lab_pin.sym} 2120 30 0 0 {name=l85 lab=d_source}
C {lab_pin.sym} 2120 0 0 0 {name=l86 lab=vssa}
T {shared NMOS unit, diode} 2210 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 150 0 0 {name=RD w=1u l=38u model=rppd body=vssa spiceprefix=X b=9 m=1}
C {lab_pin.sym} 2100 120 0 0 {name=l87 lab=d_source}
C {lab_pin.sym} 2100 180 0 0 {name=l88 lab=vssa}
T {shared NMOS unit degeneration} 2210 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -450 0 0 {name=MSU w=0.3u l=100u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 -480 0 0 {name=l89 lab=vdda}
C {lab_pin.sym} 2780 -450 0 0 {name=l90 lab=vssa}
C {lab_pin.sym} 2820 -420 0 0 {name=l91 lab=startup_gate}
C {lab_pin.sym} 2820 -450 0 0 {name=l92 lab=vdda}
T {weak pull-up, 0.12 to 0.18 uA, live or dry} 2910 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 0 0 0 {name=MINV w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.5p ad=0.5p ps=3u pd=3u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 -30 0 0 {name=l93 lab=startup_gate}
C {lab_pin.sym} 2780 0 0 0 {name=l94 lab=sink_gate}
C {lab_pin.sym} 2820 30 0 0 {name=l95 lab=vssa}
C {lab_pin.sym} 2820 0 0 0 {name=l96 lab=vssa}
T {overpowers the pull-up once MP carries about 0.1 uA} 2910 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 200 0 0 {name=MKICK w=1u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.5p ad=0.5p ps=3u pd=3u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 170 0 0 {name=l97 lab=vbp}
C {lab_pin.sym} 2780 200 0 0 {name=l98 lab=startup_gate}
C {lab_pin.sym} 2820 230 0 0 {name=l99 lab=vssa}
C {lab_pin.sym} 2820 200 0 0 {name=l100 lab=vssa}
T {pulls vbp down, 13 to 20 uA while the cell is dry} 2910 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 400 0 0 {name=MKICKC w=1u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.5p ad=0.5p ps=3u pd=3u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 370 0 0 {name=l200 lab=vbpc}
C {lab_pin.sym} 2780 400 0 0 {name=l201 lab=startup_gate}
C {lab_pin.sym} 2820 430 0 0 {name=l202 lab=vssa}
C {lab_pin.sym} 2820 400 0 0 {name=l203 lab=vssa}
T {pulls vbpc down with vbp: its 3.75 pF otherwise slews at 0.1 V/us and held the bias off for 7 us at slow_cold} 2910 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 -600 0 0 {name=CVBP model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 3500 -630 0 0 {name=l101 lab=vbp}
C {lab_pin.sym} 3500 -570 0 0 {name=l102 lab=vdda}
T {3.75 pF to vdda, bottom plate on vdda} 3610 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 -400 0 0 {name=CVBPC model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 3500 -430 0 0 {name=l103 lab=vbpc}
C {lab_pin.sym} 3500 -370 0 0 {name=l104 lab=vdda}
T {3.75 pF to vdda, bottom plate on vdda} 3610 -410 0 0 0.2 0.2 {}
