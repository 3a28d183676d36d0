* Ilotra top level

* Blocks with loop-break ports
* The stability benches insert a probe between each pair:
* pref-vbp (PTAT self-bias), afb-a (core follower), vlift_sense-vlift (lift regulator).
.subckt ilotra_lpf_open vdda vssa vinp vinn iout trim2 trim1 trim0 pref vbp afb a vlift_sense vlift
xptat vdda vssa trim2 trim1 trim0 pref vbp vbpc ptat_bias
xbias vdda vssa vbp vbpc vbn vcas vlift vlift_sense b x1 h b5 x2 ccol trim2 trim1 trim0 bias_sources
xinput vdda vssa vinp vinn vbp vbpc vbn a vi_input
xcore vssa vlift a afb b x1 h b5 x2 ccol c6 lpf_core
xout vdda vssa c6 vcas vbpc iout out_mirror
.ends ilotra_lpf_open

* Filter with its loops closed
.subckt ilotra_lpf vdda vssa vinp vinn iout trim2 trim1 trim0
xlpf vdda vssa vinp vinn iout trim2 trim1 trim0 vbp vbp a a vlift vlift ilotra_lpf_open
.ends ilotra_lpf
