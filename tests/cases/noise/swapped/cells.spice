* extracted-style core of the case, drain and source exchanged on every second finger
.subckt guestband_core VDD VSS EN RFIN RFOUT NA NB NG NS
X0 xcascode_MID NG NS VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X1 NS NG xcascode_MID VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X2 RFOUT VCAS xcascode_MID VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=1.55 ps=10.62 w=5 l=0.15
X3 xcascode_MID VCAS RFOUT VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=1.55 ps=10.62 w=5 l=0.15
X4 VDD RFOUT VSS sky130_fd_pr__res_high_po_5p73 l=9.3
X5 NB NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X6 VDD VCAS RFOUT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X7 VCAS VCAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5
X8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X9 NA RFIN sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X10 RFIN NA sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X11 NG NB sky130_fd_pr__cap_mim_m3_1 l=24 w=24
X12 VCAS VSS sky130_fd_pr__cap_mim_m3_1 l=32 w=32
C0 NG VSS 31.2f
.ends
