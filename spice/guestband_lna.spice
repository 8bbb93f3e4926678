* guestband_lna: the drawn core with its three coils
.include match_values.spice
.include coil.spice
.include guestband_core.spice

.subckt guestband_lna VDD VSS EN BAND RFIN RFOUT
xcore VDD VSS EN BAND RFIN RFOUT NA NB NG NS guestband_core

* COILS, outside the drawn core
xlg NA NB coil l={lg}
xl1 NB NG coil l={l1}
xls NS VSS coil l={ls}
.ends guestband_lna
