v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -320 0 0 {name=p3 lab=A}
C {devices/ipin.sym} -300 -280 0 0 {name=p4 lab=B}
C {devices/ipin.sym} -300 -240 0 0 {name=p5 lab=C}
C {devices/opin.sym} -300 -200 0 0 {name=p6 lab=Y}
C {sky130_fd_pr/nfet_01v8.sym} 100 -300 0 0 {name=M1
W=0.42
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
C {devices/lab_pin.sym} 120 -330 0 1 {name=l1 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l3 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {minimum: one flop D, 2 ns to settle} 160 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -300 0 0 {name=M2
W=0.42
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
C {devices/lab_pin.sym} 440 -330 0 1 {name=l5 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 440 -270 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 -300 0 0 {name=l7 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 440 -300 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {minimum} 480 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 -300 0 0 {name=M3
W=0.42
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
C {devices/lab_pin.sym} 760 -330 0 1 {name=l9 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 760 -270 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -300 0 0 {name=l11 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 760 -300 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {minimum} 800 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1060 -300 0 0 {name=M4
W=3.78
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
C {devices/lab_pin.sym} 1080 -330 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 -270 0 1 {name=l14 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1040 -300 0 0 {name=l15 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1080 -300 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {3.78 um: three in series into the drawn output line, settles before stage 1 closes at ss} 1120 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 -80 0 0 {name=M5
W=3.78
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
C {devices/lab_pin.sym} 120 -110 0 1 {name=l17 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 120 -50 0 1 {name=l18 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 80 -80 0 0 {name=l19 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 120 -80 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {3.78 um: three in series} 160 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 420 -80 0 0 {name=M6
W=3.78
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
C {devices/lab_pin.sym} 440 -110 0 1 {name=l21 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 440 -50 0 1 {name=l22 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 400 -80 0 0 {name=l23 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 440 -80 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {3.78 um: three in series} 480 -40 0 0 0.2 0.2 {}
