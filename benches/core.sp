Ilotra core alone: ac response from Iin to the Q6 collector current

* Io of every bench source
.param io=1u

* Lift level: Io in a copy of the lift regulator's reference resistor
Iref vdd_core lift_ref {io}
Xrref lift_ref 0 0 rppd w=1u l=111.5u m=1 b=9
Elift vlift 0 lift_ref 0 1

* Cascode line: Io down the stack of bias_sources at code 000, whose MSB resistor is shorted
Icas vdd_core vcas {io}
Xqcr vcas vcas casc_level 0 npn13G2 Nx=1 selft=0
Xqcas casc_level casc_level stack_low 0 npn13G2 Nx=8 selft=0
Xrcas stack_low cas_bit1 0 rppd w=1u l=89.96u m=1 b=24
Xrcbit1 cas_bit1 cas_bit0 0 rppd w=1u l=79.36u m=1 b=4
Xrcbit0 cas_bit0 0 0 rppd w=1u l=98.92u m=1 b=1

* Collector level: one copy of the collector cascode at Io
Xqcc vdd_core vcas ccol_ref 0 npn13G2 Nx=1 selft=0
Iqcc ccol_ref 0 {io}
Eccol ccol 0 ccol_ref 0 1

* Output level: the output mirror's input cascode at Io
Xm1 vdd_core vcas c6_ref 0 sg13_hv_nmos w=2u l=1u ng=1 m=1 as=1p ad=1p ps=5u pd=5u
Im1 c6_ref 0 {io}
Ec6 c6_level 0 c6_ref 0 1
Vc6 c6 c6_level 0

* Core sources
Ib vdd_core b {io}
Ih vdd_core h {io}
Ib5 vdd_core b5 {io}
Ix1 vdd_core x1 {0.5*io}
Ix2 x2 0 {2*io}
Iin a 0 dc {io} ac 1
Vsupply vdd_core 0 {vdd}

* The follower loop closes through afb
Vfollower a afb 0
xdut 0 vlift a afb b x1 h b5 x2 ccol c6 lpf_core

.save i(vc6)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 100 1k 100Meg
let hout = -i(vc6)
wrdata ac.txt hout
.endc
.end
