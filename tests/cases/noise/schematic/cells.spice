* cells of the schematic case
.subckt bias_gm VDD VSS IREP
XMN1 IREP IREP VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
.ends
.subckt lna_cascode RFOUT NG NS VCAS VSS
XM2 RFOUT VCAS MID VSS sky130_fd_pr__nfet_01v8 L=0.15 W=350 nf=70 mult=1 m=1
XM1 MID NG NS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=700 nf=140 mult=1 m=1
.ends
.subckt lna_load VDD RFOUT VSS
XR1 RFOUT VDD VSS sky130_fd_pr__res_high_po_5p73 L=9.3 mult=1 m=1
.ends
