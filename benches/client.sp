Ilotra in a client deck

.include $ROOT/spice/ilotra_lpf.spice

* Supply and input common mode
* The supply ramps from 0 V for the start; the operating point takes the dc value.
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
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

.save i(vsense)

* Start from the supply ramp as the README gives it
* start_lines 2 ramps, writes every node with wrnodev and runs a copy of this deck with those values
* as .nodeset lines and start_lines at 3. signoff names every deck run.sp, so the copy is made from
* that file.
.param start_lines=2
.csparam start_mode={start_lines}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

if start_mode = 2
  stop when time > 59u
  tran 50n 60u uic
  wrnodev ramp_end.ic
  shell python3 $ROOT/benches/ramp_start.py
  shell ngspice -b ramp_started.sp
  quit
end

op
ac dec 100 1k 100Meg
let hout = i(vsense)
wrdata ac.txt hout
.endc
.end
