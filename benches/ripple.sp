Ilotra output ripple for a 50 mV supply tone

.include $ROOT/benches/fixture.spice

.param ripple_frequency=10k
Vsupply supply 0 dc {vdd} sin({vdd} 0.05 {ripple_frequency})
Vvdig vdig 0 {vdig}
Vid vid 0 0
xdut vdda 0 vinp vinn iout trim2 trim1 trim0 ilotra_lpf

.save i(vsense)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Run the 10 kHz tone: 150 us of settling and five periods
tran 100n 650u 0 250n
let iload = i(vsense)
wrdata ripple_10k_pct.txt iload

* Run the 1 MHz tone: 30 us of settling and five periods
alterparam ripple_frequency = 1Meg
reset
tran 1n 35u 0 5n
let iload = i(vsense)
wrdata ripple_1m_pct.txt iload
.endc
.end
