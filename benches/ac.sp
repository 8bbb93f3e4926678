* guestband_lna ac: gain over the incident wave and S11 at both band centres
.include $ROOT/spice/guestband_lna.spice
.include $ROOT/benches/bias_nodeset.inc

* SUPPLY AND ENABLE
Vdd vdd 0 {vdd}
Ven enin 0 dc {vdd} pwl(0 0 100n 0 101n {vdd})
Ren enin en 1k

* PORT AND LOAD
* ac 2 at the open-circuit source makes the incident wave 1 V.
Vs src 0 dc 0 ac 2
Rs src rfin 50
xdut vdd 0 en rfin rfout guestband_lna
Cmixer rfout 0 100f

.control
set num_threads=1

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

* SMALL SIGNAL
ac lin 3 0.915e9 2.44e9
let zin = v(rfin)/(-i(Vs))
let gamma = (zin - 50)/(zin + 50)
let gain_915_db = db(v(rfout)[0])
let gain_2440_db = db(v(rfout)[2])
let s11_915_db = db(gamma[0])
let s11_2440_db = db(gamma[2])
print gain_915_db gain_2440_db s11_915_db s11_2440_db
.endc
.end
