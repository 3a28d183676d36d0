v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vi_input} 0 -1400 0 0 0.6 0.6 {}
C {iopin.sym} 0 -1300 0 0 {name=p1 lab=vdda}
C {iopin.sym} 120 -1300 0 0 {name=p2 lab=vssa}
C {ipin.sym} 240 -1300 0 0 {name=p3 lab=vinp}
C {ipin.sym} 360 -1300 0 0 {name=p4 lab=vinn}
C {ipin.sym} 480 -1300 0 0 {name=p5 lab=vbp}
C {ipin.sym} 600 -1300 0 0 {name=p6 lab=vbpc}
C {ipin.sym} 720 -1300 0 0 {name=p7 lab=vbn}
C {opin.sym} 840 -1300 0 0 {name=p8 lab=a}
C {sg13g2_pr/rppd.sym} 0 -800 0 0 {name=R1 w=1u l=77u model=rppd body=vdda spiceprefix=X b=9 m=1}
C {lab_pin.sym} 0 -830 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} 0 -770 0 0 {name=l2 lab=tp1}
T {PMOS unit: 0.2 V degeneration} 110 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -680 0 0 {name=M1 w=20u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=10p ad=10p ps=41u pd=41u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 0 -710 0 0 {name=l3 lab=tp1}
C {lab_pin.sym} -40 -680 0 0 {name=l4 lab=vbp}
C {lab_pin.sym} 0 -650 0 0 {name=l5 lab=tp2}
C {lab_pin.sym} 0 -680 0 0 {name=l6 lab=vdda}
T {PMOS unit: 1 uA split tail} 90 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -580 0 0 {name=M3 w=20u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=10p ad=10p ps=41u pd=41u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 0 -610 0 0 {name=l7 lab=tp2}
C {lab_pin.sym} -40 -580 0 0 {name=l8 lab=vbpc}
C {lab_pin.sym} 0 -550 0 0 {name=l9 lab=sp}
C {lab_pin.sym} 0 -580 0 0 {name=l10 lab=vdda}
T {PMOS unit cascode} 90 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -800 0 0 {name=R2 w=1u l=77u model=rppd body=vdda spiceprefix=X b=9 m=1}
C {lab_pin.sym} 700 -830 0 0 {name=l11 lab=vdda}
C {lab_pin.sym} 700 -770 0 0 {name=l12 lab=tn1}
T {PMOS unit: 0.2 V degeneration} 810 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -680 0 0 {name=M2 w=20u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=10p ad=10p ps=41u pd=41u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 700 -710 0 0 {name=l13 lab=tn1}
C {lab_pin.sym} 660 -680 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 700 -650 0 0 {name=l15 lab=tn2}
C {lab_pin.sym} 700 -680 0 0 {name=l16 lab=vdda}
T {PMOS unit: 1 uA split tail} 790 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -580 0 0 {name=M4 w=20u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=10p ad=10p ps=41u pd=41u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 700 -610 0 0 {name=l17 lab=tn2}
C {lab_pin.sym} 660 -580 0 0 {name=l18 lab=vbpc}
C {lab_pin.sym} 700 -550 0 0 {name=l19 lab=sn}
C {lab_pin.sym} 700 -580 0 0 {name=l20 lab=vdda}
T {PMOS unit cascode} 790 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 80 -460 0 0 {name=R3 w=1u l=96u model=rppd body=sp spiceprefix=X b=19 m=1}
C {lab_pin.sym} 80 -490 0 0 {name=l21 lab=sp}
C {lab_pin.sym} 80 -430 0 0 {name=l22 lab=rm}
T {502k: two make R = 1 Mohm, Gm = 2/R} 190 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 330 -460 0 0 {name=R4 w=1u l=96u model=rppd body=sn spiceprefix=X b=19 m=1}
C {lab_pin.sym} 330 -490 0 0 {name=l23 lab=rm}
C {lab_pin.sym} 330 -430 0 0 {name=l24 lab=sn}
T {502k half of R} 440 -470 0 0 0.2 0.2 {}
T {Tie the wells of R3 and R4 to sp and sn, not vdda, so that their capacitance does not put vdda ripple into the sources.} 80 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -460 0 0 {name=M10 w=0.3u l=50u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.15p ad=0.15p ps=1.6u pd=1.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 -490 0 0 {name=l51 lab=rm}
C {lab_pin.sym} 1080 -460 0 0 {name=l52 lab=vbn}
C {lab_pin.sym} 1120 -430 0 0 {name=l53 lab=vssa}
C {lab_pin.sym} 1120 -460 0 0 {name=l54 lab=vssa}
T {0.3u/50u on vbn: 4.2 nA at slow_cold to 9.1 nA at fast_hot, shared by both sides, so iout does not move} 1210 -470 0 0 0.2 0.2 {}
T {M10 gives rm a DC path of its own. Without it sp, rm and sn are held only by gmin while M3 to M6 are off, and ngspice's operating point stops on a singular matrix at rm or inside R3.} 1100 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -340 0 0 {name=M5 w=20u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=10p ad=10p ps=41u pd=41u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 0 -370 0 0 {name=l25 lab=sp}
C {lab_pin.sym} -40 -340 0 0 {name=l26 lab=vinp}
C {lab_pin.sym} 0 -310 0 0 {name=l27 lab=a}
C {lab_pin.sym} 0 -340 0 0 {name=l28 lab=sp}
T {20u/2u: 1/gm << R, VSG sets the CM window} 90 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -340 0 0 {name=M6 w=20u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=10p ad=10p ps=41u pd=41u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 700 -370 0 0 {name=l29 lab=sn}
C {lab_pin.sym} 660 -340 0 0 {name=l30 lab=vinn}
C {lab_pin.sym} 700 -310 0 0 {name=l31 lab=dn}
C {lab_pin.sym} 700 -340 0 0 {name=l32 lab=sn}
T {20u/2u: 1/gm << R, VSG sets the CM window} 790 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 -200 0 0 {name=M7 w=20u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=10p ad=10p ps=41u pd=41u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 700 -230 0 0 {name=l33 lab=dn}
C {lab_pin.sym} 660 -200 0 0 {name=l34 lab=dn}
C {lab_pin.sym} 700 -170 0 0 {name=l35 lab=m7}
C {lab_pin.sym} 700 -200 0 0 {name=l36 lab=vssa}
T {20u/2u: fast, cancels tail ripple at 1 MHz} 790 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -100 0 0 {name=R7 w=1u l=38u model=rppd body=vssa spiceprefix=X b=9 m=1}
C {lab_pin.sym} 700 -130 0 0 {name=l37 lab=m7}
C {lab_pin.sym} 700 -70 0 0 {name=l38 lab=vssa}
T {0.1 V degeneration} 810 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -200 0 0 {name=M8 w=20u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=10p ad=10p ps=41u pd=41u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 -230 0 0 {name=l39 lab=a}
C {lab_pin.sym} 300 -200 0 0 {name=l40 lab=dn}
C {lab_pin.sym} 340 -170 0 0 {name=l41 lab=m8}
C {lab_pin.sym} 340 -200 0 0 {name=l42 lab=vssa}
T {20u/2u: matches M7} 430 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 -100 0 0 {name=R8 w=1u l=38u model=rppd body=vssa spiceprefix=X b=9 m=1}
C {lab_pin.sym} 340 -130 0 0 {name=l43 lab=m8}
C {lab_pin.sym} 340 -70 0 0 {name=l44 lab=vssa}
T {0.1 V degeneration} 450 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 -200 0 0 {name=M9 w=20u l=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=10p ad=10p ps=41u pd=41u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 0 -230 0 0 {name=l45 lab=a}
C {lab_pin.sym} -40 -200 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} 0 -170 0 0 {name=l47 lab=m9}
C {lab_pin.sym} 0 -200 0 0 {name=l48 lab=vssa}
T {NMOS unit: Io sink} 90 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R9 w=1u l=38u model=rppd body=vssa spiceprefix=X b=9 m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l49 lab=m9}
C {lab_pin.sym} 0 -70 0 0 {name=l50 lab=vssa}
T {NMOS unit: 0.1 V degeneration} 110 -110 0 0 0.2 0.2 {}
