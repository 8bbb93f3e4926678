v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Every PMOS except MSENSE1 and MSENSE2 is L=0.25, because an L=0.15 pfet_01v8 leaks about 57 nA/um at ff 85 C} 40 -820 0 0 0.2 0.2 {}
T {MIN: its output resistance stays small against R1, so both EN edges see nearly the same RC} 40 -790 0 0 0.2 0.2 {}
T {R1 (15.4 kohm) and C1 (0.25 pF) give 3.8 ns into MTRIG, which switches near 0.63 and 0.36 of VDD} 40 -760 0 0 0.2 0.2 {}
T {Rejected pulse width 3.7 to 8.3 ns over the corners, so 3 ns never passes and 10 ns always does} 40 -730 0 0 0.2 0.2 {}
T {MTRIG hysteresis stretches any low pulse that gets through to at least 2.3 ns at ENI (ff 85 C)} 40 -700 0 0 0.2 0.2 {}
T {MENI, MENIB: 5 um and 24 um keep the 0.5 pF edges under 0.75 ns at ss -40 C 1.62 V} 40 -670 0 0 0.2 0.2 {}
T {MRESET: 2 um empties C2 to a few mV within the shortest ENI low pulse} 40 -640 0 0 0.2 0.2 {}
T {C2 (0.68 pF) reaches the MSENSE threshold about 380 ns after ENI rises at tt; the pulse must outlast 1.5 times the charge of Cc and the blocking MIMs of band_switch at ss_cold} 40 -610 0 0 0.2 0.2 {}
T {MSENSE: weak 0.42/1 PMOS and a long feedback NMOS set the rising threshold at 0.80 V (0.76 to 0.83 V over the corners)} 40 -580 0 0 0.2 0.2 {}
T {MSET holds TIMING_LOW high while asleep, so a wake starts a pulse without relying on the MSENSE falling threshold (0.13 V at ss -40 C)} 40 -550 0 0 0.2 0.2 {}
T {MFC, MFCB: 2 um and 9 um for 0.2 pF} 40 -520 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -440 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -410 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 40 -380 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} 40 -350 0 0 {name=p4 lab=ITM}
C {devices/iopin.sym} 40 -320 0 0 {name=p5 lab=ENI}
C {devices/iopin.sym} 40 -290 0 0 {name=p6 lab=ENIB}
C {devices/iopin.sym} 40 -260 0 0 {name=p7 lab=FC}
C {devices/iopin.sym} 40 -230 0 0 {name=p8 lab=FCB}
C {sky130_fd_pr/pfet_01v8.sym} 300 -440 0 0 {name=MIN_P
L=0.25
W=2.5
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
C {devices/lab_pin.sym} 320 -470 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 280 -440 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 320 -410 0 1 {name=l3 lab=EN_INVERTED}
C {devices/lab_pin.sym} 320 -440 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -340 0 0 {name=MIN_N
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
C {devices/lab_pin.sym} 320 -370 0 1 {name=l5 lab=EN_INVERTED}
C {devices/lab_pin.sym} 280 -340 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 320 -310 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 -340 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 556 -440 0 0 {name=R1
L=14.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 556 -470 0 0 {name=l9 lab=EN_INVERTED}
C {devices/lab_pin.sym} 556 -410 0 0 {name=l10 lab=EN_FILTERED}
C {devices/lab_pin.sym} 536 -440 0 0 {name=l11 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 556 -300 0 0 {name=C1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 556 -330 0 0 {name=l12 lab=EN_FILTERED}
C {devices/lab_pin.sym} 556 -270 0 0 {name=l13 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 812 -440 0 0 {name=MTRIG1
L=0.25
W=1.8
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
C {devices/lab_pin.sym} 832 -470 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 792 -440 0 0 {name=l15 lab=EN_FILTERED}
C {devices/lab_pin.sym} 832 -410 0 1 {name=l16 lab=TRIGGER_UP}
C {devices/lab_pin.sym} 832 -440 0 1 {name=l17 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 812 -340 0 0 {name=MTRIG2
L=0.25
W=1.8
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
C {devices/lab_pin.sym} 832 -370 0 1 {name=l18 lab=TRIGGER_UP}
C {devices/lab_pin.sym} 792 -340 0 0 {name=l19 lab=EN_FILTERED}
C {devices/lab_pin.sym} 832 -310 0 1 {name=l20 lab=EN_CLEAN}
C {devices/lab_pin.sym} 832 -340 0 1 {name=l21 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1036 -340 0 0 {name=MTRIG3
L=0.25
W=0.42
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
C {devices/lab_pin.sym} 1056 -370 0 1 {name=l22 lab=TRIGGER_UP}
C {devices/lab_pin.sym} 1016 -340 0 0 {name=l23 lab=EN_CLEAN}
C {devices/lab_pin.sym} 1056 -310 0 1 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 1056 -340 0 1 {name=l25 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 812 -240 0 0 {name=MTRIG4
L=0.15
W=0.6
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
C {devices/lab_pin.sym} 832 -270 0 1 {name=l26 lab=EN_CLEAN}
C {devices/lab_pin.sym} 792 -240 0 0 {name=l27 lab=EN_FILTERED}
C {devices/lab_pin.sym} 832 -210 0 1 {name=l28 lab=TRIGGER_DOWN}
C {devices/lab_pin.sym} 832 -240 0 1 {name=l29 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 812 -140 0 0 {name=MTRIG5
L=0.15
W=0.6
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
C {devices/lab_pin.sym} 832 -170 0 1 {name=l30 lab=TRIGGER_DOWN}
C {devices/lab_pin.sym} 792 -140 0 0 {name=l31 lab=EN_FILTERED}
C {devices/lab_pin.sym} 832 -110 0 1 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 832 -140 0 1 {name=l33 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1036 -240 0 0 {name=MTRIG6
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1056 -270 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 1016 -240 0 0 {name=l35 lab=EN_CLEAN}
C {devices/lab_pin.sym} 1056 -210 0 1 {name=l36 lab=TRIGGER_DOWN}
C {devices/lab_pin.sym} 1056 -240 0 1 {name=l37 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1356 -440 0 0 {name=MSPLIT_P
L=0.25
W=0.84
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
C {devices/lab_pin.sym} 1376 -470 0 1 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 1336 -440 0 0 {name=l39 lab=EN_CLEAN}
C {devices/lab_pin.sym} 1376 -410 0 1 {name=l40 lab=EN_CLEAN_B}
C {devices/lab_pin.sym} 1376 -440 0 1 {name=l41 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1356 -340 0 0 {name=MSPLIT_N
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1376 -370 0 1 {name=l42 lab=EN_CLEAN_B}
C {devices/lab_pin.sym} 1336 -340 0 0 {name=l43 lab=EN_CLEAN}
C {devices/lab_pin.sym} 1376 -310 0 1 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 1376 -340 0 1 {name=l45 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -440 0 0 {name=MPRE1_P
L=0.25
W=4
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
C {devices/lab_pin.sym} 1600 -470 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 1560 -440 0 0 {name=l47 lab=EN_CLEAN}
C {devices/lab_pin.sym} 1600 -410 0 1 {name=l48 lab=SLEEP}
C {devices/lab_pin.sym} 1600 -440 0 1 {name=l49 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -340 0 0 {name=MPRE1_N
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 1600 -370 0 1 {name=l50 lab=SLEEP}
C {devices/lab_pin.sym} 1560 -340 0 0 {name=l51 lab=EN_CLEAN}
C {devices/lab_pin.sym} 1600 -310 0 1 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 1600 -340 0 1 {name=l53 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -200 0 0 {name=MPRE2_P
L=0.25
W=4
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
C {devices/lab_pin.sym} 1600 -230 0 1 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 1560 -200 0 0 {name=l55 lab=EN_CLEAN_B}
C {devices/lab_pin.sym} 1600 -170 0 1 {name=l56 lab=AWAKE}
C {devices/lab_pin.sym} 1600 -200 0 1 {name=l57 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -100 0 0 {name=MPRE2_N
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 1600 -130 0 1 {name=l58 lab=AWAKE}
C {devices/lab_pin.sym} 1560 -100 0 0 {name=l59 lab=EN_CLEAN_B}
C {devices/lab_pin.sym} 1600 -70 0 1 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 1600 -100 0 1 {name=l61 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1804 -440 0 0 {name=MENI_P
L=0.25
W=24
nf=4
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
C {devices/lab_pin.sym} 1824 -470 0 1 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 1784 -440 0 0 {name=l63 lab=SLEEP}
C {devices/lab_pin.sym} 1824 -410 0 1 {name=l64 lab=ENI}
C {devices/lab_pin.sym} 1824 -440 0 1 {name=l65 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1804 -340 0 0 {name=MENI_N
L=0.15
W=5
nf=2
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
C {devices/lab_pin.sym} 1824 -370 0 1 {name=l66 lab=ENI}
C {devices/lab_pin.sym} 1784 -340 0 0 {name=l67 lab=SLEEP}
C {devices/lab_pin.sym} 1824 -310 0 1 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 1824 -340 0 1 {name=l69 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1804 -200 0 0 {name=MENIB_P
L=0.25
W=24
nf=4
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
C {devices/lab_pin.sym} 1824 -230 0 1 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 1784 -200 0 0 {name=l71 lab=AWAKE}
C {devices/lab_pin.sym} 1824 -170 0 1 {name=l72 lab=ENIB}
C {devices/lab_pin.sym} 1824 -200 0 1 {name=l73 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1804 -100 0 0 {name=MENIB_N
L=0.15
W=5
nf=2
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
C {devices/lab_pin.sym} 1824 -130 0 1 {name=l74 lab=ENIB}
C {devices/lab_pin.sym} 1784 -100 0 0 {name=l75 lab=AWAKE}
C {devices/lab_pin.sym} 1824 -70 0 1 {name=l76 lab=VSS}
C {devices/lab_pin.sym} 1824 -100 0 1 {name=l77 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MRESET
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
C {devices/lab_pin.sym} 320 70 0 1 {name=l78 lab=ITM}
C {devices/lab_pin.sym} 280 100 0 0 {name=l79 lab=SLEEP}
C {devices/lab_pin.sym} 320 130 0 1 {name=l80 lab=VSS}
C {devices/lab_pin.sym} 320 100 0 1 {name=l81 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 556 100 0 0 {name=C2 model=cap_mim_m3_1 W=18.3 L=18.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 556 70 0 0 {name=l82 lab=ITM}
C {devices/lab_pin.sym} 556 130 0 0 {name=l83 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 812 0 0 0 {name=MSENSE1
L=1
W=0.42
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
C {devices/lab_pin.sym} 832 -30 0 1 {name=l84 lab=VDD}
C {devices/lab_pin.sym} 792 0 0 0 {name=l85 lab=ITM}
C {devices/lab_pin.sym} 832 30 0 1 {name=l86 lab=SENSE_UP}
C {devices/lab_pin.sym} 832 0 0 1 {name=l87 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 812 100 0 0 {name=MSENSE2
L=1
W=0.42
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
C {devices/lab_pin.sym} 832 70 0 1 {name=l88 lab=SENSE_UP}
C {devices/lab_pin.sym} 792 100 0 0 {name=l89 lab=ITM}
C {devices/lab_pin.sym} 832 130 0 1 {name=l90 lab=TIMING_LOW}
C {devices/lab_pin.sym} 832 100 0 1 {name=l91 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1036 100 0 0 {name=MSENSE3
L=0.25
W=0.42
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
C {devices/lab_pin.sym} 1056 70 0 1 {name=l92 lab=SENSE_UP}
C {devices/lab_pin.sym} 1016 100 0 0 {name=l93 lab=TIMING_LOW}
C {devices/lab_pin.sym} 1056 130 0 1 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 1056 100 0 1 {name=l95 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 812 200 0 0 {name=MSENSE4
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
C {devices/lab_pin.sym} 832 170 0 1 {name=l96 lab=TIMING_LOW}
C {devices/lab_pin.sym} 792 200 0 0 {name=l97 lab=ITM}
C {devices/lab_pin.sym} 832 230 0 1 {name=l98 lab=SENSE_DOWN}
C {devices/lab_pin.sym} 832 200 0 1 {name=l99 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 812 300 0 0 {name=MSENSE5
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
C {devices/lab_pin.sym} 832 270 0 1 {name=l100 lab=SENSE_DOWN}
C {devices/lab_pin.sym} 792 300 0 0 {name=l101 lab=ITM}
C {devices/lab_pin.sym} 832 330 0 1 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 832 300 0 1 {name=l103 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1036 200 0 0 {name=MSENSE6
L=2
W=0.42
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
C {devices/lab_pin.sym} 1056 170 0 1 {name=l104 lab=VDD}
C {devices/lab_pin.sym} 1016 200 0 0 {name=l105 lab=TIMING_LOW}
C {devices/lab_pin.sym} 1056 230 0 1 {name=l106 lab=SENSE_DOWN}
C {devices/lab_pin.sym} 1056 200 0 1 {name=l107 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1356 0 0 0 {name=MSET
L=0.25
W=1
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
C {devices/lab_pin.sym} 1376 -30 0 1 {name=l108 lab=VDD}
C {devices/lab_pin.sym} 1336 0 0 0 {name=l109 lab=AWAKE}
C {devices/lab_pin.sym} 1376 30 0 1 {name=l110 lab=TIMING_LOW}
C {devices/lab_pin.sym} 1376 0 0 1 {name=l111 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1580 0 0 0 {name=MNAND1
L=0.25
W=1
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
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l112 lab=VDD}
C {devices/lab_pin.sym} 1560 0 0 0 {name=l113 lab=AWAKE}
C {devices/lab_pin.sym} 1600 30 0 1 {name=l114 lab=FCB_FIRST}
C {devices/lab_pin.sym} 1600 0 0 1 {name=l115 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1804 0 0 0 {name=MNAND2
L=0.25
W=1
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
C {devices/lab_pin.sym} 1824 -30 0 1 {name=l116 lab=VDD}
C {devices/lab_pin.sym} 1784 0 0 0 {name=l117 lab=TIMING_LOW}
C {devices/lab_pin.sym} 1824 30 0 1 {name=l118 lab=FCB_FIRST}
C {devices/lab_pin.sym} 1824 0 0 1 {name=l119 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1580 100 0 0 {name=MNAND3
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
C {devices/lab_pin.sym} 1600 70 0 1 {name=l120 lab=FCB_FIRST}
C {devices/lab_pin.sym} 1560 100 0 0 {name=l121 lab=AWAKE}
C {devices/lab_pin.sym} 1600 130 0 1 {name=l122 lab=NAND_MIDDLE}
C {devices/lab_pin.sym} 1600 100 0 1 {name=l123 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1580 200 0 0 {name=MNAND4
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
C {devices/lab_pin.sym} 1600 170 0 1 {name=l124 lab=NAND_MIDDLE}
C {devices/lab_pin.sym} 1560 200 0 0 {name=l125 lab=TIMING_LOW}
C {devices/lab_pin.sym} 1600 230 0 1 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 1600 200 0 1 {name=l127 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2028 0 0 0 {name=MFCSPLIT_P
L=0.25
W=0.84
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
C {devices/lab_pin.sym} 2048 -30 0 1 {name=l128 lab=VDD}
C {devices/lab_pin.sym} 2008 0 0 0 {name=l129 lab=FCB_FIRST}
C {devices/lab_pin.sym} 2048 30 0 1 {name=l130 lab=FC_FIRST}
C {devices/lab_pin.sym} 2048 0 0 1 {name=l131 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2028 100 0 0 {name=MFCSPLIT_N
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 2048 70 0 1 {name=l132 lab=FC_FIRST}
C {devices/lab_pin.sym} 2008 100 0 0 {name=l133 lab=FCB_FIRST}
C {devices/lab_pin.sym} 2048 130 0 1 {name=l134 lab=VSS}
C {devices/lab_pin.sym} 2048 100 0 1 {name=l135 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2252 0 0 0 {name=MFCPRE1_P
L=0.25
W=2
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
C {devices/lab_pin.sym} 2272 -30 0 1 {name=l136 lab=VDD}
C {devices/lab_pin.sym} 2232 0 0 0 {name=l137 lab=FCB_FIRST}
C {devices/lab_pin.sym} 2272 30 0 1 {name=l138 lab=FC_SECOND}
C {devices/lab_pin.sym} 2272 0 0 1 {name=l139 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2252 100 0 0 {name=MFCPRE1_N
L=0.15
W=0.6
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
C {devices/lab_pin.sym} 2272 70 0 1 {name=l140 lab=FC_SECOND}
C {devices/lab_pin.sym} 2232 100 0 0 {name=l141 lab=FCB_FIRST}
C {devices/lab_pin.sym} 2272 130 0 1 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 2272 100 0 1 {name=l143 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2252 240 0 0 {name=MFCPRE2_P
L=0.25
W=2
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
C {devices/lab_pin.sym} 2272 210 0 1 {name=l144 lab=VDD}
C {devices/lab_pin.sym} 2232 240 0 0 {name=l145 lab=FC_FIRST}
C {devices/lab_pin.sym} 2272 270 0 1 {name=l146 lab=FCB_SECOND}
C {devices/lab_pin.sym} 2272 240 0 1 {name=l147 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2252 340 0 0 {name=MFCPRE2_N
L=0.15
W=0.6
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
C {devices/lab_pin.sym} 2272 310 0 1 {name=l148 lab=FCB_SECOND}
C {devices/lab_pin.sym} 2232 340 0 0 {name=l149 lab=FC_FIRST}
C {devices/lab_pin.sym} 2272 370 0 1 {name=l150 lab=VSS}
C {devices/lab_pin.sym} 2272 340 0 1 {name=l151 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2476 0 0 0 {name=MFCB_P
L=0.25
W=9
nf=2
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
C {devices/lab_pin.sym} 2496 -30 0 1 {name=l152 lab=VDD}
C {devices/lab_pin.sym} 2456 0 0 0 {name=l153 lab=FC_SECOND}
C {devices/lab_pin.sym} 2496 30 0 1 {name=l154 lab=FCB}
C {devices/lab_pin.sym} 2496 0 0 1 {name=l155 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2476 100 0 0 {name=MFCB_N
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
C {devices/lab_pin.sym} 2496 70 0 1 {name=l156 lab=FCB}
C {devices/lab_pin.sym} 2456 100 0 0 {name=l157 lab=FC_SECOND}
C {devices/lab_pin.sym} 2496 130 0 1 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 2496 100 0 1 {name=l159 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2476 240 0 0 {name=MFC_P
L=0.25
W=9
nf=2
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
C {devices/lab_pin.sym} 2496 210 0 1 {name=l160 lab=VDD}
C {devices/lab_pin.sym} 2456 240 0 0 {name=l161 lab=FCB_SECOND}
C {devices/lab_pin.sym} 2496 270 0 1 {name=l162 lab=FC}
C {devices/lab_pin.sym} 2496 240 0 1 {name=l163 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2476 340 0 0 {name=MFC_N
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
C {devices/lab_pin.sym} 2496 310 0 1 {name=l164 lab=FC}
C {devices/lab_pin.sym} 2456 340 0 0 {name=l165 lab=FCB_SECOND}
C {devices/lab_pin.sym} 2496 370 0 1 {name=l166 lab=VSS}
C {devices/lab_pin.sym} 2496 340 0 1 {name=l167 lab=VSS}
