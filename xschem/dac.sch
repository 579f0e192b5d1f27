v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MB0
W=192
L=0.5
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l1 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l2 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {base, 24 fingers of 8/0.5, 9 x 24 = 216 fingers, 54 units} 260 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MB1
W=192
L=0.5
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l5 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l6 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {base, 24 fingers of 8/0.5} 660 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=MB2
W=192
L=0.5
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l9 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l10 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {base, 24 fingers of 8/0.5} 1060 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=MB3
W=192
L=0.5
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l13 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l14 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {base, 24 fingers of 8/0.5} 1460 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -450 0 0 {name=MB4
W=192
L=0.5
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 -480 0 1 {name=l17 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 180 -450 0 0 {name=l18 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 220 -420 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -450 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {base, 24 fingers of 8/0.5} 260 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -450 0 0 {name=MB5
W=192
L=0.5
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 -480 0 1 {name=l21 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 580 -450 0 0 {name=l22 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 620 -420 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -450 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {base, 24 fingers of 8/0.5} 660 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -450 0 0 {name=MB6
W=192
L=0.5
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -480 0 1 {name=l25 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 980 -450 0 0 {name=l26 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1020 -420 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -450 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {base, 24 fingers of 8/0.5} 1060 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -450 0 0 {name=MB7
W=192
L=0.5
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -480 0 1 {name=l29 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1380 -450 0 0 {name=l30 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1420 -420 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 -450 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {base, 24 fingers of 8/0.5} 1460 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -700 0 0 {name=MB8
W=192
L=0.5
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 -730 0 1 {name=l33 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 180 -700 0 0 {name=l34 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 220 -670 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -700 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {base, 24 fingers of 8/0.5} 260 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -700 0 0 {name=MU0
W=32
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 -730 0 1 {name=l37 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l38 sig_type=std_logic lab=GATE0}
C {devices/lab_pin.sym} 620 -670 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -700 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {bit 0, 1 unit of 32/0.5: 1.6 % of the tail} 660 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -700 0 0 {name=MTN0
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -730 0 1 {name=l41 sig_type=std_logic lab=GATE0}
C {devices/lab_pin.sym} 980 -700 0 0 {name=l42 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 1020 -670 0 1 {name=l43 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1020 -700 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {lvt 2/0.35: 7 kohm at VB at ss, -40 C, where a 1 um standard nfet is 220 kohm} 1060 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -700 0 0 {name=MTP0
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -670 0 1 {name=l45 sig_type=std_logic lab=GATE0}
C {devices/lab_pin.sym} 1380 -700 0 0 {name=l46 sig_type=std_logic lab=T0_B}
C {devices/lab_pin.sym} 1420 -730 0 1 {name=l47 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1420 -700 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {pass gate, carries no dc current} 1460 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -950 0 0 {name=MTD0
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 -980 0 1 {name=l49 sig_type=std_logic lab=GATE0}
C {devices/lab_pin.sym} 180 -950 0 0 {name=l50 sig_type=std_logic lab=T0_B}
C {devices/lab_pin.sym} 220 -920 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -950 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {pull-down, holds the group off} 260 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -950 0 0 {name=MIP0
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 620 -920 0 1 {name=l53 sig_type=std_logic lab=T0_B}
C {devices/lab_pin.sym} 580 -950 0 0 {name=l54 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 620 -980 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -950 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {static bit inverter} 660 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -950 0 0 {name=MIN0
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -980 0 1 {name=l57 sig_type=std_logic lab=T0_B}
C {devices/lab_pin.sym} 980 -950 0 0 {name=l58 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 1020 -920 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -950 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {static bit inverter} 1060 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -950 0 0 {name=MU1
W=64
L=0.5
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -980 0 1 {name=l61 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1380 -950 0 0 {name=l62 sig_type=std_logic lab=GATE1}
C {devices/lab_pin.sym} 1420 -920 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 -950 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {bit 1, 2 units of 32/0.5} 1460 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -1200 0 0 {name=MTN1
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 -1230 0 1 {name=l65 sig_type=std_logic lab=GATE1}
C {devices/lab_pin.sym} 180 -1200 0 0 {name=l66 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 220 -1170 0 1 {name=l67 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 220 -1200 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {lvt 2/0.35: 7 kohm at VB at ss, -40 C, where a 1 um standard nfet is 220 kohm} 260 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -1200 0 0 {name=MTP1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 620 -1170 0 1 {name=l69 sig_type=std_logic lab=GATE1}
C {devices/lab_pin.sym} 580 -1200 0 0 {name=l70 sig_type=std_logic lab=T1_B}
C {devices/lab_pin.sym} 620 -1230 0 1 {name=l71 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 620 -1200 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {pass gate, carries no dc current} 660 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -1200 0 0 {name=MTD1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -1230 0 1 {name=l73 sig_type=std_logic lab=GATE1}
C {devices/lab_pin.sym} 980 -1200 0 0 {name=l74 sig_type=std_logic lab=T1_B}
C {devices/lab_pin.sym} 1020 -1170 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -1200 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {pull-down, holds the group off} 1060 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -1200 0 0 {name=MIP1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -1170 0 1 {name=l77 sig_type=std_logic lab=T1_B}
C {devices/lab_pin.sym} 1380 -1200 0 0 {name=l78 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 1420 -1230 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 -1200 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {static bit inverter} 1460 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1450 0 0 {name=MIN1
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 -1480 0 1 {name=l81 sig_type=std_logic lab=T1_B}
C {devices/lab_pin.sym} 180 -1450 0 0 {name=l82 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 220 -1420 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -1450 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {static bit inverter} 260 -1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -1450 0 0 {name=MU2
W=128
L=0.5
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 -1480 0 1 {name=l85 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 580 -1450 0 0 {name=l86 sig_type=std_logic lab=GATE2}
C {devices/lab_pin.sym} 620 -1420 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -1450 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {bit 2, 4 units of 32/0.5} 660 -1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -1450 0 0 {name=MTN2
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -1480 0 1 {name=l89 sig_type=std_logic lab=GATE2}
C {devices/lab_pin.sym} 980 -1450 0 0 {name=l90 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 1020 -1420 0 1 {name=l91 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1020 -1450 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {lvt 2/0.35: 7 kohm at VB at ss, -40 C, where a 1 um standard nfet is 220 kohm} 1060 -1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -1450 0 0 {name=MTP2
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -1420 0 1 {name=l93 sig_type=std_logic lab=GATE2}
C {devices/lab_pin.sym} 1380 -1450 0 0 {name=l94 sig_type=std_logic lab=T2_B}
C {devices/lab_pin.sym} 1420 -1480 0 1 {name=l95 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1420 -1450 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {pass gate, carries no dc current} 1460 -1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1700 0 0 {name=MTD2
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 -1730 0 1 {name=l97 sig_type=std_logic lab=GATE2}
C {devices/lab_pin.sym} 180 -1700 0 0 {name=l98 sig_type=std_logic lab=T2_B}
C {devices/lab_pin.sym} 220 -1670 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -1700 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {pull-down, holds the group off} 260 -1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -1700 0 0 {name=MIP2
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 620 -1670 0 1 {name=l101 sig_type=std_logic lab=T2_B}
C {devices/lab_pin.sym} 580 -1700 0 0 {name=l102 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 620 -1730 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -1700 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {static bit inverter} 660 -1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -1700 0 0 {name=MIN2
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -1730 0 1 {name=l105 sig_type=std_logic lab=T2_B}
C {devices/lab_pin.sym} 980 -1700 0 0 {name=l106 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 1020 -1670 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -1700 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {static bit inverter} 1060 -1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -1700 0 0 {name=MU3
W=256
L=0.5
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -1730 0 1 {name=l109 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1380 -1700 0 0 {name=l110 sig_type=std_logic lab=GATE3}
C {devices/lab_pin.sym} 1420 -1670 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 -1700 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {bit 3, 8 units of 32/0.5} 1460 -1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -1950 0 0 {name=MTN3
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 -1980 0 1 {name=l113 sig_type=std_logic lab=GATE3}
C {devices/lab_pin.sym} 180 -1950 0 0 {name=l114 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 220 -1920 0 1 {name=l115 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 220 -1950 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {lvt 2/0.35: 7 kohm at VB at ss, -40 C, where a 1 um standard nfet is 220 kohm} 260 -1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -1950 0 0 {name=MTP3
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 620 -1920 0 1 {name=l117 sig_type=std_logic lab=GATE3}
C {devices/lab_pin.sym} 580 -1950 0 0 {name=l118 sig_type=std_logic lab=T3_B}
C {devices/lab_pin.sym} 620 -1980 0 1 {name=l119 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 620 -1950 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {pass gate, carries no dc current} 660 -1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -1950 0 0 {name=MTD3
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -1980 0 1 {name=l121 sig_type=std_logic lab=GATE3}
C {devices/lab_pin.sym} 980 -1950 0 0 {name=l122 sig_type=std_logic lab=T3_B}
C {devices/lab_pin.sym} 1020 -1920 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -1950 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {pull-down, holds the group off} 1060 -1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -1950 0 0 {name=MIP3
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -1920 0 1 {name=l125 sig_type=std_logic lab=T3_B}
C {devices/lab_pin.sym} 1380 -1950 0 0 {name=l126 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 1420 -1980 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 -1950 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {static bit inverter} 1460 -1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -2200 0 0 {name=MIN3
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 -2230 0 1 {name=l129 sig_type=std_logic lab=T3_B}
C {devices/lab_pin.sym} 180 -2200 0 0 {name=l130 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 220 -2170 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -2200 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {static bit inverter} 260 -2160 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -230 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 -260 0 0 {name=p3 lab=VB}
C {devices/iopin.sym} 40 -290 0 0 {name=p4 lab=TAIL}
C {devices/ipin.sym} 40 -320 0 0 {name=p5 lab=T0}
C {devices/ipin.sym} 40 -350 0 0 {name=p6 lab=T1}
C {devices/ipin.sym} 40 -380 0 0 {name=p7 lab=T2}
C {devices/ipin.sym} 40 -410 0 0 {name=p8 lab=T3}
