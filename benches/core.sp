* guestband_core alone: enabled current with the coils' DC path as plain shorts
.include $ROOT/spice/guestband_core.spice

* SUPPLY AND ENABLE
* EN rises at 0.5 us with a 1 ns edge through 1 kohm.
Vdd vdd 0 {vdd}
Ven enin 0 dc {vdd} pwl(0 0 0.5u 0 0.501u {vdd})
Ren enin en 1k

* CORE AND DC PATH
* Zero-volt sources stand in for Lg, L1 and Ls, which carry the gate bias and the drain current.
xcore vdd 0 en band rfin rfout na nb ng ns guestband_core
Rband band 0 1k
Vlg na nb 0
Vl1 nb ng 0
Vls ns 0 0
Rs rfin 0 50
Cmixer rfout 0 100f

.control
set num_threads=1
option abstol=1e-15
tran 2n 4.5u
meas tran idd_on_avg avg i(Vdd) from=4u to=4.5u
meas tran id_m1_avg avg i(Vls) from=4u to=4.5u
let core_idd_on_ma = -1e3*idd_on_avg
let core_id_m1_ma = 1e3*id_m1_avg
print core_idd_on_ma core_id_m1_ma
if core_id_m1_ma < 1
  echo "bias check failed: M1 carries $&core_id_m1_ma mA"
  quit 1
end
.endc
.end
