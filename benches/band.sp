* guestband_lna band: BAND rises and falls while enabled, then the drain current and the gate bias settle
.include $ROOT/spice/guestband_lna.spice
.include $ROOT/benches/bias_nodeset.inc

* RUN SETTINGS
* The control block sets the BAND state of each op through alterparam and reset.
.param band_op=0

* SUPPLY AND ENABLE
Vdd vdd 0 {vdd}
Ven enin 0 dc {vdd}
Ren enin en 1k

* BAND
* BAND rises at 0.5 us and falls at 4.5 us, with 1 ns edges through 1 kohm. The op takes the dc value.
Vband bandin 0 dc {band_op*vdd} pwl(0 0 0.5u 0 0.501u {vdd} 4.5u {vdd} 4.501u 0)
Rband bandin band 1k

* PORT AND LOAD
Rs rfin 0 50
xdut vdd 0 en band rfin rfout guestband_lna
Cmixer rfout 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ON-STATE REFERENCES
op
let drop_low_op = v(vdd) - v(rfout)
set drop_low_op = "$&drop_low_op"
alterparam band_op=1
reset
op
let drop_high_op = v(vdd) - v(rfout)
set drop_high_op = "$&drop_high_op"
alterparam band_op=0
reset

* BOTH EDGES
* No tone, so the step follows the bias alone. Each state is settled 3 to 3.5 us after its edge.
save v(vdd) v(rfout) v(band) v(xdut.ng) i(Vdd)
tran 2n 8u 0 2n
let ng = v(xdut.ng)
wrdata band.txt vdd rfout ng band
let drop = v(vdd) - v(rfout)
meas tran drop_high avg drop from=3.5u to=4u
meas tran drop_low avg drop from=7.5u to=8u
let ibias_ma = -1e3*i(Vdd)[length(i(Vdd))-1]
print ibias_ma

* BIAS CHECK
* Each settled window must lie within 10% of the on-state op of its state.
let ratio_high = drop_high/$drop_high_op
let ratio_low = drop_low/$drop_low_op
if abs(ratio_high - 1) > 0.1
  echo "bias check failed: drain current with BAND high over its on-state op is $&ratio_high"
  quit 1
end
if abs(ratio_low - 1) > 0.1
  echo "bias check failed: drain current with BAND low over its on-state op is $&ratio_low"
  quit 1
end
.endc
.end
