* guestband_lna function: whole amplifier, both tones at once, window 1.0 to 1.2 us after the enable edge
.include $ROOT/spice/guestband_lna.spice
.include $ROOT/benches/bias_nodeset.inc

* SUPPLY AND ENABLE
* EN rises at 20 ns with a 1 ns edge through 1 kohm.
Vdd vdd 0 {vdd}
Ven enin 0 dc {vdd} pwl(0 0 20n 0 21n {vdd})
Ren enin en 1k

* PORT AND LOAD
* Each tone is 4 mV open circuit, 2 mV incident (-44 dBm).
Vs915 mid 0 dc 0 sin(0 4m 0.915e9)
Vs2440 src mid dc 0 sin(0 4m 2.44e9)
Rs src rfin 50
xdut vdd 0 en rfin rfout guestband_lna
Cmixer rfout 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ON-STATE REFERENCE
op
let drop_ref = v(vdd) - v(rfout)
set drop_ref = "$&drop_ref"

* TWO TONES
save v(vdd) v(rfout) v(src) i(Vdd)
* 20 ps is 20 points in a 2.44 GHz period, which moved the gain by 0.07 dB from a 10 ps run at tt.
tran 20p 1.25u 0 20p
wrdata function.txt rfout src
let drop = v(vdd) - v(rfout)
meas tran drop_win avg drop from=1.02u to=1.22u
let ibias_ma = -1e3*i(Vdd)[length(i(Vdd))-1]
print ibias_ma
let bias_ratio = drop_win/$drop_ref
print bias_ratio

* A dead or late bias is reported through gain_min_db rather than by a void run, so the row judges it.
if abs(bias_ratio - 1) > 0.1
  echo "bias outside 10% of the on-state op in the window: ratio $&bias_ratio"
end
.endc
.end
