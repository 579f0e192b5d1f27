v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -320 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} -300 -280 0 0 {name=p4 lab=SLEEPB}
C {devices/opin.sym} -300 -240 0 0 {name=p5 lab=GCLK}
C {devices/opin.sym} -300 -200 0 0 {name=p6 lab=GCLKB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 -300 0 0 {name=M1
W=32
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
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l2 sig_type=std_logic lab=GCLKB}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l3 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {32 um: GCLKB rise into about 0.3 pF within half a clock at ss, -40 C} 160 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 420 -300 0 0 {name=M2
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
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -330 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 -270 0 1 {name=l6 sig_type=std_logic lab=GCLKB}
C {devices/lab_pin.sym} 400 -300 0 0 {name=l7 sig_type=std_logic lab=SLEEPB}
C {devices/lab_pin.sym} 440 -300 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {1 um: holds GCLKB high while asleep} 480 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 -300 0 0 {name=M3
W=24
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
spiceprefix=X
}
C {devices/lab_pin.sym} 760 -330 0 1 {name=l9 sig_type=std_logic lab=GCLKB}
C {devices/lab_pin.sym} 760 -270 0 1 {name=l10 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 720 -300 0 0 {name=l11 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 760 -300 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {24 um: GCLKB fall into the GCLK buffer and six driver clock pmos (about 0.2 pF)} 800 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -300 0 0 {name=M4
W=24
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
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 -330 0 1 {name=l13 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1080 -270 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1040 -300 0 0 {name=l15 sig_type=std_logic lab=SLEEPB}
C {devices/lab_pin.sym} 1080 -300 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {24 um: enable at the bottom of the stack, same as M3} 1120 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -80 0 0 {name=M5
W=20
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
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -110 0 1 {name=l17 sig_type=std_logic lab=GCLK}
C {devices/lab_pin.sym} 120 -50 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 -80 0 0 {name=l19 sig_type=std_logic lab=GCLKB}
C {devices/lab_pin.sym} 120 -80 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {20 um: seven flops, six drivers and 80 fF of wire (about 0.2 pF)} 160 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 420 -80 0 0 {name=M6
W=40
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
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -110 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 -50 0 1 {name=l22 sig_type=std_logic lab=GCLK}
C {devices/lab_pin.sym} 400 -80 0 0 {name=l23 sig_type=std_logic lab=GCLKB}
C {devices/lab_pin.sym} 440 -80 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {40 um: twice the nmos for equal edges} 480 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 740 -80 0 0 {name=M7
W=3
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
spiceprefix=X
}
C {devices/lab_pin.sym} 760 -110 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 -50 0 1 {name=l26 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 720 -80 0 0 {name=l27 sig_type=std_logic lab=SLEEPB}
C {devices/lab_pin.sym} 760 -80 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {3 um: holds mid at VDD while asleep, against the SLEEPB edge coupled through M4} 800 -40 0 0 0.2 0.2 {}
T {GCLKB is the NAND itself, shared by the six drivers, so its edge comes once for every LO phase.} -300 -560 0 0 0.2 0.2 {}
