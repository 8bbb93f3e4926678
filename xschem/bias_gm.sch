v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MN2 is eight copies of MN1. The loop then runs near weak inversion, where the gm of MN1 is set by RB alone.} 40 -1200 0 0 0.2 0.2 {}
T {MN1 at L 0.5 runs near the current density of the replica in bias_mirror, which keeps the gm of M1 flat over temperature.} 40 -1170 0 0 0.2 0.2 {}
T {RB sets 75 uA a branch at tt, which gives M1 4.2 mA and 63 mS.} 40 -1140 0 0 0.2 0.2 {}
T {Every mirror device is a unit of 24 um^2 (W 24, L 1) or larger, for about 1.5% of current mismatch (one sigma).} 40 -1110 0 0 0.2 0.2 {}
T {MP4 is two units (50 uA), so that VCAS charges within the fast-charge pulse.} 40 -1080 0 0 0.2 0.2 {}
T {MP5 is long, so that about 1.5 uA reaches the one-shot capacitor. It stays saturated up to 1.2 V at 1.62 V.} 40 -1050 0 0 0.2 0.2 {}
T {MP6 and MN3 hold the gate lines at the rails while ENI is low.} 40 -1020 0 0 0.2 0.2 {}
T {The start-up senses NGATE with MN4. MP8 and MP9 stack two thresholds, so the pull-up on DEAD is off once NGATE is up.} 40 -990 0 0 0.2 0.2 {}
T {MN5 pulls PGATE down while DEAD and ENI are both high. MP7 holds DEAD high in sleep, so injection starts as soon as ENI rises.} 40 -960 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -800 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -770 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 40 -740 0 0 {name=p3 lab=ENI}
C {devices/iopin.sym} 40 -710 0 0 {name=p4 lab=ENIB}
C {devices/iopin.sym} 40 -680 0 0 {name=p5 lab=IREP}
C {devices/iopin.sym} 40 -650 0 0 {name=p6 lab=IVC}
C {devices/iopin.sym} 40 -620 0 0 {name=p7 lab=ITM}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=MP1
L=1
W=24
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l2 lab=PGATE}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l3 lab=NGATE}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -600 0 0 {name=MP2
L=1
W=24
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -630 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 480 -600 0 0 {name=l6 lab=PGATE}
C {devices/lab_pin.sym} 520 -570 0 1 {name=l7 lab=PGATE}
C {devices/lab_pin.sym} 520 -600 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=MN1
L=0.5
W=42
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
C {devices/lab_pin.sym} 320 -430 0 1 {name=l9 lab=NGATE}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l10 lab=NGATE}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -400 0 0 {name=MN2
L=0.5
W=42
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l13 lab=PGATE}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l14 lab=NGATE}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l15 lab=RBTOP}
C {devices/lab_pin.sym} 520 -400 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 520 -250 0 0 {name=RB
L=8.48
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 -280 0 0 {name=l17 lab=RBTOP}
C {devices/lab_pin.sym} 520 -220 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 500 -250 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -600 0 0 {name=MP3
L=1
W=24
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -630 0 1 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 680 -600 0 0 {name=l21 lab=PGATE}
C {devices/lab_pin.sym} 720 -570 0 1 {name=l22 lab=IREP}
C {devices/lab_pin.sym} 720 -600 0 1 {name=l23 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 -600 0 0 {name=MP4
L=1
W=24
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -630 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l25 lab=PGATE}
C {devices/lab_pin.sym} 920 -570 0 1 {name=l26 lab=IVC}
C {devices/lab_pin.sym} 920 -600 0 1 {name=l27 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -600 0 0 {name=MP5
L=4
W=7.5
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
C {devices/lab_pin.sym} 1120 -630 0 1 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 1080 -600 0 0 {name=l29 lab=PGATE}
C {devices/lab_pin.sym} 1120 -570 0 1 {name=l30 lab=ITM}
C {devices/lab_pin.sym} 1120 -600 0 1 {name=l31 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -600 0 0 {name=MP6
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -630 0 1 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 1280 -600 0 0 {name=l33 lab=ENI}
C {devices/lab_pin.sym} 1320 -570 0 1 {name=l34 lab=PGATE}
C {devices/lab_pin.sym} 1320 -600 0 1 {name=l35 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -400 0 0 {name=MN3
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
C {devices/lab_pin.sym} 1320 -430 0 1 {name=l36 lab=NGATE}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l37 lab=ENIB}
C {devices/lab_pin.sym} 1320 -370 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 1320 -400 0 1 {name=l39 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -600 0 0 {name=MP7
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -630 0 1 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 1480 -600 0 0 {name=l41 lab=ENI}
C {devices/lab_pin.sym} 1520 -570 0 1 {name=l42 lab=DEAD}
C {devices/lab_pin.sym} 1520 -600 0 1 {name=l43 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -700 0 0 {name=MP8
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
C {devices/lab_pin.sym} 1720 -730 0 1 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 1680 -700 0 0 {name=l45 lab=PULLUP}
C {devices/lab_pin.sym} 1720 -670 0 1 {name=l46 lab=PULLUP}
C {devices/lab_pin.sym} 1720 -700 0 1 {name=l47 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -550 0 0 {name=MP9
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
C {devices/lab_pin.sym} 1720 -580 0 1 {name=l48 lab=PULLUP}
C {devices/lab_pin.sym} 1680 -550 0 0 {name=l49 lab=NGATE}
C {devices/lab_pin.sym} 1720 -520 0 1 {name=l50 lab=DEAD}
C {devices/lab_pin.sym} 1720 -550 0 1 {name=l51 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -400 0 0 {name=MN4
L=0.5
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
C {devices/lab_pin.sym} 1720 -430 0 1 {name=l52 lab=DEAD}
C {devices/lab_pin.sym} 1680 -400 0 0 {name=l53 lab=NGATE}
C {devices/lab_pin.sym} 1720 -370 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 1720 -400 0 1 {name=l55 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -550 0 0 {name=MN5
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
C {devices/lab_pin.sym} 1920 -580 0 1 {name=l56 lab=PGATE}
C {devices/lab_pin.sym} 1880 -550 0 0 {name=l57 lab=DEAD}
C {devices/lab_pin.sym} 1920 -520 0 1 {name=l58 lab=INJECT}
C {devices/lab_pin.sym} 1920 -550 0 1 {name=l59 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -400 0 0 {name=MN6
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
C {devices/lab_pin.sym} 1920 -430 0 1 {name=l60 lab=INJECT}
C {devices/lab_pin.sym} 1880 -400 0 0 {name=l61 lab=ENI}
C {devices/lab_pin.sym} 1920 -370 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 1920 -400 0 1 {name=l63 lab=VSS}
