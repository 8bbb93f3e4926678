* guestband_lna: the drawn core with its three coils
.include match_values.spice
.include coil.spice
.include guestband_core.spice

.subckt guestband_lna VDD VSS EN RFIN RFOUT spread_cc=0 spread_c1=0
xcore VDD VSS EN RFIN RFOUT NA NB NG NS guestband_core

* COILS, outside the drawn core
xlg NA NB coil l={lg}
xl1 NB NG coil l={l1}
xls NS VSS coil l={ls}

* MIM SPREAD
* Cc and C1 moved by a fraction of their drawn value, for the spread run of the ac and noise
* benches. Both are zero in every other run.
cspreadcc NA RFIN {spread_cc*cc_drawn}
cspreadc1 NG NB {spread_c1*c1_drawn}
.ends guestband_lna
