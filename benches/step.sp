Ilotra small-signal step after a supply ramp

.include $ROOT/benches/fixture.spice

* Step on vid once the filter has settled after the ramp
* The bench solves no operating point, so it measures fo and Q where ngspice's DC solution fails.
* 20 mV of vid moves the output by 3 to 4% of Io, small enough for the response to stay linear.
* The output also rings at fo after the ramp. A step at 120 us met up to 0.42 nA of that ringing
* at tt, more than the 1% of the step's change that the measurement allows, and one at 150 us
* meets at most 0.04 nA.
.param step_time=150u step_size=20m step_rise=100n record_end=250u
Vsupply supply 0 {vdd}
Vvdig vdig 0 {vdig}
Vid vid 0 dc 0 pwl(0 0 {step_time} 0 {step_time + step_rise} {step_size})
xdut vdda 0 vinp vinn iout trim2 trim1 trim0 ilotra_lpf
.csparam step_time={step_time} step_size={step_size} record_end={record_end}

.save i(vsense)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Record the step for the measurement
echo "step_time step_size" > step_setup.txt
echo "$&step_time $&step_size" >> step_setup.txt

* Ramp from every node at zero, without the start from the fixture's ramp
alterparam start_from_ramp = 0
alterparam ramp_on = 1
reset
tran 50n $&record_end 0 50n uic
let output = i(vsense)
wrdata step.txt output
.endc
.end
