* ideal stand-in for lna_load
.subckt lna_load VDD RFOUT VSS
rl VDD RFOUT 150
.ends
