* extracted-style core of the case
.subckt guestband_core VDD VSS EN RFIN RFOUT NA NB NG NS
X0 xcascode_MID NG NS VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X1 NS NG xcascode_MID VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X2 RFOUT VCAS xcascode_MID VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X3 VDD RFOUT VSS sky130_fd_pr__res_high_po_5p73 l=9.3
X4 IREP IREP VSS VSS sky130_fd_pr__nfet_01v8 w=42 l=0.5
X5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X6 VCAS VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 NG VSS 31.2f
C1 xcascode_MID VSS 12.5f
.ends
