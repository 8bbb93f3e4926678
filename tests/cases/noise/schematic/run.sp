* noise budget case: the schematic core, hierarchy kept
.include cells.spice
.subckt coil p n l=1n
Lcoil p mid {l}
Rseries mid n {1e-9}
Rparallel p n {1e3}
.ends coil
.subckt guestband_core VDD VSS EN RFIN RFOUT NA NB NG NS
xbias VDD VSS IREP bias_gm
xcascode RFOUT NG NS VCAS VSS lna_cascode
xload VDD RFOUT VSS lna_load
xvcas VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends guestband_core
.subckt guestband_lna VDD VSS EN RFIN RFOUT
xcore VDD VSS EN RFIN RFOUT NA NB NG NS guestband_core
xlg NA NB coil l={lg}
xls NS VSS coil l={ls}
.ends guestband_lna
Vs src 0 dc 0 ac 1
Rs src rfin 50
xdut vdd 0 en rfin rfout guestband_lna
.control
wrdata noise_terms.txt all
.endc
.end
