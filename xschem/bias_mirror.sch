v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MR1 is the replica of M1 (five 5 um fingers, N = 28). Its size follows M1 rather than the 20 um^2 rule,} 40 -1200 0 0 0.2 0.2 {}
T {and it sets most of the mirror mismatch (about 2.5% between MR1 and M1, one sigma).} 40 -1170 0 0 0.2 0.2 {}
T {MR2 and RX hold the drain of MR1 at the drain voltage of M1 under M2 (about 0.39 V at tt).} 40 -1140 0 0 0.2 0.2 {}
T {M1 at L 0.15 carries about 8% more current for each 0.1 V on its drain, so a plain diode would not match it.} 40 -1110 0 0 0.2 0.2 {}
T {MR2 takes its gate from IREP through RX, so it conducts as soon as current arrives and VB cannot overshoot.} 40 -1080 0 0 0.2 0.2 {}
T {RFEED is about 5.5 kohm, so RFEED with Cc is near 50 ns. CB (1 pF) keeps VB quiet and adds about 1 ns.} 40 -1050 0 0 0.2 0.2 {}
T {MC1 is M2 at its current density (12 uA per um) and RC stands for the drain drop of M1, so VCAS is near 1.2 V at 50 uA.} 40 -1020 0 0 0.2 0.2 {}
T {RV (about 24 kohm) and CV (2 pF) filter VCAS with a corner near 3 MHz.} 40 -990 0 0 0.2 0.2 {}
T {MF1, MF2 and MF3 close while FC is high. Both bypassed nodes charge from current sources into diodes, so neither passes its final value.} 40 -960 0 0 0.2 0.2 {}
T {MF4 is a half-size dummy on FCB. It takes back the charge that MF1 releases into NA when FC falls.} 40 -930 0 0 0.2 0.2 {}
T {ENI is not used here. The sleep pull-downs MS1 and MS2 run from ENIB.} 40 -900 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -800 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -770 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 40 -740 0 0 {name=p3 lab=IREP}
C {devices/iopin.sym} 40 -710 0 0 {name=p4 lab=IVC}
C {devices/iopin.sym} 40 -680 0 0 {name=p5 lab=NA}
C {devices/iopin.sym} 40 -650 0 0 {name=p6 lab=VCAS}
C {devices/iopin.sym} 40 -620 0 0 {name=p7 lab=ENI}
C {devices/iopin.sym} 40 -590 0 0 {name=p8 lab=ENIB}
C {devices/iopin.sym} 40 -560 0 0 {name=p9 lab=FC}
C {devices/iopin.sym} 40 -530 0 0 {name=p10 lab=FCB}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 -650 0 0 {name=RX
L=5.2
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -680 0 0 {name=l1 lab=IREP}
C {devices/lab_pin.sym} 300 -620 0 0 {name=l2 lab=VB}
C {devices/lab_pin.sym} 280 -650 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -520 0 0 {name=MR2
L=0.15
W=25
nf=5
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
C {devices/lab_pin.sym} 320 -550 0 1 {name=l4 lab=VB}
C {devices/lab_pin.sym} 280 -520 0 0 {name=l5 lab=IREP}
C {devices/lab_pin.sym} 320 -490 0 1 {name=l6 lab=RDRAIN}
C {devices/lab_pin.sym} 320 -520 0 1 {name=l7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=MR1
L=0.15
W=25
nf=5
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
C {devices/lab_pin.sym} 320 -430 0 1 {name=l8 lab=RDRAIN}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l9 lab=VB}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l11 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -400 0 0 {name=CB model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -430 0 0 {name=l12 lab=VB}
C {devices/lab_pin.sym} 500 -370 0 0 {name=l13 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -400 0 0 {name=MS1
L=0.15
W=2
nf=1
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
C {devices/lab_pin.sym} 720 -430 0 1 {name=l14 lab=VB}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l15 lab=ENIB}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l17 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 -550 0 0 {name=RFEED
L=10.6
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -580 0 0 {name=l18 lab=VB}
C {devices/lab_pin.sym} 900 -520 0 0 {name=l19 lab=NA}
C {devices/lab_pin.sym} 880 -550 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -550 0 0 {name=MF1
L=0.15
W=20
nf=1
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
C {devices/lab_pin.sym} 1120 -580 0 1 {name=l21 lab=NA}
C {devices/lab_pin.sym} 1080 -550 0 0 {name=l22 lab=FC}
C {devices/lab_pin.sym} 1120 -520 0 1 {name=l23 lab=VB}
C {devices/lab_pin.sym} 1120 -550 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -400 0 0 {name=MF4
L=0.15
W=10
nf=1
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
C {devices/lab_pin.sym} 1120 -430 0 1 {name=l25 lab=NA}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l26 lab=FCB}
C {devices/lab_pin.sym} 1120 -370 0 1 {name=l27 lab=NA}
C {devices/lab_pin.sym} 1120 -400 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -550 0 0 {name=MC1
L=0.15
W=4
nf=1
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
C {devices/lab_pin.sym} 1320 -580 0 1 {name=l29 lab=IVC}
C {devices/lab_pin.sym} 1280 -550 0 0 {name=l30 lab=IVC}
C {devices/lab_pin.sym} 1320 -520 0 1 {name=l31 lab=VDROP}
C {devices/lab_pin.sym} 1320 -550 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1320 -400 0 0 {name=RC
L=15
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1320 -430 0 0 {name=l33 lab=VDROP}
C {devices/lab_pin.sym} 1320 -370 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 1300 -400 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 -550 0 0 {name=RV
L=23
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 -580 0 0 {name=l36 lab=IVC}
C {devices/lab_pin.sym} 1500 -520 0 0 {name=l37 lab=VCAS}
C {devices/lab_pin.sym} 1480 -550 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -650 0 0 {name=MF2
L=0.15
W=10
nf=1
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
C {devices/lab_pin.sym} 1720 -680 0 1 {name=l39 lab=VCAS}
C {devices/lab_pin.sym} 1680 -650 0 0 {name=l40 lab=FC}
C {devices/lab_pin.sym} 1720 -620 0 1 {name=l41 lab=IVC}
C {devices/lab_pin.sym} 1720 -650 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -500 0 0 {name=MF3
L=0.15
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -530 0 1 {name=l43 lab=IVC}
C {devices/lab_pin.sym} 1680 -500 0 0 {name=l44 lab=FCB}
C {devices/lab_pin.sym} 1720 -470 0 1 {name=l45 lab=VCAS}
C {devices/lab_pin.sym} 1720 -500 0 1 {name=l46 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -400 0 0 {name=CV model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -430 0 0 {name=l47 lab=VCAS}
C {devices/lab_pin.sym} 1900 -370 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -400 0 0 {name=MS2
L=0.15
W=1
nf=1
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
C {devices/lab_pin.sym} 2120 -430 0 1 {name=l49 lab=VCAS}
C {devices/lab_pin.sym} 2080 -400 0 0 {name=l50 lab=ENIB}
C {devices/lab_pin.sym} 2120 -370 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 2120 -400 0 1 {name=l52 lab=VSS}
