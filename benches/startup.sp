Ilotra bias start-up after a supply ramp

.include $ROOT/benches/fixture.spice

* vdda ramps in ramp_time through the fixture's Vramp, and vdig follows 20 us later
Vsupply supply 0 {vdd}
Vvdig vdig 0 dc {vdig} pwl(0 0 30u 0 31u {vdig})
Vid vid 0 0
xdut vdda 0 vinp vinn iout trim2 trim1 trim0 ilotra_lpf

* Bias, output and the terminals of every npn13G2
.save i(vsense)
.include $ROOT/benches/npn_nodes.spice

* Step at most 10 ns: the core wakes up sharply near 19 us at tt, and longer steps stopped there.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Record the live bias, output current and npn13G2 base-emitter voltages at the operating point
op
let live = v(xdut.xlpf.xptat.ptat_r)
let live_output = i(vsense)
echo "live live_output" > startup_live.txt
echo "$&live $&live_output" >> startup_live.txt
.include $ROOT/benches/npn_probes.spice
echo "vbe_q1 vbe_q2 vbe_q3 vbe_q4 vbe_q5 vbe_q6 vbe_q7 vbe_q8 vbe_q9 vbe_q10 vbe_ptat_q1 vbe_ptat_q2 vbe_bias_qcas vbe_bias_qcr vbe_bias_qcc" > startup_live_vbe.txt
echo "$&vbe_q1 $&vbe_q2 $&vbe_q3 $&vbe_q4 $&vbe_q5 $&vbe_q6 $&vbe_q7 $&vbe_q8 $&vbe_q9 $&vbe_q10 $&vbe_ptat_q1 $&vbe_ptat_q2 $&vbe_bias_qcas $&vbe_bias_qcr $&vbe_bias_qcc" >> startup_live_vbe.txt

* Ramp from every node at zero, without the start from the fixture's ramp
alterparam start_from_ramp = 0
alterparam ramp_on = 1
reset
tran 10n 150u 0 10n uic
let bias = v(xdut.xlpf.xptat.ptat_r)
let output = i(vsense)
wrdata startup.txt bias output

* Probe every npn13G2 from the start of the ramp
.include $ROOT/benches/npn_probes.spice
wrdata startup_npn.txt vce_q1 vce_q2 vce_q3 vce_q4 vce_q5 vce_q6 vce_q7 vce_q8 vce_q9 vce_q10 vce_ptat_q1 vce_ptat_q2 vce_bias_qcas vce_bias_qcr vce_bias_qcc vbe_q1 vbe_q2 vbe_q3 vbe_q4 vbe_q5 vbe_q6 vbe_q7 vbe_q8 vbe_q9 vbe_q10 vbe_ptat_q1 vbe_ptat_q2 vbe_bias_qcas vbe_bias_qcr vbe_bias_qcc
.endc
.end
