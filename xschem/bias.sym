v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -80 80 -80 80 80 -80 80 -80 -80 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VDD dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VSS dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=SLEEP dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=RAMP_EN dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=VB dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=IMON dir=inout}
L 4 -100 -60 -80 -60 {}
T {VDD} -75 -66 0 0 0.15 0.15 {}
L 4 -100 -20 -80 -20 {}
T {VSS} -75 -26 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
T {SLEEP} -75 14 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
T {RAMP_EN} -75 54 0 0 0.15 0.15 {}
L 4 80 -60 100 -60 {}
T {VB} 75 -66 0 1 0.15 0.15 {}
L 4 80 -20 100 -20 {}
T {IMON} 75 -26 0 1 0.15 0.15 {}
T {@symname} -30 -100 0 0 0.2 0.2 {}
T {@name} -30 85 0 0 0.2 0.2 {}
