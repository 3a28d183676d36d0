Ilotra model: lpf_core operating point at Io = 1 uA

* Bias sources of the core, as in the core bench
.param io=1u
.param vlift_level={vdd < 2.4 ? 0.262 : vdd > 2.6 ? 0.351 : 0.290}
.param ccol_level={vdd < 2.4 ? 1.355 : vdd > 2.6 ? 1.509 : 1.420}
.param c6_level={vdd < 2.4 ? 1.065 : vdd > 2.6 ? 1.200 : 1.136}
Vlift vlift 0 {vlift_level}
Vccol ccol 0 {ccol_level}
Vc6 c6 0 {c6_level}
Ib vdd_core b {io}
Ih vdd_core h {io}
Ib5 vdd_core b5 {io}
Ix1 vdd_core x1 {0.5*io}
Ix2 x2 0 {2*io}
Iin a 0 {io}
Vsupply vdd_core 0 {vdd}
Vfollower a afb 0
xdut 0 vlift a afb b x1 h b5 x2 ccol c6 lpf_core

.options savecurrents

.control
set num_threads=1
set filetype=ascii
op
write model_core.raw
.endc
.end
