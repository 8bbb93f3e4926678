* guestband_lna noise: output noise and source share at both band centres, their neighbours and GNSS L1
.include $ROOT/spice/guestband_lna.spice
.include $ROOT/benches/bias_nodeset.inc
* KLU breaks .noise, so this bench keeps the sparse solver.
.options sparse
.param band=0

* SUPPLY AND ENABLE
Vdd vdd 0 {vdd}
Ven enin 0 dc {vdd} pwl(0 0 100n 0 101n {vdd})
Ren enin en 1k

* BAND, static: low receives 915 MHz and 2.44 GHz, high 1575.42 MHz
Vband bandin 0 {band*vdd}
Rband bandin band 1k

* PORT AND LOAD
Vs src 0 dc 0 ac 1
Rs src rfin 50
xdut vdd 0 en band rfin rfout guestband_lna
Cmixer rfout 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* BIAS CHECK
* A wake from sleep must land within 10% of the on-state op.
op
let idd_on = -i(Vdd)
let ibias_ma = 1e3*idd_on
print ibias_ma
set idd_ref = "$&idd_on"
tran 2n 3u
meas tran idd_wake avg i(Vdd) from=2.5u to=3u
let ratio = -idd_wake/$idd_ref
if abs(ratio - 1) > 0.1
  echo "bias check failed: wake current over on-state op is $&ratio"
  quit 1
end

* NOISE AND TRANSFER
noise v(rfout) Vs lin 3 0.915e9 2.44e9 1
setplot noise1
* one point a summary keeps every element's share for the budget
wrdata noise_terms.txt all
let onoise_psd = onoise_spectrum^2
wrdata noise_out.txt onoise_psd
ac lin 3 0.915e9 2.44e9
let transfer = mag(v(rfout)/v(src))
wrdata noise_gain.txt transfer

* NEIGHBOURING BANDS AND GNSS L1
* Single-point runs leave the centres' points as they were. A single-point noise run has no
* integrated plot, so its spectrum stays the current plot.
noise v(rfout) Vs lin 1 0.868e9 0.868e9
let onoise_psd = onoise_spectrum^2
wrdata noise_out_868.txt onoise_psd
ac lin 1 0.868e9 0.868e9
let transfer = mag(v(rfout)/v(src))
wrdata noise_gain_868.txt transfer
noise v(rfout) Vs lin 1 1.57542e9 1.57542e9
let onoise_psd = onoise_spectrum^2
wrdata noise_out_1575.txt onoise_psd
ac lin 1 1.57542e9 1.57542e9
let transfer = mag(v(rfout)/v(src))
wrdata noise_gain_1575.txt transfer
noise v(rfout) Vs lin 1 2.38e9 2.38e9
let onoise_psd = onoise_spectrum^2
wrdata noise_out_2380.txt onoise_psd
ac lin 1 2.38e9 2.38e9
let transfer = mag(v(rfout)/v(src))
wrdata noise_gain_2380.txt transfer
.endc
.end
