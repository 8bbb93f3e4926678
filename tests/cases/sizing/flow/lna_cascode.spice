* ideal stand-in for lna_cascode: 60 mS above a 0.5 V threshold, 0.92 pF plus a 6 um Cex
.subckt lna_cascode RFOUT NG NS VCAS VSS
cgs NG NS 0.92p
bdrain RFOUT NS i = {0.06*(v(NG,NS)-0.5)}
XC1 NG NS sky130_fd_pr__cap_mim_m3_1 W=6 L=6 MF=1 m=1
.ends

* typical area capacitance only, so the case runs without the kit
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1 mf=1
cmim c0 c1 {2e-15*(w+0.15)*(l+0.15)}
.ends
