bias_gm and bias_mirror together, on-state, wake, sleep and supply ramp
* Run from the repository root (ngspice -b benches/cells/bias_cells.sp) after make netlists,
* because the includes below are relative to the root.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/spice/bias_gm.spice
.include build/spice/bias_mirror.spice

.param supply=1.8
.option temp=27

* SUPPLY AND CONTROLS
* The controls are 0/1 waveforms scaled by the supply, so they stay rail to rail in the ramp.
Vdd vdd 0 pwl(0 {supply} 1 {supply})
Venable enable 0 pulse(0 1 1u 1n 1n 4u 1)
Vcharge charge 0 pulse(0 1 1u 1n 1n 200n 1)
Beni eni 0 v = 'v(vdd) * v(enable)'
Benib enib 0 v = 'v(vdd) * (1 - v(enable))'
Bfc fc 0 v = 'v(vdd) * v(charge)'
Bfcb fcb 0 v = 'v(vdd) * (1 - v(charge))'

* CELLS
Xgm vdd 0 eni enib irep_gm ivc_gm itm bias_gm
Virep irep_gm irep 0
Vivc ivc_gm ivc 0
Xmirror vdd 0 irep ivc na vcas eni enib fc fcb bias_mirror
Vitm itm 0 0.5

* LOADS
* Cc at NA, and M1 twice. One has its drain at 1.0 V, the other sits under a copy of M2 and RL,
* which holds its drain where the amplifier does.
Cc na 0 9p
Vdrain drain 0 1.0
XM1 drain na 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=700 nf=140 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM1s mid na 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=700 nf=140 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM2s out vcas mid 0 sky130_fd_pr__nfet_01v8 L=0.15 W=350 nf=70 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Vload load 0 {supply}
Rload load out 150

.control
set num_threads=1
let fails = 0

* ON-STATE
alter @venable[pulse] = [ 1 1 0 1n 1n 1 2 ]
op
let id_m1 = -i(vdrain)
let id_stack = -i(vload)
let gm_m1_ms = 1e3 * @m.xm1.msky130_fd_pr__nfet_01v8[gm]
let gm_stack_ms = 1e3 * @m.xm1s.msky130_fd_pr__nfet_01v8[gm]
let irep_ua = 1e6 * i(virep)
let ivc_ua = 1e6 * i(vivc)
let itm_ua = 1e6 * i(vitm)
let icells_ua = -1e6 * i(vdd)
print id_m1 id_stack gm_m1_ms gm_stack_ms irep_ua ivc_ua itm_ua icells_ua v(vcas) v(mid) v(irep) v(ivc) v(na)
let vsup = v(vdd)
set vsup = "$&vsup"
set id_op = "$&id_stack"

* WAKE AND SLEEP
* ENI rises at 1 us with FC high for 200 ns and falls at 5 us.
alter @venable[pulse] = [ 0 1 1u 1n 1n 4u 1 ]
tran 1n 9u
let id_stack = -i(vload)
let id_m1 = -i(vdrain)
let idd = -i(vdd)
meas tran id_end avg id_stack from=4.5u to=4.95u
meas tran id_m1_end avg id_m1 from=4.5u to=4.95u
meas tran idd_off avg idd from=8.5u to=9u
meas tran na_peak max v(na) from=1u to=5u
meas tran na_end avg v(na) from=4.5u to=4.95u
meas tran vcas_peak max v(vcas) from=1u to=5u
meas tran vcas_end avg v(vcas) from=4.5u to=4.95u
* settle time is the last sample outside 2% of the end value
let window = (time ge 1u) * (time le 4.95u)
let outside = abs(id_stack / id_end - 1) gt 0.02
let settle_ns = 1e9 * (vecmax(outside * window * time) - 1u)
if (abs(id_end / $id_op - 1) > 0.02)
  echo "FAIL wake end current differs from the on-state op"
  let fails = fails + 1
end
if (idd_off > 0.2u)
  echo "FAIL sleep current"
  let fails = fails + 1
end
let idd_off_na = 1e9 * idd_off
print settle_ns idd_off_na id_end id_m1_end na_peak na_end vcas_peak vcas_end

* SUPPLY RAMP WITH ENI HIGH
alter @vdd[pwl] = [ 0 0 100u $vsup ]
alter @venable[pulse] = [ 1 1 0 1n 1n 1 2 ]
alter @vcharge[pulse] = [ 0 0 0 1n 1n 1 2 ]
tran 100n 120u
let id_stack = -i(vload)
meas tran id_ramp avg id_stack from=115u to=120u
let ramp_ratio = id_ramp / $id_op
print ramp_ratio
if (abs(ramp_ratio - 1) > 0.02)
  echo "FAIL ramp start-up"
  let fails = fails + 1
end

if (fails > 0)
  quit 1
end
quit 0
.endc
.end
