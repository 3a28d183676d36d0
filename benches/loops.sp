Ilotra follower and lift loop margins

.include $ROOT/benches/fixture.spice
.param dut_open=1

Vsupply supply 0 {vdd}
Vvdig vdig 0 {vdig}
Vid vid 0 0
xdut vdda 0 vinp vinn iout trim2 trim1 trim0 vbp vbp afb a lift_sense vlift ilotra_lpf_open

* Tian probes: series source from the loop's output side, current into its input side
Vfollower a afb dc 0 ac 0
Ifollower 0 afb dc 0 ac 0
Vlift vlift lift_sense dc 0 ac 0
Ilift 0 lift_sense dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* Break the follower loop
alter vfollower acmag=1
ac dec 20 100 1G
let vy = v(afb)
let iprobe = i(vfollower)
wrdata follower_voltage.txt vy iprobe
alter vfollower acmag=0
alter ifollower acmag=1
ac dec 20 100 1G
let vy = v(afb)
wrdata follower_current.txt vy
alter ifollower acmag=0

* Break the lift regulator loop
alter vlift acmag=1
ac dec 20 100 1G
let vy = v(lift_sense)
let iprobe = i(vlift)
wrdata lift_voltage.txt vy iprobe
alter vlift acmag=0
alter ilift acmag=1
ac dec 20 100 1G
let vy = v(lift_sense)
wrdata lift_current.txt vy
.endc
.end
