Ilotra PTAT self-bias loop gain

.include $ROOT/benches/fixture.spice
.param dut_open=1

Vsupply supply 0 {vdd}
Vvdig vdig 0 {vdig}
Vid vid 0 0
xdut vdda 0 vinp vinn iout trim2 trim1 trim0 pref vbp a a vlift vlift ilotra_lpf_open

* Tian probe between the reference diode's drain and the gate line
Vptat pref vbp dc 0 ac 0
Iptat 0 vbp dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
alter vptat acmag=1
ac dec 20 1 1G
let vy = v(vbp)
let iprobe = i(vptat)
wrdata ptat_voltage.txt vy iprobe
alter vptat acmag=0
alter iptat acmag=1
ac dec 20 1 1G
let vy = v(vbp)
wrdata ptat_current.txt vy
.endc
.end
