* ideal stand-in for lna_cascode: 1 pF gate-source and 6 mS from RFOUT to NS
.subckt lna_cascode RFOUT NG NS VCAS VSS
cgs NG NS 1p
gm RFOUT NS NG NS 6m
.ends
