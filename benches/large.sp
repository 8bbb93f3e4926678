* guestband_lna large signals: each band blocked by a -30 dBm CW in the other, and each alone at -25 dBm
.include $ROOT/spice/guestband_lna.spice
.include $ROOT/benches/bias_nodeset.inc

* SUPPLY, ENABLE AND BAND
Vdd vdd 0 {vdd}
Ren vdd en 1k
Rband band 0 1k

* PORT AND LOAD
* The control block sets each tone's open-circuit amplitude a run. Both start at 4 mV here,
* since alter cannot raise a tone that the netlist gives no amplitude. Every tone starts after
* a 2 ns lead-in, which holds the op for the bias check.
Vs915 mid 0 dc 0 sin(0 4m 0.915e9 2n)
Vs2440 src mid dc 0 sin(0 4m 2.44e9 2n)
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
* 4 mV open circuit is -44 dBm available, 20 mV -30 dBm and 35.57 mV -25 dBm. The reference
* holds both tones at -44 dBm, where either moves the other's gain by well under 0.01 dB.
* The window is 6 common periods (3 at 915 MHz are 8 at 2.44 GHz) from 32 ns.
save v(rfout) i(Vdd)

* REFERENCE
alter @Vs915[sin] = [ 0 4m 0.915e9 2n ]
alter @Vs2440[sin] = [ 0 4m 2.44e9 2n ]
tran 20p 51.7n 0 20p
wrdata large_reference.txt v(rfout) i(Vdd)

* 2.44 GHZ UNDER A 915 MHZ CW
alter @Vs915[sin] = [ 0 20m 0.915e9 2n ]
alter @Vs2440[sin] = [ 0 4m 2.44e9 2n ]
tran 20p 51.7n 0 20p
wrdata large_block_by_915.txt v(rfout) i(Vdd)

* 915 MHZ UNDER A 2.44 GHZ CW
alter @Vs915[sin] = [ 0 4m 0.915e9 2n ]
alter @Vs2440[sin] = [ 0 20m 2.44e9 2n ]
tran 20p 51.7n 0 20p
wrdata large_block_by_2440.txt v(rfout) i(Vdd)

* 915 MHZ ALONE
alter @Vs915[sin] = [ 0 35.57m 0.915e9 2n ]
alter @Vs2440[sin] = [ 0 0 2.44e9 2n ]
tran 20p 51.7n 0 20p
wrdata large_alone_915.txt v(rfout) i(Vdd)

* 2.44 GHZ ALONE
alter @Vs915[sin] = [ 0 0 0.915e9 2n ]
alter @Vs2440[sin] = [ 0 35.57m 2.44e9 2n ]
tran 20p 51.7n 0 20p
wrdata large_alone_2440.txt v(rfout) i(Vdd)
.endc
.end
