v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_sources} 0 -1400 0 0 0.6 0.6 {}
C {iopin.sym} 0 -1300 0 0 {name=p1 lab=vdda}
C {iopin.sym} 120 -1300 0 0 {name=p2 lab=vssa}
C {ipin.sym} 240 -1300 0 0 {name=p3 lab=vbp}
C {ipin.sym} 360 -1300 0 0 {name=p4 lab=vbpc}
C {opin.sym} 480 -1300 0 0 {name=p5 lab=vbn}
C {opin.sym} 600 -1300 0 0 {name=p6 lab=vcas}
C {iopin.sym} 720 -1300 0 0 {name=p7 lab=vlift}
C {ipin.sym} 840 -1300 0 0 {name=p8 lab=vlift_sense}
C {iopin.sym} 960 -1300 0 0 {name=p9 lab=b}
C {iopin.sym} 1080 -1300 0 0 {name=p10 lab=x1}
C {iopin.sym} 1200 -1300 0 0 {name=p11 lab=h}
C {iopin.sym} 1320 -1300 0 0 {name=p12 lab=b5}
C {iopin.sym} 1440 -1300 0 0 {name=p13 lab=x2}
C {iopin.sym} 1560 -1300 0 0 {name=p14 lab=ccol}
C {ipin.sym} 1680 -1300 0 0 {name=p15 lab=trim2}
C {ipin.sym} 1800 -1300 0 0 {name=p16 lab=trim1}
C {ipin.sym} 1920 -1300 0 0 {name=p17 lab=trim0}
T {Core sources} 0 -1180 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 60 -1060 0 0 {name=RPB w=1u l=77u model=rppd body=vdda spiceprefix=X b=9 m=1}
C {lab_pin.sym} 60 -1090 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} 60 -1030 0 0 {name=l2 lab=b_source}
T {unit degeneration 0.2 V} 170 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 -870 0 0 {name=MPB w=20u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=10p ad=10p ps=41u pd=41u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 80 -900 0 0 {name=l3 lab=b_source}
C {lab_pin.sym} 40 -870 0 0 {name=l4 lab=vbp}
C {lab_pin.sym} 80 -840 0 0 {name=l5 lab=b_mid}
C {lab_pin.sym} 80 -870 0 0 {name=l6 lab=vdda}
T {unit main, long L for flicker} 170 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 -680 0 0 {name=MCB w=20u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=10p ad=10p ps=41u pd=41u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 80 -710 0 0 {name=l7 lab=b_mid}
C {lab_pin.sym} 40 -680 0 0 {name=l8 lab=vbpc}
C {lab_pin.sym} 80 -650 0 0 {name=l9 lab=b}
C {lab_pin.sym} 80 -680 0 0 {name=l10 lab=vdda}
T {unit cascode} 170 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 -490 0 0 {name=RPH w=1u l=77u model=rppd body=vdda spiceprefix=X b=9 m=1}
C {lab_pin.sym} 60 -520 0 0 {name=l11 lab=vdda}
C {lab_pin.sym} 60 -460 0 0 {name=l12 lab=h_source}
T {unit degeneration 0.2 V} 170 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 -300 0 0 {name=MPH w=20u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=10p ad=10p ps=41u pd=41u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 80 -330 0 0 {name=l13 lab=h_source}
C {lab_pin.sym} 40 -300 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 80 -270 0 0 {name=l15 lab=h_mid}
C {lab_pin.sym} 80 -300 0 0 {name=l16 lab=vdda}
T {unit main, long L for flicker} 170 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 -110 0 0 {name=MCH w=20u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=10p ad=10p ps=41u pd=41u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 80 -140 0 0 {name=l17 lab=h_mid}
C {lab_pin.sym} 40 -110 0 0 {name=l18 lab=vbpc}
C {lab_pin.sym} 80 -80 0 0 {name=l19 lab=h}
C {lab_pin.sym} 80 -110 0 0 {name=l20 lab=vdda}
T {unit cascode} 170 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 80 0 0 {name=RPB5 w=1u l=77u model=rppd body=vdda spiceprefix=X b=9 m=1}
C {lab_pin.sym} 60 50 0 0 {name=l21 lab=vdda}
C {lab_pin.sym} 60 110 0 0 {name=l22 lab=b5_source}
T {unit degeneration 0.2 V} 170 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 270 0 0 {name=MPB5 w=20u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=10p ad=10p ps=41u pd=41u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 80 240 0 0 {name=l23 lab=b5_source}
C {lab_pin.sym} 40 270 0 0 {name=l24 lab=vbp}
C {lab_pin.sym} 80 300 0 0 {name=l25 lab=b5_mid}
C {lab_pin.sym} 80 270 0 0 {name=l26 lab=vdda}
T {unit main, long L for flicker} 170 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 460 0 0 {name=MCB5 w=20u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=10p ad=10p ps=41u pd=41u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 80 430 0 0 {name=l27 lab=b5_mid}
C {lab_pin.sym} 40 460 0 0 {name=l28 lab=vbpc}
C {lab_pin.sym} 80 490 0 0 {name=l29 lab=b5}
C {lab_pin.sym} 80 460 0 0 {name=l30 lab=vdda}
T {unit cascode} 170 450 0 0 0.2 0.2 {}
T {Half source into x1} 560 -1180 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 620 -1060 0 0 {name=RPX1 w=1u l=77u model=rppd body=vdda spiceprefix=X b=19 m=1}
C {lab_pin.sym} 620 -1090 0 0 {name=l31 lab=vdda}
C {lab_pin.sym} 620 -1030 0 0 {name=l32 lab=x1_source}
T {two unit lengths in one resistor} 730 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -870 0 0 {name=MPX1 w=20u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=10p ad=10p ps=41u pd=41u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 640 -900 0 0 {name=l33 lab=x1_source}
C {lab_pin.sym} 600 -870 0 0 {name=l34 lab=vbp}
C {lab_pin.sym} 640 -840 0 0 {name=l35 lab=x1_mid}
C {lab_pin.sym} 640 -870 0 0 {name=l36 lab=vdda}
T {two unit lengths in one channel: unit current density at Io/2, and Vds across a single channel} 730 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -680 0 0 {name=MCX1 w=20u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=10p ad=10p ps=41u pd=41u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 640 -710 0 0 {name=l45 lab=x1_mid}
C {lab_pin.sym} 600 -680 0 0 {name=l46 lab=vbpc}
C {lab_pin.sym} 640 -650 0 0 {name=l47 lab=x1}
C {lab_pin.sym} 640 -680 0 0 {name=l48 lab=vdda}
T {cascode of two unit lengths in one channel} 730 -690 0 0 0.2 0.2 {}
T {vbn line} 1120 -1180 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 1180 -1060 0 0 {name=RPVBN w=1u l=77u model=rppd body=vdda spiceprefix=X b=9 m=1}
C {lab_pin.sym} 1180 -1090 0 0 {name=l49 lab=vdda}
C {lab_pin.sym} 1180 -1030 0 0 {name=l50 lab=vbn_source}
T {unit degeneration 0.2 V} 1290 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -870 0 0 {name=MPVBN w=20u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=10p ad=10p ps=41u pd=41u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1200 -900 0 0 {name=l51 lab=vbn_source}
C {lab_pin.sym} 1160 -870 0 0 {name=l52 lab=vbp}
C {lab_pin.sym} 1200 -840 0 0 {name=l53 lab=vbn_mid}
C {lab_pin.sym} 1200 -870 0 0 {name=l54 lab=vdda}
T {unit main, long L for flicker} 1290 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -680 0 0 {name=MCVBN w=20u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=10p ad=10p ps=41u pd=41u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1200 -710 0 0 {name=l55 lab=vbn_mid}
C {lab_pin.sym} 1160 -680 0 0 {name=l56 lab=vbpc}
C {lab_pin.sym} 1200 -650 0 0 {name=l57 lab=vbn}
C {lab_pin.sym} 1200 -680 0 0 {name=l58 lab=vdda}
T {unit cascode} 1290 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 -490 0 0 {name=MNVBN w=20u l=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=10p ad=10p ps=41u pd=41u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1200 -520 0 0 {name=l59 lab=vbn}
C {lab_pin.sym} 1160 -490 0 0 {name=l60 lab=vbn}
C {lab_pin.sym} 1200 -460 0 0 {name=l61 lab=vbn_degen}
C {lab_pin.sym} 1200 -490 0 0 {name=l62 lab=vssa}
T {unit sink, long L for flicker} 1290 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1180 -300 0 0 {name=RNVBN w=1u l=38u model=rppd body=vssa spiceprefix=X b=9 m=1}
C {lab_pin.sym} 1180 -330 0 0 {name=l63 lab=vbn_degen}
C {lab_pin.sym} 1180 -270 0 0 {name=l64 lab=vssa}
T {unit degeneration 0.1 V} 1290 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1180 -110 0 0 {name=CVBN model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 1180 -140 0 0 {name=l65 lab=vbn}
C {lab_pin.sym} 1180 -80 0 0 {name=l66 lab=vssa}
T {decoupling} 1290 -120 0 0 0.2 0.2 {}
T {x2 sink and its reference} 1680 -1180 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 1740 -1060 0 0 {name=RPREF w=1u l=77u model=rppd body=vdda spiceprefix=X b=9 m=1}
C {lab_pin.sym} 1740 -1090 0 0 {name=l67 lab=vdda}
C {lab_pin.sym} 1740 -1030 0 0 {name=l68 lab=ref_source}
T {unit degeneration 0.2 V} 1850 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 -870 0 0 {name=MPREF w=20u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=10p ad=10p ps=41u pd=41u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1760 -900 0 0 {name=l69 lab=ref_source}
C {lab_pin.sym} 1720 -870 0 0 {name=l70 lab=vbp}
C {lab_pin.sym} 1760 -840 0 0 {name=l71 lab=ref_mid}
C {lab_pin.sym} 1760 -870 0 0 {name=l72 lab=vdda}
T {unit main, long L for flicker} 1850 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 -680 0 0 {name=MCREF w=20u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=10p ad=10p ps=41u pd=41u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1760 -710 0 0 {name=l73 lab=ref_mid}
C {lab_pin.sym} 1720 -680 0 0 {name=l74 lab=vbpc}
C {lab_pin.sym} 1760 -650 0 0 {name=l75 lab=vbnx}
C {lab_pin.sym} 1760 -680 0 0 {name=l76 lab=vdda}
T {unit cascode} 1850 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 -490 0 0 {name=MLVC w=20u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=10p ad=10p ps=41u pd=41u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1760 -520 0 0 {name=l77 lab=vbnx}
C {lab_pin.sym} 1720 -490 0 0 {name=l78 lab=vcg}
C {lab_pin.sym} 1760 -460 0 0 {name=l79 lab=ref_drain}
C {lab_pin.sym} 1760 -490 0 0 {name=l80 lab=vssa}
T {holds the reference drain at vref} 1850 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 -300 0 0 {name=MNREF w=20u l=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=10p ad=10p ps=41u pd=41u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1760 -330 0 0 {name=l81 lab=ref_drain}
C {lab_pin.sym} 1720 -300 0 0 {name=l82 lab=vbnx}
C {lab_pin.sym} 1760 -270 0 0 {name=l83 lab=ref_degen}
C {lab_pin.sym} 1760 -300 0 0 {name=l84 lab=vssa}
T {unit sink, long L for flicker} 1850 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1740 -110 0 0 {name=RNREF w=1u l=26.26u model=rppd body=vssa spiceprefix=X b=9 m=1}
C {lab_pin.sym} 1740 -140 0 0 {name=l85 lab=ref_degen}
C {lab_pin.sym} 1740 -80 0 0 {name=l86 lab=vssa}
T {degeneration 0.07 V: 0.1 V left the sink no room at code 011 under the fixed vlift} 1850 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1740 80 0 0 {name=CVBNX model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 1740 50 0 0 {name=l87 lab=vbnx}
C {lab_pin.sym} 1740 110 0 0 {name=l88 lab=vssa}
T {decoupling} 1850 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 270 0 0 {name=MNX2A w=20u l=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=10p ad=10p ps=41u pd=41u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1760 240 0 0 {name=l89 lab=x2}
C {lab_pin.sym} 1720 270 0 0 {name=l90 lab=vbnx}
C {lab_pin.sym} 1760 300 0 0 {name=l91 lab=x2_degen}
C {lab_pin.sym} 1760 270 0 0 {name=l92 lab=vssa}
T {unit sink, long L for flicker} 1850 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1740 460 0 0 {name=RNX2[1:0] w=1u l=26.85u model=rppd body=vssa spiceprefix=X b=9 m=1}
C {lab_pin.sym} 1740 430 0 0 {name=l93 lab=x2_degen}
C {lab_pin.sym} 1740 490 0 0 {name=l94 lab=vssa}
T {unit degeneration 0.07 V, 2.1% long: sinks 27 nA less, so b offsets the base currents that damp Q} 1850 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 650 0 0 {name=MNX2B w=20u l=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=10p ad=10p ps=41u pd=41u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1760 620 0 0 {name=l1001 lab=x2}
C {lab_pin.sym} 1720 650 0 0 {name=l1002 lab=vbnx}
C {lab_pin.sym} 1760 680 0 0 {name=l1003 lab=x2_degen}
C {lab_pin.sym} 1760 650 0 0 {name=l1004 lab=vssa}
T {unit sink, long L for flicker} 1850 640 0 0 0.2 0.2 {}
T {vref and reference cascode gate} 2240 -1180 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 2300 -1060 0 0 {name=RPVREF w=1u l=77u model=rppd body=vdda spiceprefix=X b=9 m=1}
C {lab_pin.sym} 2300 -1090 0 0 {name=l95 lab=vdda}
C {lab_pin.sym} 2300 -1030 0 0 {name=l96 lab=vref_source}
T {unit degeneration 0.2 V} 2410 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -870 0 0 {name=MPVREF w=20u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=10p ad=10p ps=41u pd=41u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2320 -900 0 0 {name=l97 lab=vref_source}
C {lab_pin.sym} 2280 -870 0 0 {name=l98 lab=vbp}
C {lab_pin.sym} 2320 -840 0 0 {name=l99 lab=vref_mid}
C {lab_pin.sym} 2320 -870 0 0 {name=l100 lab=vdda}
T {unit main, long L for flicker} 2410 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -680 0 0 {name=MCVREF w=20u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=10p ad=10p ps=41u pd=41u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2320 -710 0 0 {name=l101 lab=vref_mid}
C {lab_pin.sym} 2280 -680 0 0 {name=l102 lab=vbpc}
C {lab_pin.sym} 2320 -650 0 0 {name=l103 lab=vcg}
C {lab_pin.sym} 2320 -680 0 0 {name=l104 lab=vdda}
T {unit cascode} 2410 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -490 0 0 {name=MCG w=20u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=10p ad=10p ps=41u pd=41u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2320 -520 0 0 {name=l105 lab=vcg}
C {lab_pin.sym} 2280 -490 0 0 {name=l106 lab=vcg}
C {lab_pin.sym} 2320 -460 0 0 {name=l107 lab=vref}
C {lab_pin.sym} 2320 -490 0 0 {name=l108 lab=vssa}
T {replica of MLVC} 2410 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 -300 0 0 {name=RREF w=1u l=88u model=rppd body=vssa spiceprefix=X b=9 m=1}
C {lab_pin.sym} 2300 -330 0 0 {name=l109 lab=vref}
C {lab_pin.sym} 2300 -270 0 0 {name=l110 lab=ref_msb}
T {5.32 times RMAIN of ptat_bias: the string follows the trim, so vref is Io times 290 kohm at code 000 and holds at every code} 2410 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 -110 0 0 {name=CVCG model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 -140 0 0 {name=l111 lab=vcg}
C {lab_pin.sym} 2300 -80 0 0 {name=l112 lab=vssa}
T {decoupling} 2410 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 80 0 0 {name=CVREF model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 50 0 0 {name=l113 lab=vref}
C {lab_pin.sym} 2300 110 0 0 {name=l114 lab=vssa}
T {decoupling} 2410 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 270 0 0 {name=RRMSB w=1u l=77.98u model=rppd body=vssa spiceprefix=X b=3 m=1}
C {lab_pin.sym} 2300 240 0 0 {name=l1014 lab=ref_msb}
C {lab_pin.sym} 2300 300 0 0 {name=l1015 lab=ref_bit1}
T {5.32 times RMSB of ptat_bias} 2410 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 460 0 0 {name=RRBIT1 w=1u l=77.94u model=rppd body=vssa spiceprefix=X b=1 m=1}
C {lab_pin.sym} 2300 430 0 0 {name=l1018 lab=ref_bit1}
C {lab_pin.sym} 2300 490 0 0 {name=l1019 lab=ref_bit0}
T {5.32 times RBIT1 of ptat_bias} 2410 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 650 0 0 {name=RRBIT0 w=1u l=77.86u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 620 0 0 {name=l1022 lab=ref_bit0}
C {lab_pin.sym} 2300 680 0 0 {name=l1023 lab=vssa}
T {5.32 times RBIT0 of ptat_bias} 2410 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 840 0 0 {name=SRMSB w=4u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=2p ad=2p ps=9u pd=9u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2320 810 0 0 {name=l1026 lab=ref_msb}
C {lab_pin.sym} 2280 840 0 0 {name=l1027 lab=msb_gate}
C {lab_pin.sym} 2320 870 0 0 {name=l1028 lab=ref_bit1}
C {lab_pin.sym} 2320 840 0 0 {name=l1029 lab=vssa}
T {held on from vdda, source below 0.1 V} 2410 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1030 0 0 {name=SRBIT1 w=4u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2p ad=2p ps=9u pd=9u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2320 1000 0 0 {name=l1032 lab=ref_bit1}
C {lab_pin.sym} 2280 1030 0 0 {name=l1033 lab=trim1}
C {lab_pin.sym} 2320 1060 0 0 {name=l1034 lab=ref_bit0}
C {lab_pin.sym} 2320 1030 0 0 {name=l1035 lab=vssa}
T {gate on the pin, source below 30 mV} 2410 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1220 0 0 {name=SRBIT0 w=4u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2p ad=2p ps=9u pd=9u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2320 1190 0 0 {name=l1038 lab=ref_bit0}
C {lab_pin.sym} 2280 1220 0 0 {name=l1039 lab=trim0}
C {lab_pin.sym} 2320 1250 0 0 {name=l1040 lab=vssa}
C {lab_pin.sym} 2320 1220 0 0 {name=l1041 lab=vssa}
T {gate on the pin} 2410 1210 0 0 0.2 0.2 {}
T {vcas generator} 2800 -1180 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 2860 -1060 0 0 {name=RPFB w=1u l=77u model=rppd body=vdda spiceprefix=X b=9 m=1}
C {lab_pin.sym} 2860 -1090 0 0 {name=l401 lab=vdda}
C {lab_pin.sym} 2860 -1030 0 0 {name=l402 lab=fb_source}
T {unit degeneration 0.2 V} 2970 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2860 -870 0 0 {name=MPFB w=20u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=10p ad=10p ps=41u pd=41u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2880 -900 0 0 {name=l403 lab=fb_source}
C {lab_pin.sym} 2840 -870 0 0 {name=l404 lab=vbp}
C {lab_pin.sym} 2880 -840 0 0 {name=l405 lab=fb_mid}
C {lab_pin.sym} 2880 -870 0 0 {name=l406 lab=vdda}
T {unit main, long L for flicker} 2970 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2860 -680 0 0 {name=MCFB w=20u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=10p ad=10p ps=41u pd=41u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2880 -710 0 0 {name=l407 lab=fb_mid}
C {lab_pin.sym} 2840 -680 0 0 {name=l408 lab=vbpc}
C {lab_pin.sym} 2880 -650 0 0 {name=l409 lab=feed_bias}
C {lab_pin.sym} 2880 -680 0 0 {name=l410 lab=vdda}
T {unit cascode} 2970 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 -490 0 0 {name=MNFB w=20u l=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=10p ad=10p ps=41u pd=41u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2880 -520 0 0 {name=l411 lab=feed_bias}
C {lab_pin.sym} 2840 -490 0 0 {name=l412 lab=feed_bias}
C {lab_pin.sym} 2880 -460 0 0 {name=l413 lab=fb_degen}
C {lab_pin.sym} 2880 -490 0 0 {name=l414 lab=vssa}
T {own undecoupled line, so the feed follows the PTAT cell and not the slow vbn} 2970 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2860 -300 0 0 {name=RNFB w=1u l=38u model=rppd body=vssa spiceprefix=X b=9 m=1}
C {lab_pin.sym} 2860 -330 0 0 {name=l415 lab=fb_degen}
C {lab_pin.sym} 2860 -270 0 0 {name=l416 lab=vssa}
T {unit degeneration 0.1 V} 2970 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 -110 0 0 {name=MNFEED w=20u l=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=10p ad=10p ps=41u pd=41u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2880 -140 0 0 {name=l417 lab=feed_gate}
C {lab_pin.sym} 2840 -110 0 0 {name=l418 lab=feed_bias}
C {lab_pin.sym} 2880 -80 0 0 {name=l419 lab=feed_degen}
C {lab_pin.sym} 2880 -110 0 0 {name=l420 lab=vssa}
T {unit sink, long L for flicker} 2970 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2860 80 0 0 {name=RNFEED w=1u l=38u model=rppd body=vssa spiceprefix=X b=9 m=1}
C {lab_pin.sym} 2860 50 0 0 {name=l421 lab=feed_degen}
C {lab_pin.sym} 2860 110 0 0 {name=l422 lab=vssa}
T {unit degeneration 0.1 V} 2970 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2860 270 0 0 {name=MPFD w=20u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=10p ad=10p ps=41u pd=41u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2880 240 0 0 {name=l423 lab=vdda}
C {lab_pin.sym} 2840 270 0 0 {name=l424 lab=feed_gate}
C {lab_pin.sym} 2880 300 0 0 {name=l425 lab=feed_gate}
C {lab_pin.sym} 2880 270 0 0 {name=l426 lab=vdda}
T {low-drop feed mirror} 2970 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2860 460 0 0 {name=MPFM w=20u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=10p ad=10p ps=41u pd=41u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2880 430 0 0 {name=l427 lab=vdda}
C {lab_pin.sym} 2840 460 0 0 {name=l428 lab=feed_gate}
C {lab_pin.sym} 2880 490 0 0 {name=l429 lab=vcas}
C {lab_pin.sym} 2880 460 0 0 {name=l430 lab=vdda}
T {low-drop feed mirror, 0.2 V of drop left at slow_cold} 2970 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2860 650 0 0 {name=CFEED model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 2860 620 0 0 {name=l431 lab=feed_gate}
C {lab_pin.sym} 2860 680 0 0 {name=l432 lab=vdda}
T {slows the feed, so that vcas reaches its level only after the core's emitters rise at start-up} 2970 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2860 840 0 0 {name=MSU w=0.3u l=100u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2880 810 0 0 {name=l433 lab=vdda}
C {lab_pin.sym} 2840 840 0 0 {name=l434 lab=vssa}
C {lab_pin.sym} 2880 870 0 0 {name=l435 lab=vcas}
C {lab_pin.sym} 2880 840 0 0 {name=l436 lab=vdda}
T {start-up leak, 39 nA at slow_cold to 120 nA at fast_hot} 2970 830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2860 1030 0 0 {name=QCR model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 2880 1000 0 0 {name=l437 lab=vcas}
C {lab_pin.sym} 2840 1030 0 0 {name=l438 lab=vcas}
C {lab_pin.sym} 2880 1060 0 0 {name=l439 lab=casc_level}
C {lab_pin.sym} 2880 1030 0 0 {name=l440 lab=vssa}
T {replica of one QCC copy at Io, selft=0 below 0.1 K} 2970 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2860 1220 0 0 {name=QCAS model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 2880 1190 0 0 {name=l441 lab=casc_level}
C {lab_pin.sym} 2840 1220 0 0 {name=l442 lab=casc_level}
C {lab_pin.sym} 2880 1250 0 0 {name=l443 lab=stack_low}
C {lab_pin.sym} 2880 1220 0 0 {name=l444 lab=vssa}
T {VBE of the stack, selft=0 below 0.1 K} 2970 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2860 1410 0 0 {name=RCAS w=1u l=89.96u model=rppd body=vssa spiceprefix=X b=24 m=1}
C {lab_pin.sym} 2860 1380 0 0 {name=l445 lab=stack_low}
C {lab_pin.sym} 2860 1440 0 0 {name=l446 lab=cas_msb}
T {PTAT lift of the collectors, 13.6 times RMAIN of ptat_bias: the string follows the trim, so Io times it holds at every code} 2970 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2860 1600 0 0 {name=RCMSB w=1u l=88.58u model=rppd body=vssa spiceprefix=X b=8 m=1}
C {lab_pin.sym} 2860 1570 0 0 {name=l447 lab=cas_msb}
C {lab_pin.sym} 2860 1630 0 0 {name=l448 lab=cas_bit1}
T {13.6 times RMSB of ptat_bias} 2970 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2860 1790 0 0 {name=RCBIT1 w=1u l=79.36u model=rppd body=vssa spiceprefix=X b=4 m=1}
C {lab_pin.sym} 2860 1760 0 0 {name=l449 lab=cas_bit1}
C {lab_pin.sym} 2860 1820 0 0 {name=l450 lab=cas_bit0}
T {13.6 times RBIT1 of ptat_bias} 2970 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2860 1980 0 0 {name=RCBIT0 w=1u l=98.92u model=rppd body=vssa spiceprefix=X b=1 m=1}
C {lab_pin.sym} 2860 1950 0 0 {name=l451 lab=cas_bit0}
C {lab_pin.sym} 2860 2010 0 0 {name=l452 lab=vssa}
T {13.6 times RBIT0 of ptat_bias} 2970 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 2170 0 0 {name=SCMSB w=4u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=2p ad=2p ps=9u pd=9u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2880 2140 0 0 {name=l453 lab=cas_msb}
C {lab_pin.sym} 2840 2170 0 0 {name=l454 lab=msb_gate}
C {lab_pin.sym} 2880 2200 0 0 {name=l455 lab=cas_bit1}
C {lab_pin.sym} 2880 2170 0 0 {name=l456 lab=vssa}
T {held on from vdda, source up to 0.4 V} 2970 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 2360 0 0 {name=SCBIT1 w=4u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2p ad=2p ps=9u pd=9u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2880 2330 0 0 {name=l457 lab=cas_bit1}
C {lab_pin.sym} 2840 2360 0 0 {name=l458 lab=trim1}
C {lab_pin.sym} 2880 2390 0 0 {name=l459 lab=cas_bit0}
C {lab_pin.sym} 2880 2360 0 0 {name=l460 lab=vssa}
T {gate on the pin, source below 0.1 V} 2970 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 2550 0 0 {name=SCBIT0 w=4u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2p ad=2p ps=9u pd=9u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2880 2520 0 0 {name=l461 lab=cas_bit0}
C {lab_pin.sym} 2840 2550 0 0 {name=l462 lab=trim0}
C {lab_pin.sym} 2880 2580 0 0 {name=l463 lab=vssa}
C {lab_pin.sym} 2880 2550 0 0 {name=l464 lab=vssa}
T {gate on the pin} 2970 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2860 2740 0 0 {name=MMSBUP w=0.3u l=100u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2880 2710 0 0 {name=l465 lab=vdda}
C {lab_pin.sym} 2840 2740 0 0 {name=l466 lab=vssa}
C {lab_pin.sym} 2880 2770 0 0 {name=l467 lab=msb_gate}
C {lab_pin.sym} 2880 2740 0 0 {name=l468 lab=vdda}
T {weak pull-up, draws current only when trim2 is high} 2970 2730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 2930 0 0 {name=MMSBDN w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.5p ad=0.5p ps=3u pd=3u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2880 2900 0 0 {name=l469 lab=msb_gate}
C {lab_pin.sym} 2840 2930 0 0 {name=l470 lab=trim2}
C {lab_pin.sym} 2880 2960 0 0 {name=l471 lab=vssa}
C {lab_pin.sym} 2880 2930 0 0 {name=l472 lab=vssa}
T {overpowers the pull-up from 1.08 V} 2970 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2860 3120 0 0 {name=CVCAS model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 2860 3090 0 0 {name=l473 lab=vcas}
C {lab_pin.sym} 2860 3150 0 0 {name=l474 lab=vssa}
T {small, so vcas follows the feed within 1 us} 2970 3110 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2860 3310 0 0 {name=QCC[2:0] model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 2880 3280 0 0 {name=l475 lab=qcc_collector}
C {lab_pin.sym} 2840 3310 0 0 {name=l476 lab=vcas}
C {lab_pin.sym} 2880 3340 0 0 {name=l477 lab=ccol}
C {lab_pin.sym} 2880 3310 0 0 {name=l478 lab=vssa}
T {collector cascode, 1 uA per copy, no body effect, selft=0 below 0.1 K} 2970 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2860 3500 0 0 {name=RCC w=1u l=77u model=rppd body=vdda spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2860 3470 0 0 {name=l1101 lab=vdda}
C {lab_pin.sym} 2860 3530 0 0 {name=l1102 lab=qcc_collector}
T {20 kohm: takes up the supply while QCC charges the core at start-up, 73 mV at rest at fast_hot} 2970 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 3690 0 0 {name=MNPU w=40u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=20p ad=20p ps=81u pd=81u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2880 3660 0 0 {name=l1103 lab=vdda}
C {lab_pin.sym} 2840 3690 0 0 {name=l1104 lab=vdda}
C {lab_pin.sym} 2880 3720 0 0 {name=l1105 lab=vcas}
C {lab_pin.sym} 2880 3690 0 0 {name=l1106 lab=vssa}
T {start-up follower: holds vcas one VGS below vdda until the feed is live; at rest 1.1 nA at fast_hot, where VGS is 0.66 V against 0.96 V of threshold} 2970 3680 0 0 0.2 0.2 {}
T {vlift regulator} 3360 -1180 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 3420 -1060 0 0 {name=RPTAIL[1:0] w=1u l=77u model=rppd body=vdda spiceprefix=X b=9 m=1}
C {lab_pin.sym} 3420 -1090 0 0 {name=l151 lab=vdda}
C {lab_pin.sym} 3420 -1030 0 0 {name=l152 lab=tail_source}
T {unit degeneration 0.2 V} 3530 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3420 -870 0 0 {name=MPTAILA w=20u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=10p ad=10p ps=41u pd=41u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3440 -900 0 0 {name=l153 lab=tail_source}
C {lab_pin.sym} 3400 -870 0 0 {name=l154 lab=vbp}
C {lab_pin.sym} 3440 -840 0 0 {name=l155 lab=tail_mid}
C {lab_pin.sym} 3440 -870 0 0 {name=l156 lab=vdda}
T {unit main, long L for flicker} 3530 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 -870 0 0 {name=MPTAILB w=20u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=10p ad=10p ps=41u pd=41u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3820 -900 0 0 {name=l1005 lab=tail_source}
C {lab_pin.sym} 3780 -870 0 0 {name=l1006 lab=vbp}
C {lab_pin.sym} 3820 -840 0 0 {name=l1007 lab=tail_mid}
C {lab_pin.sym} 3820 -870 0 0 {name=l1008 lab=vdda}
T {unit main, long L for flicker} 3910 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3420 -680 0 0 {name=MCTAILA w=20u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=10p ad=10p ps=41u pd=41u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3440 -710 0 0 {name=l157 lab=tail_mid}
C {lab_pin.sym} 3400 -680 0 0 {name=l158 lab=vbpc}
C {lab_pin.sym} 3440 -650 0 0 {name=l159 lab=tail}
C {lab_pin.sym} 3440 -680 0 0 {name=l160 lab=vdda}
T {unit cascode} 3530 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 -680 0 0 {name=MCTAILB w=20u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=10p ad=10p ps=41u pd=41u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3820 -710 0 0 {name=l1009 lab=tail_mid}
C {lab_pin.sym} 3780 -680 0 0 {name=l1010 lab=vbpc}
C {lab_pin.sym} 3820 -650 0 0 {name=l1011 lab=tail}
C {lab_pin.sym} 3820 -680 0 0 {name=l1012 lab=vdda}
T {unit cascode} 3910 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3420 -490 0 0 {name=MA1 w=10u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=5p ad=5p ps=21u pd=21u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3440 -520 0 0 {name=l161 lab=tail}
C {lab_pin.sym} 3400 -490 0 0 {name=l162 lab=vlift_sense}
C {lab_pin.sym} 3440 -460 0 0 {name=l163 lab=amp_mirror}
C {lab_pin.sym} 3440 -490 0 0 {name=l164 lab=tail}
T {input pair} 3530 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3420 -300 0 0 {name=MA2 w=10u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=5p ad=5p ps=21u pd=21u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3440 -330 0 0 {name=l165 lab=tail}
C {lab_pin.sym} 3400 -300 0 0 {name=l166 lab=vref}
C {lab_pin.sym} 3440 -270 0 0 {name=l167 lab=amp_out}
C {lab_pin.sym} 3440 -300 0 0 {name=l168 lab=tail}
T {input pair} 3530 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3420 -110 0 0 {name=MA3 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1p ad=1p ps=5u pd=5u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3440 -140 0 0 {name=l169 lab=amp_mirror}
C {lab_pin.sym} 3400 -110 0 0 {name=l170 lab=amp_mirror}
C {lab_pin.sym} 3440 -80 0 0 {name=l171 lab=vssa}
C {lab_pin.sym} 3440 -110 0 0 {name=l172 lab=vssa}
T {mirror load, small for low capacitance} 3530 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3420 80 0 0 {name=MA4 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1p ad=1p ps=5u pd=5u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3440 50 0 0 {name=l173 lab=amp_out}
C {lab_pin.sym} 3400 80 0 0 {name=l174 lab=amp_mirror}
C {lab_pin.sym} 3440 110 0 0 {name=l175 lab=vssa}
C {lab_pin.sym} 3440 80 0 0 {name=l176 lab=vssa}
T {mirror load, small for low capacitance} 3530 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3420 270 0 0 {name=MSH w=4u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=2p ad=2p ps=9u pd=9u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3440 240 0 0 {name=l177 lab=vlift}
C {lab_pin.sym} 3400 270 0 0 {name=l178 lab=amp_out}
C {lab_pin.sym} 3440 300 0 0 {name=l179 lab=vssa}
C {lab_pin.sym} 3440 270 0 0 {name=l180 lab=vssa}
T {shunt sink of the lift current} 3530 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3420 460 0 0 {name=MZ w=0.3u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3440 430 0 0 {name=l181 lab=amp_out}
C {lab_pin.sym} 3400 460 0 0 {name=l182 lab=vcas}
C {lab_pin.sym} 3440 490 0 0 {name=l183 lab=comp}
C {lab_pin.sym} 3440 460 0 0 {name=l184 lab=vssa}
T {triode zero resistor with few fF} 3530 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3420 650 0 0 {name=CC model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 3420 620 0 0 {name=l185 lab=comp}
C {lab_pin.sym} 3420 680 0 0 {name=l186 lab=vssa}
T {compensation} 3530 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3420 840 0 0 {name=CLIFT[1:0] model=cap_cmim w=64.5u l=64.5u m=1 spiceprefix=X}
C {lab_pin.sym} 3420 810 0 0 {name=l187 lab=vlift}
C {lab_pin.sym} 3420 870 0 0 {name=l188 lab=vssa}
T {output capacitor: vlift carries only parasitics otherwise} 3530 830 0 0 0.2 0.2 {}
