* netlist without the core
.subckt vi_input vdda vssa vinp vinn vbp vbpc vbn a
.ends
