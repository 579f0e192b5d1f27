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
L 4 -80 200 80 200 {}
L 4 -80 -10 -80 200 {}
L 4 80 -10 80 200 {}
B 5 97.5 7.5 102.5 12.5 {name=VDD dir=inout}
L 4 100 10 80 10 {}
T {VDD} 75 4 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=VSS dir=inout}
L 4 100 30 80 30 {}
T {VSS} 75 24 0 1 0.15 0.15 {}
B 5 97.5 47.5 102.5 52.5 {name=SP dir=inout}
L 4 100 50 80 50 {}
T {SP} 75 44 0 1 0.15 0.15 {}
B 5 97.5 67.5 102.5 72.5 {name=SN dir=inout}
L 4 100 70 80 70 {}
T {SN} 75 64 0 1 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=BBP dir=in}
L 4 -100 90 -80 90 {}
T {BBP} -75 84 0 0 0.15 0.15 {}
B 5 -102.5 107.5 -97.5 112.5 {name=BBN dir=in}
L 4 -100 110 -80 110 {}
T {BBN} -75 104 0 0 0.15 0.15 {}
B 5 -102.5 127.5 -97.5 132.5 {name=LO dir=in}
L 4 -100 130 -80 130 {}
T {LO} -75 124 0 0 0.15 0.15 {}
B 5 -102.5 147.5 -97.5 152.5 {name=EN dir=in}
L 4 -100 150 -80 150 {}
T {EN} -75 144 0 0 0.15 0.15 {}
B 5 97.5 167.5 102.5 172.5 {name=TAIL dir=inout}
L 4 100 170 80 170 {}
T {TAIL} 75 164 0 1 0.15 0.15 {}
T {@symname} 0 -30 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 205 0 0 0.2 0.2 {hcenter=true}
