Ilotra ac response from vid to iout

.include $ROOT/benches/fixture.spice

Vsupply supply 0 {vdd}
Vvdig vdig 0 {vdig}
Vid vid 0 dc 0 ac 1
xdut vdda 0 vinp vinn iout trim2 trim1 trim0 ilotra_lpf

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
