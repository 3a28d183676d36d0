Ilotra output noise, 1 Hz to 200 kHz

.include $ROOT/benches/fixture.spice

Vsupply supply 0 {vdd}
Vvdig vdig 0 {vdig}
Vid vid 0 dc 0 ac 1
xdut vdda 0 vinp vinn iout trim2 trim1 trim0 ilotra_lpf

* Sense the load current as a voltage, 1 V per A
Hnoise noise_out 0 Vsense 1

.control
set num_threads=1
noise v(noise_out) Vid dec 20 1 200k
setplot noise2
let noise_na = onoise_total * 1e9
print noise_na

* Write the output spectrum for the datasheet, in A/rtHz
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_psd.txt onoise_spectrum
.endc
.end
