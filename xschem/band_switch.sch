v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MSW: 60 um in 5 um fingers, about 15 ohm on at tt and 20 ohm at ss_hot; its width is set by the capacitance it hangs on NB and NG, not by Ron} 40 -760 0 0 0.2 0.2 {}
T {MSW drain (the side with fewer diffusion strips) faces NB, where the node swings most} 40 -730 0 0 0.2 0.2 {}
T {CBA, CBB: 7.3 pF each. Their met3 bottom plates hang on NB and NG with the switch off, so they are kept as small as the match at 1575 MHz allows} 40 -700 0 0 0.2 0.2 {}
T {Bottom plates on SA and SB, so NB and NG see only the top plates} 40 -670 0 0 0.2 0.2 {}
T {RHA, RHB: about 20 kohm hold SA and SB at VSS, so MSW gets the whole VDD of gate drive with no body effect} 40 -640 0 0 0.2 0.2 {}
T {MFA, MFB short the hold resistors while FC is high, so the blocking MIMs charge inside the one-shot} 40 -610 0 0 0.2 0.2 {}
T {Two inverters from BAND; PMOS at L 0.25 for low leakage asleep at ff and 85 C} 40 -580 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -500 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -470 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 40 -440 0 0 {name=p3 lab=BAND}
C {devices/iopin.sym} 40 -410 0 0 {name=p4 lab=FC}
C {devices/iopin.sym} 40 -380 0 0 {name=p5 lab=NB}
C {devices/iopin.sym} 40 -350 0 0 {name=p6 lab=NG}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=MSW
L=0.15
W=60
nf=12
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
C {devices/lab_pin.sym} 320 -330 0 1 {name=l1 lab=SA}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l2 lab=SWG}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l3 lab=SB}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -300 0 0 {name=CBA model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 500 -330 0 0 {name=l5 lab=NB}
C {devices/lab_pin.sym} 500 -270 0 0 {name=l6 lab=SA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 -300 0 0 {name=CBB model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l7 lab=NG}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l8 lab=SB}
C {sky130_fd_pr/res_high_po_0p35.sym} 760 -300 0 0 {name=RHA
L=19
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 760 -330 0 0 {name=l9 lab=SA}
C {devices/lab_pin.sym} 760 -270 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 740 -300 0 0 {name=l11 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 -300 0 0 {name=RHB
L=19
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 880 -330 0 0 {name=l12 lab=SB}
C {devices/lab_pin.sym} 880 -270 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 860 -300 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=MFA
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
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l15 lab=SA}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l16 lab=FC}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -300 0 0 {name=MFB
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
C {devices/lab_pin.sym} 1160 -330 0 1 {name=l19 lab=SB}
C {devices/lab_pin.sym} 1120 -300 0 0 {name=l20 lab=FC}
C {devices/lab_pin.sym} 1160 -270 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 1160 -300 0 1 {name=l22 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -120 0 0 {name=MI1P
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
C {devices/lab_pin.sym} 320 -150 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 280 -120 0 0 {name=l24 lab=BAND}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l25 lab=BANDB}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l26 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -20 0 0 {name=MI1N
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 320 -50 0 1 {name=l27 lab=BANDB}
C {devices/lab_pin.sym} 280 -20 0 0 {name=l28 lab=BAND}
C {devices/lab_pin.sym} 320 10 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 320 -20 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -120 0 0 {name=MI2P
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
C {devices/lab_pin.sym} 520 -150 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 480 -120 0 0 {name=l32 lab=BANDB}
C {devices/lab_pin.sym} 520 -90 0 1 {name=l33 lab=SWG}
C {devices/lab_pin.sym} 520 -120 0 1 {name=l34 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -20 0 0 {name=MI2N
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
C {devices/lab_pin.sym} 520 -50 0 1 {name=l35 lab=SWG}
C {devices/lab_pin.sym} 480 -20 0 0 {name=l36 lab=BANDB}
C {devices/lab_pin.sym} 520 10 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 520 -20 0 1 {name=l38 lab=VSS}
