* guestband_lna sweep: gain, S11 and noise figure from 0.5 to 3 GHz, for the datasheet plots
.include $ROOT/spice/guestband_lna.spice
.include $ROOT/benches/bias_nodeset.inc
* KLU breaks .noise, so this bench keeps the sparse solver.
.options sparse
.param band=0

* SUPPLY AND ENABLE
Vdd vdd 0 {vdd}
Ren vdd en 1k

* BAND, static: low receives 915 MHz and 2.44 GHz, high 1575.42 MHz
Vband bandin 0 {band*vdd}
Rband bandin band 1k

* PORT AND LOAD
Vs src 0 dc 0 ac 2
Rs src rfin 50
xdut vdd 0 en band rfin rfout guestband_lna
Cmixer rfout 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let ibias_ma = -1e3*i(Vdd)
print ibias_ma

* SMALL SIGNAL
ac lin 251 0.5e9 3e9
let zin = v(rfin)/(-i(Vs))
let gamma = (zin - 50)/(zin + 50)
let transfer = mag(v(rfout)/v(src))
wrdata sweep_ac.txt gamma transfer

* NOISE
noise v(rfout) Vs lin 251 0.5e9 3e9
setplot noise1
let onoise_psd = onoise_spectrum^2
wrdata sweep_noise.txt onoise_psd
.endc
.end
