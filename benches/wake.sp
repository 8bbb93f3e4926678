* guestband_lna wake: from sleep, drain current without a tone, gain at the band's tone and its 5 us reference
.include $ROOT/spice/guestband_lna.spice
.include $ROOT/benches/bias_nodeset.inc

* RUN SETTINGS
* The control block moves these between the three transients through alterparam and reset.
.param tone=0 en_op=1 awake=0 en_at=0.2u band=0
.param tone_freq={band > 0.5 ? 1.57542e9 : 2.44e9}

* SUPPLY AND ENABLE
* EN rises at en_at with a 1 ns edge through 1 kohm, or is high from the start of the reference run.
Vdd vdd 0 {vdd}
Ven enin 0 dc {en_op*vdd} pwl(0 {awake*vdd} {en_at} {awake*vdd} {en_at+1e-9} {vdd})
Ren enin en 1k

* BAND, static: low receives 915 MHz and 2.44 GHz, high 1575.42 MHz
Vband bandin 0 {band*vdd}
Rband bandin band 1k

* PORT AND LOAD
* The tone follows BAND: 2.44 GHz with BAND low, 1575.42 MHz with BAND high.
Vs src 0 dc 0 sin(0 {tone} {tone_freq})
Rs src rfin 50
xdut vdd 0 en band rfin rfout guestband_lna
Cmixer rfout 0 100f

* INITIAL STATE
* The runs from sleep hold each net at the sleep op, and the reference run at the state of the
* run without a tone 4.96 us after the edge.
.include $ROOT/benches/state_ic.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set core_nets = ( eni enib fc fcb irep itm ivc vcas xbias_dead xbias_inject xbias_ngate
+ xbias_pgate xbias_pullup xbias_rbtop xcascode_mid xmirror_rdrain xmirror_vb xmirror_vdrop
+ xpower_awake xpower_en_clean xpower_en_clean_b xpower_en_filtered xpower_en_inverted
+ xpower_fc_first xpower_fc_second xpower_fcb_first xpower_fcb_second xpower_nand_middle
+ xpower_sense_down xpower_sense_up xpower_sleep xpower_timing_low xpower_trigger_down
+ xpower_trigger_up xswitch_bandb xswitch_sa xswitch_sb xswitch_swg )
set pin_nets = ( na nb ng ns )

* ON-STATE REFERENCE
op
let drop_ref = v(vdd) - v(rfout)
set drop_ref = "$&drop_ref"

* SLEEP STATE
alterparam en_op=0
reset
op
foreach net $core_nets
  let value = v(xdut.xcore.$net)
  alterparam ic_$net = $&value
end
foreach net $pin_nets
  let value = v(xdut.$net)
  alterparam ic_$net = $&value
end
let value = v(rfout)
alterparam ic_rfout = $&value
reset

* DRAIN CURRENT
* No tone, so the step follows the bias alone. FC goes to the post, which checks that the gain
* run outlasts the fast-charge pulse.
save v(vdd) v(rfout) i(Vdd)
foreach net $core_nets
  save v(xdut.xcore.$net)
end
foreach net $pin_nets
  save v(xdut.$net)
end
tran 2n 5.4u 0 2n
let fc = v(xdut.xcore.fc)
wrdata wake_current.txt vdd rfout fc
let drop = v(vdd) - v(rfout)
meas tran drop_end avg drop from=5.2u to=5.4u
let ibias_ma = -1e3*i(Vdd)[length(i(Vdd))-1]
print ibias_ma
let ratio = drop_end/$drop_ref
if abs(ratio - 1) > 0.1
  echo "bias check failed: drain current at 5 us over on-state op is $&ratio"
  quit 1
end

* GAIN RUN LENGTH
* The gain run lasts until 0.1 us after FC falls for the last time, and until 0.1 us after the
* drain current last leaves 1.8% of its mean over 5.2 to 5.4 us, but no longer than 1.3 us after
* the edge.
* The blocking MIMs of band_switch can keep the current low after the pulse, and the post reads
* both settle times only inside the gain run. 1.8% keeps this estimate later than the post's 2%.
let fc_half = 0.5*v(vdd)[0]
meas tran fc_fall when v(xdut.xcore.fc)=$&fc_half fall=last
if fc_fall > 1.2u
  echo "fast-charge pulse ends $&fc_fall s, more than 1 us after the edge"
  quit 1
end
let outside = abs(drop/drop_end - 1) gt 0.018
let current_out = vecmax(time*outside)
let gain_stop = fc_fall + 0.1u
if current_out + 0.1u > gain_stop
  let gain_stop = current_out + 0.1u
end
if gain_stop > 1.5u
  let gain_stop = 1.5u
end
let gain_stop = gain_stop - 0.18u
set gain_stop = "$&gain_stop"

* 5 US REFERENCE
* EN is high from the start and every net starts from its value at 5.16 us, read on the 2 ns
* grid of linearize, so no meas adds its figures. The coils start with a few uA, so the post
* skips the first 20 ns. 20 ps is 20 points in a 2.44 GHz period and 32 at 1575.42 MHz, and the
* gain run takes the same step, so the small gain offset of the step cancels.
unlet drop_end ibias_ma ratio fc_half fc_fall outside current_out gain_stop
linearize
let state = 2580
if abs(time[state] - 5.16u) > 1p
  echo "state point of the reference run is not at 5.16 us"
  quit 1
end
foreach net $core_nets
  let value = v(xdut.xcore.$net)[state]
  alterparam ic_$net = $&value
end
foreach net $pin_nets
  let value = v(xdut.$net)[state]
  alterparam ic_$net = $&value
end
let value = v(rfout)[state]
alterparam ic_rfout = $&value
alterparam en_op=1
alterparam awake=1
alterparam tone=4m
reset
delete all
save v(rfout) v(src)
tran 20p 50n 0 20p
let time = time + 5.16u
setscale time
wrdata wake_reference.txt rfout src

* GAIN AFTER THE EDGE
* The edge moves to 20 ns to shorten the sleep before it, and the time is written 0.18 us later,
* so every file shares one time base.
alterparam en_op=0
alterparam awake=0
reset
op
foreach net $core_nets
  let value = v(xdut.xcore.$net)
  alterparam ic_$net = $&value
end
foreach net $pin_nets
  let value = v(xdut.$net)
  alterparam ic_$net = $&value
end
let value = v(rfout)
alterparam ic_rfout = $&value
alterparam en_at=20n
reset
delete all
save v(rfout) v(src)
tran 20p $gain_stop 0 20p
let time = time + 0.18u
setscale time
wrdata wake_gain.txt rfout src
.endc
.end
