* guestband_lna_spread: guestband_lna with Cc and C1 moved, for the MIM spread of make spread
.include match_values.spice
.include coil.spice
.include guestband_core.spice

* The spread capacitors sit on the core's pins NA, NB and NG, which guestband_lna keeps inside,
* so this level repeats its core and coils. A test holds the two bodies equal.
.subckt guestband_lna_spread VDD VSS EN BAND RFIN RFOUT spread_cc=0 spread_c1=0
xcore VDD VSS EN BAND RFIN RFOUT NA NB NG NS guestband_core

* COILS, outside the drawn core
xlg NA NB coil l={lg}
xl1 NB NG coil l={l1}
xls NS VSS coil l={ls}

* MIM SPREAD
* Fractions of the drawn Cc and C1, in parallel with them
cspreadcc NA RFIN {spread_cc*cc_drawn}
cspreadc1 NG NB {spread_c1*c1_drawn}
.ends guestband_lna_spread
