Ilotra in a client deck

.include $ROOT/spice/ilotra_lpf.spice

* Supply and input common mode
Vdd vdd 0 {vdd}
Vcm cm 0 0.75

* Differential input through 1 kohm per pin
Vinp inp_source cm dc 0 ac 0.5
Vinn inn_source cm dc 0 ac 0.5 180
Rinp inp_source inp 1k
Rinn inn_source inn 1k

* Next stage: 100 kohm to 1.0 V through 1 kohm, with 2 pF
Vsense iout load_in 0
Rload_series load_in load 1k
Cload load 0 2p
Rload load reference 100k
Vreference reference 0 1.0

* Filter with its trim pins low
xfilter vdd 0 inp inn iout 0 0 0 ilotra_lpf

* Start the operating point on the three bias lines
.nodeset v(xfilter.vbp)={vdd-1.06} v(xfilter.xlpf.vbpc)={vdd-1.43} v(xfilter.xlpf.vbn)=0.74
.nodeset v(xfilter.vlift)=0.3 v(xfilter.xlpf.x2)=0.3 v(xfilter.a)=0.86 v(xfilter.xlpf.x1)=0.86
.nodeset v(xfilter.xlpf.b5)=0.9 v(xfilter.xlpf.c6)=1.13 v(xfilter.xlpf.h)=1.38 v(xfilter.xlpf.b)=1.41
.nodeset v(xfilter.xlpf.ccol)=1.43 v(xfilter.xlpf.vcas)=2.08 v(xfilter.xlpf.xcore.c4)=0.85 v(xfilter.xlpf.xcore.m9)=0.85

.save i(vsense)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
ac dec 100 1k 100Meg
let hout = i(vsense)
wrdata ac.txt hout
.endc
.end
