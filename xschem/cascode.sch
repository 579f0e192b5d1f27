v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -200 0 0 {name=MCP0
W=1000
L=0.5
nf=100
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l1 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l3 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l4 sig_type=std_logic lab=SP}
T {2 x 2 x 1000 um a side: 3.5 uA/um keeps vgs near vt, source 0.57 V at ss} 260 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -200 0 0 {name=MCP1
W=1000
L=0.5
nf=100
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l5 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l7 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l8 sig_type=std_logic lab=SP}
T {second half, the model bins stop at 1000 um} 660 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -200 0 0 {name=MCN0
W=1000
L=0.5
nf=100
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l9 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l11 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l12 sig_type=std_logic lab=SN}
T {2 x 2 x 1000 um a side: 3.5 uA/um keeps vgs near vt, source 0.57 V at ss} 1060 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -200 0 0 {name=MCN1
W=1000
L=0.5
nf=100
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l13 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l15 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l16 sig_type=std_logic lab=SN}
T {second half, the model bins stop at 1000 um} 1460 -160 0 0 0.2 0.2 {}
T {The p-well to deep n-well junction is an estimate at the core level: the kit diode model stalls the transient.} 200 -410 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -230 0 0 {name=p2 lab=OUTP}
C {devices/iopin.sym} 40 -260 0 0 {name=p3 lab=OUTN}
C {devices/iopin.sym} 40 -290 0 0 {name=p4 lab=SP}
C {devices/iopin.sym} 40 -320 0 0 {name=p5 lab=SN}
