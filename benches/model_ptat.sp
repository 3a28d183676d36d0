Ilotra model: Io and delta-VBE of ptat_bias at every trim code

* Trim pins at vdig levels, code index in two's complement bit order
.param trim_code=0
Vsupply vdda 0 {vdd}
Vtrim2 trim2 0 {vdig * floor(trim_code / 4)}
Vtrim1 trim1 0 {vdig * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
Vtrim0 trim0 0 {vdig * (trim_code - 2 * floor(trim_code / 2))}

* Self-bias loop closed, as in the whole filter
Vloop pref vbp 0
xptat vdda 0 trim2 trim1 trim0 pref vbp vbpc ptat_bias

.control
set num_threads=1
echo "code io dvbe" > model_ptat.txt

* Run every code; Io is the drain current of the Q2 collector cascode
foreach code 0 1 2 3 4 5 6 7
  alterparam trim_code = $code
  reset
  op
  let io = @n.xptat.xmn2.nsg13_hv_nmos[ide]
  let dvbe = v(xptat.ptat_r)
  echo "$code $&io $&dvbe" >> model_ptat.txt
end
.endc
.end
