* guestband_lna function: whole amplifier, both tones at once, window 1.0 to 1.2 us after the enable edge
.include $ROOT/spice/guestband_lna.spice
.include $ROOT/benches/bias_nodeset.inc

* RUN SETTINGS
* The control block moves these between the two transients through alterparam and reset.
.param tone=0 en_op=1 awake=0 band=0

* SUPPLY AND ENABLE
* EN rises at 20 ns with a 1 ns edge through 1 kohm, or is high from the start of the tone run.
Vdd vdd 0 {vdd}
Ven enin 0 dc {en_op*vdd} pwl(0 {awake*vdd} 20n {awake*vdd} 21n {vdd})
Ren enin en 1k

* BAND, static: low receives 915 MHz and 2.44 GHz, high 1575.42 MHz
Vband bandin 0 {band*vdd}
Rband bandin band 1k

* PORT AND LOAD
* Each tone is 4 mV open circuit, 2 mV incident (-44 dBm).
Vs915 mid 0 dc 0 sin(0 {tone} 0.915e9)
Vs2440 src mid dc 0 sin(0 {tone} 2.44e9)
Rs src rfin 50
xdut vdd 0 en band rfin rfout guestband_lna
Cmixer rfout 0 100f

* INITIAL STATE
* The run from sleep holds each net at the sleep op, and the tone run at the state of the run
* without tones 0.97 us after the edge.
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

* ENABLE WITHOUT TONES
* The tones add nothing to the bias at -44 dBm, so the run up to the window takes the bias's own
* step and the 20 ps step is kept for the window alone.
save v(vdd) v(rfout)
foreach net $core_nets
  save v(xdut.xcore.$net)
end
foreach net $pin_nets
  save v(xdut.$net)
end
tran 2n 1u 0 2n
linearize
let state = 495
if abs(time[state] - 0.99u) > 1p
  echo "state point of the tone run is not at 0.99 us"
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

* TWO TONES
* EN is high from the start and every net starts from its state at 0.99 us. The coils start with
* a few uA and the tones switch on at the start, so the window opens 30 ns into the run. Its time
* is written 0.99 us later, so the window is 1.0 to 1.2 us after the edge as before.
alterparam en_op=1
alterparam awake=1
alterparam tone=4m
reset
delete all
save v(vdd) v(rfout) v(src) i(Vdd)
* 20 ps is 20 points in a 2.44 GHz period, which moved the gain by 0.07 dB from a 10 ps run at tt.
tran 20p 0.24u 0 20p
let drop = v(vdd) - v(rfout)
meas tran drop_win avg drop from=30n to=230n
let ibias_ma = -1e3*i(Vdd)[length(i(Vdd))-1]
print ibias_ma
let bias_ratio = drop_win/$drop_ref
print bias_ratio
let time = time + 0.99u
setscale time
wrdata function.txt rfout src

* A dead or late bias is reported through gain_min_db rather than by a void run, so the row judges it.
if abs(bias_ratio - 1) > 0.1
  echo "bias outside 10% of the on-state op in the window: ratio $&bias_ratio"
end
.endc
.end
