* guestband_lna stability: two-port S-parameters from 0.1 to 10 GHz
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

* PORTS
* Port 2 sits behind a fixture DC block, so its 50 ohm does not pull RFOUT down. The 100 fF mixer load stays on.
Vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
xdut vdd 0 en band rfin rfout guestband_lna
Cmixer rfout 0 100f
Cblock rfout p2 1n
Vp2 p2 0 dc 0 ac 0 portnum 2 z0 50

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

* S-PARAMETERS
sp dec 40 0.1e9 10e9
wrdata sparams.txt S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
