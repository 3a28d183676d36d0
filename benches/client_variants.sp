Ilotra client deck variants

.include $ROOT/spice/ilotra_lpf.spice

* Variant from signoff's at settings
* A supply_ohm or trim_ohm of 0 ties the supply or the trim pins straight. A controlled_inputs of 1
* drives both input pins from one differential source. A start_lines of 1 adds the README's fifteen
* start lines, and 2 starts from the end of a supply ramp as the README describes: the deck ramps the
* supply, writes every node with wrnodev, and runs a copy of itself with those values as .nodeset
* lines and start_lines at 3.

* Supply
* The ramp start's transient uses the pwl ramp from 0 V; every operating point takes the dc value.
.if (supply_ohm == 0)
Vdd vdda 0 dc {vdd} pwl(0 0 10u {vdd})
.else
Vdd vdd_source 0 dc {vdd} pwl(0 0 10u {vdd})
Rsupply vdd_source vdda {supply_ohm}
.endif

* Differential input through 1 kohm per pin
Vcm cm 0 0.75
.if (controlled_inputs == 0)
Vinp inp_source cm dc 0 ac 0.5
Vinn inn_source cm dc 0 ac 0.5 180
.else
Vid id 0 dc 0 ac 1
Einp inp_source cm id 0 {0.5 * controlled_inputs}
Einn inn_source cm id 0 {-0.5 * controlled_inputs}
.endif
Rinp inp_source inp 1k
Rinn inn_source inn 1k

* Trim pins
.if (trim_ohm == 0)
xfilter vdda 0 inp inn iout 0 0 0 ilotra_lpf
.else
xfilter vdda 0 inp inn iout trim2 trim1 trim0 ilotra_lpf
Rtrim2 trim2 0 {trim_ohm}
Rtrim1 trim1 0 {trim_ohm}
Rtrim0 trim0 0 {trim_ohm}
.endif

* Next stage: 100 kohm to 1.0 V through 1 kohm, with 2 pF
Vsense iout load_in 0
Rload_series load_in load 1k
Cload load 0 2p
Rload load reference 100k
Vreference reference 0 1.0

* Start lines of the README
.param start = {start_lines}
.if (start == 1)
.nodeset v(xfilter.vbp)={vdd-1.06} v(xfilter.xlpf.vbpc)={vdd-1.43} v(xfilter.xlpf.vbn)=0.74
.nodeset v(xfilter.vlift)=0.3 v(xfilter.xlpf.x2)=0.3 v(xfilter.a)=0.86 v(xfilter.xlpf.x1)=0.86
.nodeset v(xfilter.xlpf.b5)=0.9 v(xfilter.xlpf.c6)=1.13 v(xfilter.xlpf.h)=1.38 v(xfilter.xlpf.b)=1.41
.nodeset v(xfilter.xlpf.ccol)=1.43 v(xfilter.xlpf.vcas)=2.08 v(xfilter.xlpf.xcore.c4)=0.85 v(xfilter.xlpf.xcore.m9)=0.85
.endif

.save i(vsense) v(xfilter.vlift) @n.xfilter.xlpf.xptat.xmb.nsg13_hv_pmos[ids]

.csparam start_mode={start_lines}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Ramp start
* signoff names every deck run.sp, so the copy is made from that file.
if start_mode = 2
  stop when time > 59u
  tran 50n 60u uic
  wrnodev ramp_end.ic
  shell python3 $ROOT/benches/ramp_start.py
  shell ngspice -b ramp_started.sp
  quit
end

* Operating point
* Io is the drain current of MB in the PTAT cell, which every core source copies.
op
let io_ua = @n.xfilter.xlpf.xptat.xmb.nsg13_hv_pmos[ids] * 1e6
let iout_ua = i(vsense) * 1e6
let vlift_v = v(xfilter.vlift)
print io_ua iout_ua vlift_v

* Response
ac dec 100 1k 100Meg
let hout = i(vsense)
wrdata ac.txt hout
.endc
.end
