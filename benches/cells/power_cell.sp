lna_power cell testbench, tt
* Run from the repository root: ngspice -b benches/cells/power_cell.sp

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/spice/lna_power.spice
.temp 27
.param vdd=1.8

* SUPPLIES
VDD VDD 0 {vdd}
VSS VSS 0 0
VIDD VDD VDD_CELL 0                   $ cell current alone
VDDM VDD_MIRROR 0 {vdd}               $ ITM mirror has its own supply

* ENABLE
* Rises at 0.2 us, low pulses of 1, 5 and 50 ns at 2, 4 and 6 us, falls at 8 us. 1 ns edges.
VEN EN_SOURCE 0 PWL(0 0 0.1995u 0 0.2005u {vdd}
+ 1.9995u {vdd} 2.0005u 0 2.0015u {vdd}
+ 3.9995u {vdd} 4.0005u 0 4.0045u 0 4.0055u {vdd}
+ 5.9995u {vdd} 6.0005u 0 6.0495u 0 6.0505u {vdd}
+ 7.9995u {vdd} 8.0005u 0)
REN EN_SOURCE EN 1k

* TIMING CURRENT
* A PMOS mirror stands in for the bias_gm output, so ITM stops near VDD once C2 is charged.
IREF MIRROR_GATE 0 1.5u
XMREF MIRROR_GATE MIRROR_GATE VDD_MIRROR VDD_MIRROR sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 mult=1
XMOUT ITM MIRROR_GATE VDD_MIRROR VDD_MIRROR sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 mult=1

* LOADS
CENI ENI 0 0.5p                       $ sleep switch gates
CENIB ENIB 0 0.5p
CFC FC 0 0.2p                         $ fast-charge switch gates
CFCB FCB 0 0.2p

XDUT VDD_CELL VSS EN ITM ENI ENIB FC FCB lna_power

.options method=gear
.control
set num_threads=1
save v(EN) v(ENI) v(ENIB) v(FC) v(FCB) v(ITM) i(VIDD)
tran 0.05n 10u

* enable edge
meas tran eni_rise when v(ENI)=0.9 rise=1
let eni_delay = eni_rise - 0.2u
meas tran fc_start when v(FC)=0.9 rise=1
meas tran fc_end when v(FC)=0.9 fall=1
let fc_pulse = fc_end - fc_start
meas tran itm_threshold find v(ITM) when v(FC)=0.9 fall=1
print eni_delay fc_pulse itm_threshold

* edges, 10 to 90 %
meas tran eni_rise_time trig v(ENI) val=0.18 rise=1 targ v(ENI) val=1.62 rise=1
meas tran eni_fall_time trig v(ENI) val=1.62 fall=1 targ v(ENI) val=0.18 fall=1
meas tran enib_rise_time trig v(ENIB) val=0.18 rise=1 targ v(ENIB) val=1.62 rise=1
meas tran enib_fall_time trig v(ENIB) val=1.62 fall=1 targ v(ENIB) val=0.18 fall=1
meas tran fc_rise_time trig v(FC) val=0.18 rise=1 targ v(FC) val=1.62 rise=1
meas tran fc_fall_time trig v(FC) val=1.62 fall=1 targ v(FC) val=0.18 fall=1
meas tran fcb_rise_time trig v(FCB) val=0.18 rise=1 targ v(FCB) val=1.62 rise=1
meas tran fcb_fall_time trig v(FCB) val=1.62 fall=1 targ v(FCB) val=0.18 fall=1

* low pulses while enabled
meas tran eni_min_1ns min v(ENI) from=1.99u to=2.5u
meas tran eni_min_5ns min v(ENI) from=3.99u to=4.5u
meas tran eni_min_50ns min v(ENI) from=5.99u to=6.5u
meas tran itm_min_50ns min v(ITM) from=5.99u to=6.5u
meas tran fc_start_50ns when v(FC)=0.9 rise=1 from=5.9u
meas tran fc_end_50ns when v(FC)=0.9 fall=1 from=5.9u
let fc_pulse_50ns = fc_end_50ns - fc_start_50ns
print fc_pulse_50ns

* supply current, enabled after the pulse and asleep
meas tran idd_enabled avg i(VIDD) from=1.5u to=1.95u
meas tran idd_sleep avg i(VIDD) from=9u to=10u
.endc
.end
