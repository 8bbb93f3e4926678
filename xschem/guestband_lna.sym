v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -40 -50 -40 50 {}
L 4 -40 -50 50 0 {}
L 4 -40 50 50 0 {}
L 4 -80 0 -40 0 {}
L 4 50 0 80 0 {}
L 4 -10 -70 -10 -33.33 {}
L 4 -10 33.33 -10 70 {}
L 4 10 -70 10 -22.22 {}
L 4 10 22.22 10 70 {}
B 5 -12.5 -72.5 -7.5 -67.5 {name=VDD dir=inout pinnumber=1}
B 5 -12.5 67.5 -7.5 72.5 {name=VSS dir=inout pinnumber=2}
B 5 7.5 -72.5 12.5 -67.5 {name=EN dir=in pinnumber=3}
B 5 7.5 67.5 12.5 72.5 {name=BAND dir=in pinnumber=4}
B 5 -82.5 -2.5 -77.5 2.5 {name=RFIN dir=in pinnumber=5}
B 5 77.5 -2.5 82.5 2.5 {name=RFOUT dir=out pinnumber=6}
T {@symname} -35 55 0 0 0.2 0.2 {}
T {@name} 30 -40 0 0 0.2 0.2 {}
T {VDD} -16 -29 0 0 0.12 0.12 {}
T {VSS} -16 22 0 0 0.12 0.12 {}
T {EN} 3 -17 0 0 0.12 0.12 {}
T {BAND} 3 8 0 0 0.12 0.12 {}
T {RFIN} -75 -12 0 0 0.12 0.12 {}
T {RFOUT} 55 -12 0 0 0.12 0.12 {}
