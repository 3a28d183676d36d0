v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {out_mirror} 0 -1400 0 0 0.6 0.6 {}
C {iopin.sym} 0 -1300 0 0 {name=p1 lab=vdda}
C {iopin.sym} 120 -1300 0 0 {name=p2 lab=vssa}
C {iopin.sym} 240 -1300 0 0 {name=p3 lab=c6}
C {ipin.sym} 360 -1300 0 0 {name=p4 lab=vcas}
C {ipin.sym} 480 -1300 0 0 {name=p5 lab=vbpc}
C {opin.sym} 600 -1300 0 0 {name=p6 lab=iout}
T {Use two units a side, because one unit under vbpc cannot carry 2.3 uA.} 0 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -700 0 0 {name=R1 w=1u l=77u model=rppd body=vdda spiceprefix=X b=19 m=1}
C {lab_pin.sym} 0 -730 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} 0 -670 0 0 {name=l2 lab=s1}
T {two unit lengths: 0.2 V of degeneration at Io/2} 110 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -580 0 0 {name=M2 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=2p ad=2p ps=9u pd=9u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 0 -610 0 0 {name=l3 lab=s1}
C {lab_pin.sym} -40 -580 0 0 {name=l4 lab=d}
C {lab_pin.sym} 0 -550 0 0 {name=l5 lab=m1}
C {lab_pin.sym} 0 -580 0 0 {name=l6 lab=s1}
T {4u/2u, well on its own source: no body effect, so d stays up under the 0.2 V drop and M1 keeps its room at slow_cold} 90 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -480 0 0 {name=M4 w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=2p ad=2p ps=9u pd=9u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 0 -510 0 0 {name=l7 lab=m1}
C {lab_pin.sym} -40 -480 0 0 {name=l8 lab=vbpc}
C {lab_pin.sym} 0 -450 0 0 {name=l9 lab=d}
C {lab_pin.sym} 0 -480 0 0 {name=l10 lab=vdda}
T {4u/1u: VSG keeps it saturated under d at fast_hot, small drain cap against vdda ripple} 90 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 330 -700 0 0 {name=R2 w=1u l=77u model=rppd body=vdda spiceprefix=X b=19 m=1}
C {lab_pin.sym} 330 -730 0 0 {name=l11 lab=vdda}
C {lab_pin.sym} 330 -670 0 0 {name=l12 lab=s2}
T {two unit lengths: 0.2 V of degeneration at Io/2} 440 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 310 -580 0 0 {name=M3 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=2p ad=2p ps=9u pd=9u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 330 -610 0 0 {name=l13 lab=s2}
C {lab_pin.sym} 290 -580 0 0 {name=l14 lab=d}
C {lab_pin.sym} 330 -550 0 0 {name=l15 lab=m2}
C {lab_pin.sym} 330 -580 0 0 {name=l16 lab=s2}
T {4u/2u, well on its own source: no body effect, so d stays up under the 0.2 V drop and M1 keeps its room at slow_cold} 420 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 310 -480 0 0 {name=M5 w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=2p ad=2p ps=9u pd=9u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 330 -510 0 0 {name=l17 lab=m2}
C {lab_pin.sym} 290 -480 0 0 {name=l18 lab=vbpc}
C {lab_pin.sym} 330 -450 0 0 {name=l19 lab=d}
C {lab_pin.sym} 330 -480 0 0 {name=l20 lab=vdda}
T {4u/1u: VSG keeps it saturated under d at fast_hot, small drain cap against vdda ripple} 420 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -700 0 0 {name=R3 w=1u l=77u model=rppd body=vdda spiceprefix=X b=19 m=1}
C {lab_pin.sym} 700 -730 0 0 {name=l21 lab=vdda}
C {lab_pin.sym} 700 -670 0 0 {name=l22 lab=s3}
T {two unit lengths: 0.2 V of degeneration at Io/2} 810 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -580 0 0 {name=M6 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=2p ad=2p ps=9u pd=9u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 700 -610 0 0 {name=l23 lab=s3}
C {lab_pin.sym} 660 -580 0 0 {name=l24 lab=d}
C {lab_pin.sym} 700 -550 0 0 {name=l25 lab=m3}
C {lab_pin.sym} 700 -580 0 0 {name=l26 lab=s3}
T {4u/2u, well on its own source: no body effect, so d stays up under the 0.2 V drop and M1 keeps its room at slow_cold} 790 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -480 0 0 {name=M8 w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=2p ad=2p ps=9u pd=9u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 700 -510 0 0 {name=l27 lab=m3}
C {lab_pin.sym} 660 -480 0 0 {name=l28 lab=vbpc}
C {lab_pin.sym} 700 -450 0 0 {name=l29 lab=iout}
C {lab_pin.sym} 700 -480 0 0 {name=l30 lab=vdda}
T {4u/1u: VSG keeps it saturated under d at fast_hot, small drain cap against vdda ripple} 790 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1030 -700 0 0 {name=R4 w=1u l=77u model=rppd body=vdda spiceprefix=X b=19 m=1}
C {lab_pin.sym} 1030 -730 0 0 {name=l31 lab=vdda}
C {lab_pin.sym} 1030 -670 0 0 {name=l32 lab=s4}
T {two unit lengths: 0.2 V of degeneration at Io/2} 1140 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1010 -580 0 0 {name=M7 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=2p ad=2p ps=9u pd=9u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1030 -610 0 0 {name=l33 lab=s4}
C {lab_pin.sym} 990 -580 0 0 {name=l34 lab=d}
C {lab_pin.sym} 1030 -550 0 0 {name=l35 lab=m4}
C {lab_pin.sym} 1030 -580 0 0 {name=l36 lab=s4}
T {4u/2u, well on its own source: no body effect, so d stays up under the 0.2 V drop and M1 keeps its room at slow_cold} 1120 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1010 -480 0 0 {name=M9 w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=2p ad=2p ps=9u pd=9u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1030 -510 0 0 {name=l37 lab=m4}
C {lab_pin.sym} 990 -480 0 0 {name=l38 lab=vbpc}
C {lab_pin.sym} 1030 -450 0 0 {name=l39 lab=iout}
C {lab_pin.sym} 1030 -480 0 0 {name=l40 lab=vdda}
T {4u/1u: VSG keeps it saturated under d at fast_hot, small drain cap against vdda ripple} 1120 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 -300 0 0 {name=M1 w=0.5u l=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.25p ad=0.25p ps=2u pd=2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 0 -330 0 0 {name=l41 lab=d}
C {lab_pin.sym} -40 -300 0 0 {name=l42 lab=vcas}
C {lab_pin.sym} 0 -270 0 0 {name=l43 lab=c6}
C {lab_pin.sym} 0 -300 0 0 {name=l44 lab=vssa}
T {0.5u/5u: high VGS gives M1 its room under d at slow_cold and leaves Q6 0.40 to 0.57 V of VCE, low cap on d} 90 -310 0 0 0.2 0.2 {}
