v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M1: 700 um in 5 um fingers gives gm about 63 mS at 4.2 mA (gm/Id 15), Cgg about 0.9 pF} 40 -460 0 0 0.2 0.2 {}
T {M2: half of M1, so its drain loads RFOUT less while it still stays saturated at ss_hot} 40 -430 0 0 0.2 0.2 {}
T {No Cex: any capacitance added at the gate lowers fT and raises the 2.44 GHz noise figure} 40 -400 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -340 0 0 {name=p1 lab=RFOUT}
C {devices/iopin.sym} 40 -310 0 0 {name=p2 lab=NG}
C {devices/iopin.sym} 40 -280 0 0 {name=p3 lab=NS}
C {devices/iopin.sym} 40 -250 0 0 {name=p4 lab=VCAS}
C {devices/iopin.sym} 40 -220 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -280 0 0 {name=M2
L=0.15
W=350
nf=70
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -310 0 1 {name=l1 lab=RFOUT}
C {devices/lab_pin.sym} 280 -280 0 0 {name=l2 lab=VCAS}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l3 lab=MID}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -140 0 0 {name=M1
L=0.15
W=700
nf=140
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l5 lab=MID}
C {devices/lab_pin.sym} 280 -140 0 0 {name=l6 lab=NG}
C {devices/lab_pin.sym} 320 -110 0 1 {name=l7 lab=NS}
C {devices/lab_pin.sym} 320 -140 0 1 {name=l8 lab=VSS}
