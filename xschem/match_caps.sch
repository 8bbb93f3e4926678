v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cc: three 30 um squares, about 5.5 pF, where the 2.44 GHz noise figure of the solved match is least} 40 -340 0 0 0.2 0.2 {}
T {C1: a larger C1 lowers the tank and its loss at 2.44 GHz, a smaller one lets the GNSS state match; 22 um holds both states' acceptance} 40 -310 0 0 0.2 0.2 {}
T {Bottom plates face the 50 ohm side and NB, to keep the gate node clean} 40 -280 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -240 0 0 {name=p1 lab=RFIN}
C {devices/iopin.sym} 40 -210 0 0 {name=p2 lab=NA}
C {devices/iopin.sym} 40 -180 0 0 {name=p3 lab=NB}
C {devices/iopin.sym} 40 -150 0 0 {name=p4 lab=NG}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -160 0 0 {name=Cc model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 300 -190 0 0 {name=l1 lab=NA}
C {devices/lab_pin.sym} 300 -130 0 0 {name=l2 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -160 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 -190 0 0 {name=l3 lab=NG}
C {devices/lab_pin.sym} 460 -130 0 0 {name=l4 lab=NB}
