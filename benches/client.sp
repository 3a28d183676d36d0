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
.nodeset v(xfilter.vbp)={vdd-1.06} v(xfilter.xlpf.vbpc)={vdd-1.25} v(xfilter.xlpf.vbn)=0.74

.save i(vsense)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
ac dec 100 1k 1Meg
let hout = i(vsense)
wrdata ac.txt hout
.endc
.end
