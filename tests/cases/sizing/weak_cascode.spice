* stand-in for lna_cascode that never draws 4.2 mA in the gate sweep
.subckt lna_cascode RFOUT NG NS VCAS VSS
cgs NG NS 1p
gm RFOUT NS NG NS 1m
.ends
