* guestband_lna rewake: EN low for low_ns while enabled, then the drain current settles again
.include $ROOT/spice/guestband_lna.spice
.include $ROOT/benches/bias_nodeset.inc
.param low_ns=50 band=0

* SUPPLY AND ENABLE
* EN starts high and drops at 2 us for low_ns, with 0.2 ns edges through 1 kohm.
Vdd vdd 0 {vdd}
Ven enin 0 dc {vdd} pwl(0 {vdd} 2u {vdd} '2u+0.2n' 0 '2u+0.2n+low_ns*1n' 0 '2u+0.4n+low_ns*1n' {vdd})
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
set wr_singlescale
set wr_vecnames

* ON-STATE REFERENCE
op
let drop_ref = v(vdd) - v(rfout)
set drop_ref = "$&drop_ref"

* GLITCH AND RE-WAKE
save v(vdd) v(rfout) i(Vdd)
tran 1n 7.3u 0 2n
wrdata rewake.txt vdd rfout
let drop = v(vdd) - v(rfout)
meas tran drop_end avg drop from=7.0u to=7.3u
let ibias_ma = -1e3*i(Vdd)[length(i(Vdd))-1]
print ibias_ma
let ratio = drop_end/$drop_ref
if abs(ratio - 1) > 0.1
  echo "bias check failed: drain current after the re-wake over on-state op is $&ratio"
  quit 1
end
.endc
.end
