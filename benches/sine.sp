Ilotra 10 kHz tone

.include $ROOT/benches/fixture.spice

.param vpeak=0
.param modulation=0.44
.param tone=10k
.csparam modulation={modulation}
.csparam tone={tone}
Vsupply supply 0 {vdd}
Vvdig vdig 0 {vdig}
Vid vid 0 dc 0 ac 1 sin(0 {vpeak} {tone})
xdut vdda 0 vinp vinn iout trim2 trim1 trim0 ilotra_lpf

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Measure the DC transfer at iout: its level at the operating point, its slope at 1 Hz
* A fresh DC sweep point can land on another state at slow_cold, so the slope comes from the
* small-signal transfer around the same operating point that the tone starts from.
op
let level = i(vsense)
set level = "$&level"
ac lin 1 1 1
let slope = real(i(vsense))
echo "level slope" > sine_transfer.txt
echo "$level $&slope" >> sine_transfer.txt

* Set m at Iin from the transfer
let vpeak = modulation * $level / slope
alterparam vpeak = $&vpeak
reset
echo "vpeak" > sine_vpeak.txt
echo "$&vpeak" >> sine_vpeak.txt
echo "modulation" > sine_modulation.txt
echo "$&modulation" >> sine_modulation.txt
echo "tone" > sine_tone.txt
echo "$&tone" >> sine_tone.txt

* Run 150 us of settling and five periods, then probe every npn13G2
tran 100n 650u 0 250n
let iload = i(vsense)
.include $ROOT/benches/npn_probes.spice
let lift = v(xdut.vlift)
wrdata sine.txt iload lift vce_q1 vce_q2 vce_q3 vce_q4 vce_q5 vce_q6 vce_q7 vce_q8 vce_q9 vce_q10 vce_ptat_q1 vce_ptat_q2 vce_bias_qcas vce_bias_qcr vce_bias_qcc
.endc
.end
