* guestband_lna startup: on-state op, then a 100 us supply ramp with EN high
.include $ROOT/spice/guestband_lna.spice
.include $ROOT/benches/bias_nodeset.inc
.param band=0

* SUPPLY AND ENABLE
* EN is tied to the ramping supply through 1 kohm.
Vdd vdd 0 dc {vdd} pwl(0 0 100u {vdd})
Ren vdd en 1k

* BAND, static: low receives 915 MHz and 2.44 GHz, high 1575.42 MHz
Vband bandin 0 {band*vdd}
Rband bandin band 1k

* PORT AND LOAD
Rs rfin 0 50
xdut vdd 0 en band rfin rfout guestband_lna
Cmixer rfout 0 100f

.control
set num_threads=1

* ON-STATE REFERENCE
* The drain current is read across RL, so the ratio needs no RL value.
op
let drop_ref = v(vdd) - v(rfout)
set drop_ref = "$&drop_ref"

* SLOW RAMP
tran 50n 110u
let drop = v(vdd) - v(rfout)
meas tran drop_ramp avg drop from=105u to=110u
let ramp_ratio = drop_ramp/$drop_ref
let ibias_ma = -1e3*i(Vdd)[length(i(Vdd))-1]
print ibias_ma ramp_ratio
.endc
.end
