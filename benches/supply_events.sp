Ilotra npn13G2 VCE on a supply dip and on a slow supply ramp

.include $ROOT/benches/fixture.spice

* Supply dip after the fixture's 10 us ramp
* With dip_on at 1, vdda falls to 0 V in 1 us at dip_start, stays there for 20 us and returns in
* 10 us. dip_start leaves the filter 90 us to reach its operating point first.
.param dip_on=0 dip_start=100u dip_record=200u slow_ramp=1m slow_record=1.15m
.csparam dip_start={dip_start} dip_record={dip_record} slow_ramp={slow_ramp} slow_record={slow_record}
Vsupply supply 0 dc {vdd} pwl(0 {vdd} {dip_start} {vdd} {dip_start + 1u} {vdd * (1 - dip_on)}
+ {dip_start + 21u} {vdd * (1 - dip_on)} {dip_start + 31u} {vdd})
Vvdig vdig 0 {vdig}
Vid vid 0 0
xdut vdda 0 vinp vinn iout trim2 trim1 trim0 ilotra_lpf

.include $ROOT/benches/npn_nodes.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Record the npn13G2 base-emitter voltages at the operating point
op
.include $ROOT/benches/npn_probes.spice
echo "vbe_q1 vbe_q2 vbe_q3 vbe_q4 vbe_q5 vbe_q6 vbe_q7 vbe_q8 vbe_q9 vbe_q10 vbe_ptat_q1 vbe_ptat_q2 vbe_bias_qcas vbe_bias_qcr vbe_bias_qcc" > events_live_vbe.txt
echo "$&vbe_q1 $&vbe_q2 $&vbe_q3 $&vbe_q4 $&vbe_q5 $&vbe_q6 $&vbe_q7 $&vbe_q8 $&vbe_q9 $&vbe_q10 $&vbe_ptat_q1 $&vbe_ptat_q2 $&vbe_bias_qcas $&vbe_bias_qcr $&vbe_bias_qcc" >> events_live_vbe.txt
echo "dip_start" > events_dip_start.txt
echo "$&dip_start" >> events_dip_start.txt

* Ramp from every node at zero in 10 us, then the dip
alterparam start_from_ramp = 0
alterparam ramp_on = 1
alterparam dip_on = 1
reset
tran 10n $&dip_record 0 10n uic
.include $ROOT/benches/npn_probes.spice
wrdata events_dip.txt vce_q1 vce_q2 vce_q3 vce_q4 vce_q5 vce_q6 vce_q7 vce_q8 vce_q9 vce_q10 vce_ptat_q1 vce_ptat_q2 vce_bias_qcas vce_bias_qcr vce_bias_qcc vbe_q1 vbe_q2 vbe_q3 vbe_q4 vbe_q5 vbe_q6 vbe_q7 vbe_q8 vbe_q9 vbe_q10 vbe_ptat_q1 vbe_ptat_q2 vbe_bias_qcas vbe_bias_qcr vbe_bias_qcc

* Ramp from every node at zero in slow_ramp, at 50 ns steps over the longer record
alterparam dip_on = 0
alterparam ramp_time = $&slow_ramp
reset
tran 50n $&slow_record 0 50n uic
.include $ROOT/benches/npn_probes.spice
wrdata events_slow_ramp.txt vce_q1 vce_q2 vce_q3 vce_q4 vce_q5 vce_q6 vce_q7 vce_q8 vce_q9 vce_q10 vce_ptat_q1 vce_ptat_q2 vce_bias_qcas vce_bias_qcr vce_bias_qcc vbe_q1 vbe_q2 vbe_q3 vbe_q4 vbe_q5 vbe_q6 vbe_q7 vbe_q8 vbe_q9 vbe_q10 vbe_ptat_q1 vbe_ptat_q2 vbe_bias_qcas vbe_bias_qcr vbe_bias_qcc
.endc
.end
