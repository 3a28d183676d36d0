* Ilotra bench fixture

.include $ROOT/spice/ilotra_lpf.spice
.include $ROOT/spice/wire_loads.spice

* Input common mode
.param vcm=0.75

* Filter under test
* A bench that places ilotra_lpf_open as xdut, rather than ilotra_lpf, sets dut_open to 1 after
* this file.
.param dut_open=0

* Supply through its source impedance
* Vramp takes the whole supply at time zero and falls to 0 V in ramp_time, so vdda rises from 0 V
* in the start-up ramp below. It is 0 V at DC and in every run after that ramp.
.param ramp_on=1
.param ramp_time=10u
Vramp supply supply_ramped dc 0 pwl(0 {ramp_on*vdd} {ramp_time} 0)
Rsupply supply_ramped vdda 10

* Differential input through 1 kohm per pin
Vcm cm 0 {vcm}
Einp inp_source cm vid 0 0.5
Einn inn_source cm vid 0 -0.5
Rinp inp_source vinp 1k
Rinn inn_source vinn 1k

* Trim code from register outputs on vdig
* trim_code is the code read as unsigned, 0 to 7: 3 is 011 (highest Io) and 4 is 100 (lowest).
.param trim_code=0
Etrim2 trim2_source 0 vdig 0 {floor(trim_code / 4)}
Etrim1 trim1_source 0 vdig 0 {floor(trim_code / 2) - 2 * floor(trim_code / 4)}
Etrim0 trim0_source 0 vdig 0 {trim_code - 2 * floor(trim_code / 2)}
Rtrim2 trim2_source trim2 1k
Rtrim1 trim1_source trim1 1k
Rtrim0 trim0_source trim0 1k

* Next stage: 100 kohm to 1.0 V through 1 kohm, with 2 pF
Vsense iout load_in 0
Rload_series load_in load 1k
Cload load 0 2p
Rload load reference 100k
Vreference reference 0 1.0

* Estimated wire loads, by hierarchical name
.if (dut_open == 0)
xwire_loads 0 xdut.vbp xdut.xlpf.vbpc xdut.xlpf.vbn xdut.xlpf.vcas xdut.vlift xdut.a xdut.xlpf.b xdut.xlpf.x1
+ xdut.xlpf.h xdut.xlpf.b5 xdut.xlpf.x2 xdut.xlpf.ccol xdut.xlpf.c6 trim2 trim1 trim0 ilotra_wire_loads
.else
xwire_loads 0 vbp xdut.vbpc xdut.vbn xdut.vcas vlift a xdut.b xdut.x1
+ xdut.h xdut.b5 xdut.x2 xdut.ccol xdut.c6 trim2 trim1 trim0 ilotra_wire_loads
.endif

* Operating point from a supply ramp
* ngspice's Newton iteration from an all-zero start fails at some corners and seeds, so every bench
* first ramps the supply from zero, as the startup bench does, and its own operating point starts
* from the node voltages at the end of that ramp. .nodeset also acts on the first point of a
* transient with uic, so a bench that ramps from zero itself sets start_from_ramp to 0 and resets.
.param start_from_ramp=0
Vdut_open dut_open 0 {dut_open}
.include $ROOT/build/start_nodes.spice
