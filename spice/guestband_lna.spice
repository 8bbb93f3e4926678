* guestband_lna: the core with its three coils and estimated wire loads on the core pins
.include match_values.spice
.include wire_loads.spice
.include coil.spice
.include guestband_core.spice

.subckt guestband_lna VDD VSS EN RFIN RFOUT
xcore VDD VSS EN RFIN RFOUT NA NB NG NS guestband_core

* COILS, outside the drawn core
xlg NA NB coil l={lg}
xl1 NB NG coil l={l1}
xls NS VSS coil l={ls}

* WIRE LOADS, estimates until the core is extracted
cwrfin RFIN VSS {cw_rfin}
cwna NA VSS {cw_na}
cwnb NB VSS {cw_nb}
cwng NG VSS {cw_ng}
cwns NS VSS {cw_ns}
cwout RFOUT VSS {cw_rfout}
.ends guestband_lna
