Ilotra bias start-up after a supply ramp

.include $ROOT/benches/fixture.spice

* vdda ramps in 10 us through the fixture's Vramp, and vdig follows 20 us later
Vsupply supply 0 {vdd}
Vvdig vdig 0 dc {vdig} pwl(0 0 30u 0 31u {vdig})
Vid vid 0 0
xdut vdda 0 vinp vinn iout trim2 trim1 trim0 ilotra_lpf

.save v(xdut.xlpf.xptat.ptat_r) i(vsense)

* Step at most 10 ns: the core wakes up sharply near 19 us at tt, and longer steps stopped there.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Record the live bias and output current at the operating point
op
let live = v(xdut.xlpf.xptat.ptat_r)
let live_output = i(vsense)
echo "live live_output" > startup_live.txt
echo "$&live $&live_output" >> startup_live.txt

* Ramp from every node at zero, without the start from the fixture's ramp
alterparam start_from_ramp = 0
alterparam ramp_on = 1
reset
tran 10n 150u 0 10n uic
let bias = v(xdut.xlpf.xptat.ptat_r)
let output = i(vsense)
wrdata startup.txt bias output
.endc
.end
