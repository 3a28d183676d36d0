* lpf_core fragment for the model bench tests
.subckt lpf_core vssa vlift a afb b x1 h b5 x2 ccol c6
X0 vlift vlift cap_cmim l=10u w=64.5u
X2 x1 vlift cap_cmim l=64.5u w=64.5u
X6 vlift x2 cap_cmim l=64.5u
+ w=64.5u
Cw10 a x1 9.5274e-16
XCBX b5 x2 cap_cmim w=70u l=70u
X61 x1 c4 vlift vssa npn13g2 nx=1 selft=0
X70 ccol b x1 vssa npn13g2 nx=1 selft=0
X71 ccol b x1 vssa npn13g2 nx=1 selft=0
X80 c4 x1 x2 vssa npn13g2 nx=1 selft=0
.ends
