* rc low pass written with wrdata, ac and tran
V1 in 0 dc 0 ac 1 sin(0 1 1e9)
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 1 1e8 1e9
wrdata rc_ac.txt v(out) v(in)
tran 0.1n 1n
wrdata rc_tran.txt v(out) v(in)
.endc
.end
