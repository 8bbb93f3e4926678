v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Four separate strips, because ngspice drops m on the kit's poly resistor subcircuit} 40 -270 0 0 0.2 0.2 {}
T {RL: four 9.3 um strips of 5.73 um poly in parallel make about 150 ohm and keep 4.2 mA near 0.2 mA per um of width} 40 -300 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -240 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -210 0 0 {name=p2 lab=RFOUT}
C {devices/iopin.sym} 40 -180 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 -160 0 0 {name=R1
L=9.3
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -190 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 300 -130 0 0 {name=l2 lab=RFOUT}
C {devices/lab_pin.sym} 280 -160 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 420 -160 0 0 {name=R2
L=9.3
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 -190 0 0 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l5 lab=RFOUT}
C {devices/lab_pin.sym} 400 -160 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 540 -160 0 0 {name=R3
L=9.3
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 540 -190 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 540 -130 0 0 {name=l8 lab=RFOUT}
C {devices/lab_pin.sym} 520 -160 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 660 -160 0 0 {name=R4
L=9.3
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 660 -190 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 660 -130 0 0 {name=l11 lab=RFOUT}
C {devices/lab_pin.sym} 640 -160 0 0 {name=l12 lab=VSS}
