v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RL: four 9.3 um strips of 5.73 um poly in parallel make about 150 ohm and keep 4.2 mA near 0.2 mA per um of width} 40 -300 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -240 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -210 0 0 {name=p2 lab=RFOUT}
C {devices/iopin.sym} 40 -180 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 -160 0 0 {name=R1
L=9.3
model=res_high_po_5p73
spiceprefix=X
mult=4}
C {devices/lab_pin.sym} 300 -190 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 300 -130 0 0 {name=l2 lab=RFOUT}
C {devices/lab_pin.sym} 280 -160 0 0 {name=l3 lab=VSS}
