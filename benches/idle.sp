Ilotra idle supply current

.include $ROOT/benches/fixture.spice

Vsupply supply 0 {vdd}
Vvdig vdig 0 {vdig}
Vid vid 0 0
xdut vdda 0 vinp vinn iout trim2 trim1 trim0 ilotra_lpf

.save all @n.xdut.xlpf.xptat.xmb.nsg13_hv_pmos[ids]

* Take the current from a transient, so that a false operating point cannot hide.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 100n 200u
meas tran idd avg i(vsupply) from=100u to=200u
let idd_ua = -idd * 1e6
print idd_ua

* Offset of iout against Io
* Io is the drain current of MB, the PMOS that feeds the Q2 side of the PTAT cell; every core
* source is a copy of it. Both averages must be measured afresh, because a failed meas keeps its old value.
let iout_dc = 0
let io = 0
meas tran iout_dc avg i(vsense) from=100u to=200u
meas tran io avg @n.xdut.xlpf.xptat.xmb.nsg13_hv_pmos[ids] from=100u to=200u
let offset_na = (iout_dc - io) * 1e9
if io > 0 & iout_dc > 0
  print offset_na
else
  echo "no Io from the PTAT cell"
end

* Collector-emitter voltage of every npn13G2 at rest
.include $ROOT/benches/npn_probes.spice
wrdata idle_vce.txt vce_q1 vce_q2 vce_q3 vce_q4 vce_q5 vce_q6 vce_q7 vce_q8 vce_q9 vce_q10 vce_ptat_q1 vce_ptat_q2 vce_bias_qcas vce_bias_qcr vce_bias_qcc

* Write Vds and Vdsat of every current source, sink and cascode at the end of the run
* Diode-connected devices, switches, the start-up devices, the regulator's input pair and shunt,
* and the input followers are left out. A failed let keeps the old vector, so each is removed
* first, and a missing device then leaves its name unexpanded in the table, which measure.py refuses.
let vds = 0
let vdss = 0
echo "device vds vdss" > idle_saturation.txt
* PMOS
foreach device xptat.xma xptat.xmac xptat.xmb xptat.xmbc xptat.xmp
+ xbias.xmpb xbias.xmcb xbias.xmph xbias.xmch xbias.xmpb5 xbias.xmcb5 xbias.xmpx1 xbias.xmcx1
+ xbias.xmpvbn xbias.xmcvbn xbias.xmpref xbias.xmcref xbias.xmpvref xbias.xmcvref xbias.xmpfb xbias.xmcfb
+ xbias.xmpfm xbias.xmptaila xbias.xmptailb xbias.xmctaila xbias.xmctailb
+ xinput.xm1 xinput.xm2 xinput.xm3 xinput.xm4
+ xout.xm2 xout.xm3 xout.xm4 xout.xm5 xout.xm6 xout.xm7 xout.xm8 xout.xm9
  unlet vds vdss
  let vds = @n.xdut.xlpf.{$device}.nsg13_hv_pmos[vds]
  let vdss = @n.xdut.xlpf.{$device}.nsg13_hv_pmos[vdss]
  echo "$device $&vds $&vdss" >> idle_saturation.txt
end

* NMOS
foreach device xptat.xmn2 xptat.xmn3
+ xbias.xmlvc xbias.xmnref xbias.xmnx2a xbias.xmnx2b xbias.xmnfeed xbias.xma4
+ xinput.xm8 xinput.xm9
+ xout.xm1
  unlet vds vdss
  let vds = @n.xdut.xlpf.{$device}.nsg13_hv_nmos[vds]
  let vdss = @n.xdut.xlpf.{$device}.nsg13_hv_nmos[vdss]
  echo "$device $&vds $&vdss" >> idle_saturation.txt
end
.endc
.end
