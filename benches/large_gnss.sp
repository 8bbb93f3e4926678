* guestband_lna large signals with BAND high: GNSS L1 at -44 dBm blocked by a -30 dBm CW at 915 MHz or 2.44 GHz
.include $ROOT/spice/guestband_lna.spice
.include $ROOT/benches/bias_nodeset.inc

* SUPPLY, ENABLE AND BAND
Vdd vdd 0 {vdd}
Ren vdd en 1k
Vband bandin 0 {vdd}
Rband bandin band 1k

* PORT AND LOAD
* The control block sets each tone's open-circuit amplitude a run. All start at 4 mV here,
* since alter cannot raise a tone that the netlist gives no amplitude. Every tone starts after
* a 2 ns lead-in, which holds the op for the bias check.
Vs1575 a 0 dc 0 sin(0 4m 1575.42e6 2n)
Vs915 b a dc 0 sin(0 4m 0.915e9 2n)
Vs2440 src b dc 0 sin(0 4m 2.44e9 2n)
Rs src rfin 50
xdut vdd 0 en band rfin rfout guestband_lna
Cmixer rfout 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let idd_op_ma = -1e3*i(Vdd)
wrdata large_op.txt idd_op_ma

* RUNS
* 4 mV open circuit is -44 dBm available and 20 mV -30 dBm, one blocker a run. 1575.42 MHz
* shares no short period with either blocker, so the post script reads it through a window
* over 30 of its periods from 32 ns.
save v(rfout) i(Vdd)

* REFERENCE
alter @Vs915[sin] = [ 0 0 0.915e9 2n ]
alter @Vs2440[sin] = [ 0 0 2.44e9 2n ]
tran 20p 51.7n 0 20p
wrdata large_reference.txt v(rfout) i(Vdd)

* UNDER A 915 MHZ CW
alter @Vs915[sin] = [ 0 20m 0.915e9 2n ]
alter @Vs2440[sin] = [ 0 0 2.44e9 2n ]
tran 20p 51.7n 0 20p
wrdata large_block_by_915.txt v(rfout) i(Vdd)

* UNDER A 2.44 GHZ CW
alter @Vs915[sin] = [ 0 0 0.915e9 2n ]
alter @Vs2440[sin] = [ 0 20m 2.44e9 2n ]
tran 20p 51.7n 0 20p
wrdata large_block_by_2440.txt v(rfout) i(Vdd)
.endc
.end
