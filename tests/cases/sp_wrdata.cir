* resistive tee with a shunt capacitor, two-port s-parameters
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 0 portnum 2 z0 50
R1 in mid 20
C1 mid 0 1p
R2 mid out 30
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 3 1e9 3e9
let s11mag = mag(S_1_1)
wrdata sp_tee.txt S_1_1 S_1_2 S_2_1 S_2_2 s11mag
.endc
.end
