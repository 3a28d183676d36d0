Ilotra idle supply current

.include $ROOT/benches/fixture.spice

Vsupply supply 0 {vdd}
Vvdig vdig 0 {vdig}
Vid vid 0 0
xdut vdda 0 vinp vinn iout trim2 trim1 trim0 ilotra_lpf

.save i(vsupply) i(vsense) @n.xdut.xlpf.xptat.xmb.nsg13_hv_pmos[ids]

* Take the current from a transient, so that a false operating point cannot hide.
.control
set num_threads=1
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
.endc
.end
