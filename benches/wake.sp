* guestband_lna wake: transient from sleep with a 2.44 GHz tone on throughout
.include $ROOT/spice/guestband_lna.spice
.include $ROOT/benches/bias_nodeset.inc

* SUPPLY AND ENABLE
* EN rises at 0.2 us with a 1 ns edge through 1 kohm.
Vdd vdd 0 {vdd}
Ven enin 0 dc {vdd} pwl(0 0 0.2u 0 0.201u {vdd})
Ren enin en 1k

* PORT AND LOAD
Vs src 0 dc 0 sin(0 4m 2.44e9)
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

* WAKE
save v(vdd) v(rfout) v(src) i(Vdd)
* 20 ps is 20 points in a 2.44 GHz period. The settle times are taken against the run's own
* 5 us values, so the small gain offset of the coarser step cancels.
tran 20p 5.4u 0 20p
wrdata wake.txt vdd rfout src
let drop = v(vdd) - v(rfout)
meas tran drop_end avg drop from=5.2u to=5.4u
let ibias_ma = -1e3*i(Vdd)[length(i(Vdd))-1]
print ibias_ma
let ratio = drop_end/$drop_ref
if abs(ratio - 1) > 0.1
  echo "bias check failed: drain current at 5 us over on-state op is $&ratio"
  quit 1
end
.endc
.end
