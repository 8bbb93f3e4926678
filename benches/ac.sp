* guestband_lna ac: gain over the incident wave and S11 at both band centres, their neighbours and GNSS L1
.include $ROOT/spice/guestband_lna.spice
.include $ROOT/benches/bias_nodeset.inc
.param band=0

* SUPPLY AND ENABLE
Vdd vdd 0 {vdd}
Ven enin 0 dc {vdd} pwl(0 0 100n 0 101n {vdd})
Ren enin en 1k

* BAND, static: low receives 915 MHz and 2.44 GHz, high 1575.42 MHz
Vband bandin 0 {band*vdd}
Rband bandin band 1k

* PORT AND LOAD
* ac 2 at the open-circuit source makes the incident wave 1 V.
Vs src 0 dc 0 ac 2
Rs src rfin 50
xdut vdd 0 en band rfin rfout guestband_lna
Cmixer rfout 0 100f

* SWITCH FINGER
* One finger of MSW in band_switch (W 5, L 0.15, 12 fingers there), gate at VDD and 1 mV across
* it. The current at 1 mV counts the kit's drain and source resistance, which gds leaves out.
Vfinger_gate finger_gate 0 {vdd}
Vfinger_drain finger_drain 0 1m
Xfinger finger_drain finger_gate 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45
+ pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1

.control
set num_threads=1

* BIAS CHECK
* A wake from sleep must land within 10% of the on-state op.
op
let switch_ron_ohm = 1m/(12*(-i(Vfinger_drain)))
print switch_ron_ohm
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

* NEIGHBOURING BANDS AND GNSS L1
* One single-point sweep a frequency, since ac lin 2 returns one point, and the centres keep
* their own sweep. Each sweep is a new plot, so its figures are printed before the next.
ac lin 1 0.868e9 0.868e9
let zin = v(rfin)/(-i(Vs))
let gamma = (zin - 50)/(zin + 50)
let gain_868_db = db(v(rfout))
let s11_868_db = db(gamma)
print gain_868_db s11_868_db
ac lin 1 1.57542e9 1.57542e9
let zin = v(rfin)/(-i(Vs))
let gamma = (zin - 50)/(zin + 50)
let gain_1575_db = db(v(rfout))
let s11_1575_db = db(gamma)
print gain_1575_db s11_1575_db
ac lin 1 2.38e9 2.38e9
let zin = v(rfin)/(-i(Vs))
let gamma = (zin - 50)/(zin + 50)
let gain_2380_db = db(v(rfout))
let s11_2380_db = db(gamma)
print gain_2380_db s11_2380_db
.endc
.end
