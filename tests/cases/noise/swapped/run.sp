* noise budget case: an extracted-style core with half of each device's fingers written reversed
.include cells.spice
.subckt coil p n l=1n
Lcoil p mid {l}
Rseries mid n {1e-9}
Rparallel p n {1e3}
.ends coil
.subckt guestband_lna VDD VSS EN RFIN RFOUT
xcore VDD VSS EN RFIN RFOUT NA NB NG NS guestband_core
xlg NA NB coil l={lg}
xls NS VSS coil l={ls}
.ends guestband_lna
Vs src 0 dc 0 ac 1
Rs src rfin 50
xdut vdd 0 en rfin rfout guestband_lna
.end
