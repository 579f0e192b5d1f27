v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MP
W=640
L=0.15
nf=128
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l1 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l2 sig_type=std_logic lab=BBP}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l3 sig_type=std_logic lab=SOURCEP}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {640 um: 10 uA/um, low vgs leaves the tail 0.3 V at tt} 260 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MN
W=640
L=0.15
nf=128
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l5 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l6 sig_type=std_logic lab=BBN}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l7 sig_type=std_logic lab=SOURCEN}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {640 um: 10 uA/um, low vgs leaves the tail 0.3 V at tt} 660 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 1000 -200 0 0 {name=RP
W=20
L=1
model=res_generic_nd
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -230 0 1 {name=l9 sig_type=std_logic lab=SOURCEP}
C {devices/lab_pin.sym} 1000 -170 0 1 {name=l10 sig_type=std_logic lab=COMMON}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {6 ohm: gm R about 0.5, h5 near -80 dBc in a DC sweep} 1060 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 1400 -200 0 0 {name=RN
W=20
L=1
model=res_generic_nd
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -230 0 1 {name=l12 sig_type=std_logic lab=SOURCEN}
C {devices/lab_pin.sym} 1400 -170 0 1 {name=l13 sig_type=std_logic lab=COMMON}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {6 ohm: gm R about 0.5, h5 near -80 dBc in a DC sweep} 1460 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -450 0 0 {name=MDP
W=640
L=0.15
nf=128
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 -480 0 1 {name=l15 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 180 -450 0 0 {name=l16 sig_type=std_logic lab=EN_B}
C {devices/lab_pin.sym} 220 -420 0 1 {name=l17 sig_type=std_logic lab=SOURCEP}
C {devices/lab_pin.sym} 220 -450 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {dump device, matched to MP} 260 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -450 0 0 {name=MDN
W=640
L=0.15
nf=128
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 -480 0 1 {name=l19 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 580 -450 0 0 {name=l20 sig_type=std_logic lab=EN_B}
C {devices/lab_pin.sym} 620 -420 0 1 {name=l21 sig_type=std_logic lab=SOURCEN}
C {devices/lab_pin.sym} 620 -450 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {dump device, matched to MN} 660 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -450 0 0 {name=MS
W=120
L=0.15
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -480 0 1 {name=l23 sig_type=std_logic lab=COMMON}
C {devices/lab_pin.sym} 980 -450 0 0 {name=l24 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 1020 -420 0 1 {name=l25 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1020 -450 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {120 um: about 7 ohm, 0.09 V at 13 mA, size fixed by the LO driver} 1060 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -450 0 0 {name=MEP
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
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -420 0 1 {name=l27 sig_type=std_logic lab=EN_B}
C {devices/lab_pin.sym} 1380 -450 0 0 {name=l28 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1420 -480 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 -450 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {2 um hvt: leaks little in power-down with EN high, raises 1.3 pF of dump gates within the trim's 60 ns} 1460 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -700 0 0 {name=MEN
W=48
L=0.15
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 -730 0 1 {name=l31 sig_type=std_logic lab=EN_B}
C {devices/lab_pin.sym} 180 -700 0 0 {name=l32 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 220 -670 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -700 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {48 um: holds EN_B near VSS when the first LO edge of a wake-up drops the dump sources 0.5 V in 0.2 ns} 260 -660 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -230 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 40 -260 0 0 {name=p3 lab=SP}
C {devices/iopin.sym} 40 -290 0 0 {name=p4 lab=SN}
C {devices/ipin.sym} 40 -320 0 0 {name=p5 lab=BBP}
C {devices/ipin.sym} 40 -350 0 0 {name=p6 lab=BBN}
C {devices/ipin.sym} 40 -380 0 0 {name=p7 lab=LO}
C {devices/ipin.sym} 40 -410 0 0 {name=p8 lab=EN}
C {devices/iopin.sym} 40 -440 0 0 {name=p9 lab=TAIL}
