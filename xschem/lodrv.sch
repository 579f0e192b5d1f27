v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -320 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} -300 -280 0 0 {name=p4 lab=CLKB}
C {devices/ipin.sym} -300 -240 0 0 {name=p5 lab=D}
C {devices/ipin.sym} -300 -200 0 0 {name=p6 lab=SLEEPB}
C {devices/opin.sym} -300 -160 0 0 {name=p7 lab=LO}
C {sky130_fd_pr/nfet_01v8.sym} 100 -300 0 0 {name=M1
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
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l1 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l2 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l3 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {1 um: master TG, open while CLK is low, settles a within half a clock at ss} 160 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 420 -300 0 0 {name=M2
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
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -330 0 1 {name=l5 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 440 -270 0 1 {name=l6 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 400 -300 0 0 {name=l7 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 440 -300 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {2 um: passes the high of D, as in the flop} 480 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 -300 0 0 {name=M3
W=0.84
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
C {devices/lab_pin.sym} 760 -330 0 1 {name=l9 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 760 -270 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -300 0 0 {name=l11 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 760 -300 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {0.84 um: master inverter into the data buffer} 800 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1060 -300 0 0 {name=M4
W=1.68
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
C {devices/lab_pin.sym} 1080 -270 0 1 {name=l14 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1040 -300 0 0 {name=l15 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1080 -300 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {1.68 um: twice the nmos} 1120 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -80 0 0 {name=M5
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
C {devices/lab_pin.sym} 120 -110 0 1 {name=l17 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 120 -50 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 -80 0 0 {name=l19 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 120 -80 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {minimum: master hold inverter} 160 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 420 -80 0 0 {name=M6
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -110 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 -50 0 1 {name=l22 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 400 -80 0 0 {name=l23 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 440 -80 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {minimum: master hold inverter} 480 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 -80 0 0 {name=M7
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
C {devices/lab_pin.sym} 760 -110 0 1 {name=l25 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 760 -50 0 1 {name=l26 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 720 -80 0 0 {name=l27 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 760 -80 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {minimum: master hold TG, on while CLK is high} 800 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1060 -80 0 0 {name=M8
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 -110 0 1 {name=l29 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 1080 -50 0 1 {name=l30 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1040 -80 0 0 {name=l31 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1080 -80 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {minimum: master hold TG} 1120 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 140 0 0 {name=M9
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 110 0 1 {name=l33 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 120 170 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 140 0 0 {name=l35 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 120 140 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {3 um: data gates of the retiming stage and 15 fF of drawn line, settled within half a clock at ss} 160 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 420 140 0 0 {name=M10
W=6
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
C {devices/lab_pin.sym} 440 110 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 170 0 1 {name=l38 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 400 140 0 0 {name=l39 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 440 140 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {6 um: twice the nmos} 480 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 140 0 0 {name=M11
W=9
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
C {devices/lab_pin.sym} 760 110 0 1 {name=l41 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 760 170 0 1 {name=l42 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 720 140 0 0 {name=l43 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 760 140 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {9 um: sets the LO rising edge from the common clock; 9 rather than 8 um centres the duty error of the whole circuit on the extraction} 800 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 140 0 0 {name=M12
W=9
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
C {devices/lab_pin.sym} 1080 110 0 1 {name=l45 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1080 170 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1040 140 0 0 {name=l47 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 1080 140 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {9 um: data, on long before the clock edge and as wide as M11, so its mismatch hardly moves the edge} 1120 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 360 0 0 {name=M13
W=30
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
C {devices/lab_pin.sym} 120 330 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 390 0 1 {name=l50 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 80 360 0 0 {name=l51 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 120 360 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {30 um: pulls x up, so LO down, once p falls; strong, so its mismatch moves the falling edge little} 160 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 420 360 0 0 {name=M14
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
spiceprefix=X
}
C {devices/lab_pin.sym} 440 330 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 390 0 1 {name=l54 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 400 360 0 0 {name=l55 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 440 360 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {2 um: inverse of the data for the falling-edge stack} 480 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 360 0 0 {name=M15
W=0.42
L=1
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
C {devices/lab_pin.sym} 760 330 0 1 {name=l57 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 760 390 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 360 0 0 {name=l59 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 760 360 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {weak keeper: holds x while CLK is low, 1 um long so it barely slows the edge} 800 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1060 360 0 0 {name=M16
W=0.42
L=1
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
C {devices/lab_pin.sym} 1080 330 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 390 0 1 {name=l62 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1040 360 0 0 {name=l63 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 1080 360 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {weak keeper, as M15} 1120 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 580 0 0 {name=M17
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
C {devices/lab_pin.sym} 120 550 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 610 0 1 {name=l66 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 80 580 0 0 {name=l67 sig_type=std_logic lab=SLEEPB}
C {devices/lab_pin.sym} 120 580 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {1 um: holds x high, so LO low, while asleep, when the clocked stage is off} 160 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 580 0 0 {name=M18
W=14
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
C {devices/lab_pin.sym} 440 550 0 1 {name=l69 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 440 610 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 580 0 0 {name=l71 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 440 580 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {14 um: LO fall into about 0.45 pF; its width centres the duty error of the whole circuit} 480 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 740 580 0 0 {name=M19
W=37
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
C {devices/lab_pin.sym} 760 550 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 610 0 1 {name=l74 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 720 580 0 0 {name=l75 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 760 580 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {37 um: LO rise into the switch gate and the LO wire (about 0.45 pF)} 800 620 0 0 0.2 0.2 {}
T {The retiming stage passes the common clock edge through one large device a phase, so the flip-flops} -300 -560 0 0 0.2 0.2 {}
T {and the master latch set no LO edge. D settles a whole clock before the edge that passes it. Both LO edges start} -300 -540 0 0 0.2 0.2 {}
T {at the rising CLK: M11 pulls x down, or M21 pulls p down and M13 pulls x up. CLKB only closes the latch.} -300 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 840 0 0 {name=M20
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
spiceprefix=X
}
C {devices/lab_pin.sym} 120 810 0 1 {name=l200 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 120 870 0 1 {name=l201 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 840 0 0 {name=l202 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 120 840 0 1 {name=l203 sig_type=std_logic lab=VSS}
T {1 um: inverse of the data for the falling-edge stack} 160 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 840 0 0 {name=M21
W=6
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
C {devices/lab_pin.sym} 440 810 0 1 {name=l204 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 440 870 0 1 {name=l205 sig_type=std_logic lab=pn}
C {devices/lab_pin.sym} 400 840 0 0 {name=l206 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 440 840 0 1 {name=l207 sig_type=std_logic lab=VSS}
T {6 um: the clock edge starts the falling LO edge too, by discharging p} 480 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 840 0 0 {name=M22
W=6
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
C {devices/lab_pin.sym} 760 810 0 1 {name=l208 sig_type=std_logic lab=pn}
C {devices/lab_pin.sym} 760 870 0 1 {name=l209 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 840 0 0 {name=l210 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 760 840 0 1 {name=l211 sig_type=std_logic lab=VSS}
T {6 um: data, on long before the clock edge, as wide as M21} 800 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1060 840 0 0 {name=M23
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
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 810 0 1 {name=l212 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 870 0 1 {name=l213 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 1040 840 0 0 {name=l214 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1080 840 0 1 {name=l215 sig_type=std_logic lab=VDD}
T {2 um: precharges p while CLK is low, so M13 is off} 1120 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 1060 0 0 {name=M24
W=0.42
L=0.5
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
C {devices/lab_pin.sym} 120 1030 0 1 {name=l216 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 1090 0 1 {name=l217 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 80 1060 0 0 {name=l218 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 120 1060 0 1 {name=l219 sig_type=std_logic lab=VDD}
T {weak keeper: holds p high while x is low and CLK is high} 160 1100 0 0 0.2 0.2 {}
