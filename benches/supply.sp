* guestband_lna supply: sleep, enable edge, settle, disable edge, settle
.include $ROOT/spice/guestband_lna.spice
.include $ROOT/benches/bias_nodeset.inc
.param band=0

* SUPPLY AND ENABLE
* EN rises at 0.5 us and falls at 4.5 us, with 1 ns edges through 1 kohm.
Vdd vdd 0 {vdd}
Ven enin 0 dc {vdd} pwl(0 0 0.5u 0 0.501u {vdd} 4.5u {vdd} 4.501u 0)
Ren enin en 1k

* BAND, static: low receives 915 MHz and 2.44 GHz, high 1575.42 MHz
Vband bandin 0 {band*vdd}
Rband bandin band 1k

* PORT AND LOAD
Rs rfin 0 50
xdut vdd 0 en band rfin rfout guestband_lna
Cmixer rfout 0 100f

.control
set num_threads=1
option abstol=1e-15

* ON-STATE REFERENCE
op
let idd_ref = -i(Vdd)
set idd_ref = "$&idd_ref"

* ENABLED AND DISABLED CURRENT
tran 2n 8.5u
meas tran idd_on_avg avg i(Vdd) from=4u to=4.5u
meas tran idd_off_avg avg i(Vdd) from=7.5u to=8.5u
let idd_on_ma = -1e3*idd_on_avg
* The gate network still discharges 3 us after EN falls, and at ss_cold with BAND high its tail
* flows back into VDD, so the magnitude is printed.
let idd_off_ua = 1e6*abs(idd_off_avg)
let ibias_ma = idd_on_ma
print ibias_ma idd_on_ma idd_off_ua
let ratio = -idd_on_avg/$idd_ref
if abs(ratio - 1) > 0.1
  echo "bias check failed: enabled current over on-state op is $&ratio"
  quit 1
end
.endc
.end
