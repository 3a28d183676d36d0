v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpf_core: state space a = 0.5, b = 1, c = 1.5} 0 -1400 0 0 0.6 0.6 {}
T {every npn13G2 has selft=0: self-heating is below 0.1 K at 1 uA, and it stalls the solver at zero current} 0 -1240 0 0 0.2 0.2 {}
C {iopin.sym} 0 -1300 0 0 {name=p1 lab=vssa}
C {iopin.sym} 120 -1300 0 0 {name=p2 lab=vlift}
C {iopin.sym} 240 -1300 0 0 {name=p3 lab=a}
C {iopin.sym} 360 -1300 0 0 {name=p4 lab=afb}
C {iopin.sym} 480 -1300 0 0 {name=p5 lab=b}
C {iopin.sym} 600 -1300 0 0 {name=p6 lab=x1}
C {iopin.sym} 720 -1300 0 0 {name=p7 lab=h}
C {iopin.sym} 840 -1300 0 0 {name=p8 lab=b5}
C {iopin.sym} 960 -1300 0 0 {name=p9 lab=x2}
C {iopin.sym} 1080 -1300 0 0 {name=p10 lab=ccol}
C {iopin.sym} 1200 -1300 0 0 {name=p11 lab=c6}
T {Input loop} 0 -1180 0 0 0.5 0.5 {}
C {sg13g2_pr/npn13G2.sym} 60 -1060 0 0 {name=Q1[31:0] model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 80 -1090 0 0 {name=l1 lab=b}
C {lab_pin.sym} 40 -1060 0 0 {name=l2 lab=afb}
C {lab_pin.sym} 80 -1030 0 0 {name=l3 lab=vlift}
C {lab_pin.sym} 80 -1060 0 0 {name=l4 lab=vssa}
T {32 instances: the IS mismatch of Q1 to Q6 scales the DC gain} 170 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 60 -870 0 0 {name=Q2[31:0] model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 80 -900 0 0 {name=l5 lab=ccol}
C {lab_pin.sym} 40 -870 0 0 {name=l6 lab=b}
C {lab_pin.sym} 80 -840 0 0 {name=l7 lab=a}
C {lab_pin.sym} 80 -870 0 0 {name=l8 lab=vssa}
T {follower carrying Iin, 32 instances} 170 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 60 -680 0 0 {name=Q3[31:0] model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 80 -710 0 0 {name=l9 lab=ccol}
C {lab_pin.sym} 40 -680 0 0 {name=l10 lab=b}
C {lab_pin.sym} 80 -650 0 0 {name=l11 lab=x1}
C {lab_pin.sym} 80 -680 0 0 {name=l12 lab=vssa}
T {charges C1, 32 instances} 170 -690 0 0 0.2 0.2 {}
T {State coupling and output} 560 -1180 0 0 0.5 0.5 {}
C {sg13g2_pr/npn13G2.sym} 620 -1060 0 0 {name=Q4[31:0] model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 640 -1090 0 0 {name=l13 lab=c4}
C {lab_pin.sym} 600 -1060 0 0 {name=l14 lab=x1}
C {lab_pin.sym} 640 -1030 0 0 {name=l15 lab=x2}
C {lab_pin.sym} 640 -1060 0 0 {name=l16 lab=vssa}
T {couples x1 to x2, 32 instances} 730 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 620 -870 0 0 {name=Q5[7:0] model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 640 -900 0 0 {name=l17 lab=b5}
C {lab_pin.sym} 600 -870 0 0 {name=l18 lab=b5}
C {lab_pin.sym} 640 -840 0 0 {name=l19 lab=x2}
C {lab_pin.sym} 640 -870 0 0 {name=l20 lab=vssa}
T {output loop diode, 8 instances: each adds substrate capacitance at b5} 730 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 620 -680 0 0 {name=Q6[7:0] model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 640 -710 0 0 {name=l21 lab=c6}
C {lab_pin.sym} 600 -680 0 0 {name=l22 lab=b5}
C {lab_pin.sym} 640 -650 0 0 {name=l23 lab=vlift}
C {lab_pin.sym} 640 -680 0 0 {name=l24 lab=vssa}
T {output device, 8 instances: its collector-base capacitance carries b5 into c6} 730 -690 0 0 0.2 0.2 {}
T {Q7-Q10 loop} 1120 -1180 0 0 0.5 0.5 {}
C {sg13g2_pr/npn13G2.sym} 1180 -1060 0 0 {name=Q7[95:0] model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1200 -1090 0 0 {name=l25 lab=x1}
C {lab_pin.sym} 1160 -1060 0 0 {name=l26 lab=c4}
C {lab_pin.sym} 1200 -1030 0 0 {name=l27 lab=vlift}
C {lab_pin.sym} 1200 -1060 0 0 {name=l28 lab=vssa}
T {3 area units of 32 instances, sigma(c) 2.4%} 1290 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1180 -870 0 0 {name=Q8[63:0] model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1200 -900 0 0 {name=l29 lab=ccol}
C {lab_pin.sym} 1160 -870 0 0 {name=l30 lab=h}
C {lab_pin.sym} 1200 -840 0 0 {name=l31 lab=c4}
C {lab_pin.sym} 1200 -870 0 0 {name=l32 lab=vssa}
T {2 area units of 32 instances} 1290 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1180 -680 0 0 {name=Q9[63:0] model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1200 -710 0 0 {name=l33 lab=m9}
C {lab_pin.sym} 1160 -680 0 0 {name=l34 lab=m9}
C {lab_pin.sym} 1200 -650 0 0 {name=l35 lab=vlift}
C {lab_pin.sym} 1200 -680 0 0 {name=l36 lab=vssa}
T {2 area units of 32 instances} 1290 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1180 -490 0 0 {name=Q10[63:0] model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1200 -520 0 0 {name=l37 lab=h}
C {lab_pin.sym} 1160 -490 0 0 {name=l38 lab=h}
C {lab_pin.sym} 1200 -460 0 0 {name=l39 lab=m9}
C {lab_pin.sym} 1200 -490 0 0 {name=l40 lab=vssa}
T {2 area units of 32 instances} 1290 -500 0 0 0.2 0.2 {}
T {Capacitors} 1680 -1180 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cmim.sym} 1740 -1060 0 0 {name=C1[15:0] model=cap_cmim w=64.5u l=64.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1740 -1090 0 0 {name=l41 lab=x1}
C {lab_pin.sym} 1740 -1030 0 0 {name=l42 lab=vlift}
T {16 units of 6.25 pF, bottom plates on vlift} 1850 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1740 -870 0 0 {name=C2[15:0] model=cap_cmim w=64.5u l=64.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1740 -900 0 0 {name=l43 lab=x2}
C {lab_pin.sym} 1740 -840 0 0 {name=l44 lab=vlift}
T {16 units of 6.25 pF, bottom plates on vlift} 1850 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1740 -680 0 0 {name=C3 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 1740 -710 0 0 {name=l45 lab=b}
C {lab_pin.sym} 1740 -650 0 0 {name=l46 lab=vlift}
T {1.35 pF at b, follower margin near 85 deg} 1850 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1740 -490 0 0 {name=CBX model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 1740 -520 0 0 {name=l47 lab=b5}
C {lab_pin.sym} 1740 -460 0 0 {name=l48 lab=x2}
T {7.4 pF across Q5, so b5 follows x2 above 1 MHz; Q5 carries a constant Io and no signal} 1850 -500 0 0 0.2 0.2 {}
T {Dummy ring of C1 and C2} 1680 -380 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cmim.sym} 1740 -260 0 0 {name=CDE[15:0] model=cap_cmim w=64.5u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1740 -290 0 0 {name=l49 lab=vssa}
C {lab_pin.sym} 1740 -230 0 0 {name=l50 lab=vlift}
T {ends, top plates on vssa: with the sides and corners 24 pF that holds vlift above 1 MHz} 1850 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1740 -70 0 0 {name=CDS[7:0] model=cap_cmim w=10u l=64.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1740 -100 0 0 {name=l51 lab=vssa}
C {lab_pin.sym} 1740 -40 0 0 {name=l52 lab=vlift}
T {sides} 1850 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1740 120 0 0 {name=CDC[3:0] model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1740 90 0 0 {name=l53 lab=vssa}
C {lab_pin.sym} 1740 150 0 0 {name=l54 lab=vlift}
T {corners} 1850 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1740 310 0 0 {name=CDEC[1:0] model=cap_cmim w=64.5u l=64.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1740 280 0 0 {name=l55 lab=vssa}
C {lab_pin.sym} 1740 340 0 0 {name=l56 lab=vlift}
T {12.5 pF more on vlift, within the MIM area that MIM.gR recommends} 1850 300 0 0 0.2 0.2 {}
