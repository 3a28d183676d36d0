* core netlist with two state capacitors and a parasitic
.include "elsewhere.spice"
.subckt lpf_core vssa vlift a afb b x1 h b5 x2 ccol c6
XQ1 b afb vlift vssa npn13G2 Nx=1 selft=0
X1 x1 vlift cap_cmim l=64.5u w=64.5u
X2 x2 vlift cap_cmim l=64.5u w=64.5u
Cw1 x1 c4 1.5e-14
.ends
