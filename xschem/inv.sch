v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -320 0 0 {name=p3 lab=A}
C {devices/opin.sym} -300 -280 0 0 {name=p4 lab=Y}
C {sky130_fd_pr/nfet_01v8.sym} 100 -300 0 0 {name=M1
W=2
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
T {2 um: stage 1 D after the NOR within the feedback clock at ss, SLEEPB, sequencer clock} 160 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 420 -300 0 0 {name=M2
W=4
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
C {devices/lab_pin.sym} 440 -270 0 1 {name=l6 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 400 -300 0 0 {name=l7 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 440 -300 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {4 um: twice the nmos for equal edges} 480 -260 0 0 0.2 0.2 {}
