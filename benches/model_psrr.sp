Ilotra model: output current for a supply tone

.include $ROOT/benches/fixture.spice

Vsupply supply 0 dc {vdd} ac 1
Vvdig vdig 0 {vdig}
Vid vid 0 0
xdut vdda 0 vinp vinn iout trim2 trim1 trim0 ilotra_lpf

.save i(vsense)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 10 1k 1Meg
let hsupply = i(vsense)
wrdata model_psrr.txt hsupply
.endc
.end
