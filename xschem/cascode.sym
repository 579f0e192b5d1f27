v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -10 80 -10 {}
L 4 -80 120 80 120 {}
L 4 -80 -10 -80 120 {}
L 4 80 -10 80 120 {}
B 5 97.5 7.5 102.5 12.5 {name=VDD dir=inout}
L 4 100 10 80 10 {}
T {VDD} 75 4 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=OUTP dir=inout}
L 4 100 30 80 30 {}
T {OUTP} 75 24 0 1 0.15 0.15 {}
B 5 97.5 47.5 102.5 52.5 {name=OUTN dir=inout}
L 4 100 50 80 50 {}
T {OUTN} 75 44 0 1 0.15 0.15 {}
B 5 97.5 67.5 102.5 72.5 {name=SP dir=inout}
L 4 100 70 80 70 {}
T {SP} 75 64 0 1 0.15 0.15 {}
B 5 97.5 87.5 102.5 92.5 {name=SN dir=inout}
L 4 100 90 80 90 {}
T {SN} 75 84 0 1 0.15 0.15 {}
T {@symname} 0 -30 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 125 0 0 0.2 0.2 {hcenter=true}
