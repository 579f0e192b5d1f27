v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -360 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -320 0 0 {name=p3 lab=VDDO}
C {devices/iopin.sym} -300 -280 0 0 {name=p4 lab=VDDL}
C {devices/iopin.sym} -300 -240 0 0 {name=p5 lab=VDDS}
C {devices/ipin.sym} -300 -200 0 0 {name=p6 lab=PD}
C {devices/opin.sym} -300 -160 0 0 {name=p7 lab=PDS}
C {sky130_fd_pr/res_high_po.sym} 200 -200 0 0 {name=RLO
W=5.73
L=3.3
model=res_high_po
spiceprefix=X
mult=4}
C {devices/lab_pin.sym} 200 -230 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 -170 0 1 {name=l2 sig_type=std_logic lab=VDDO}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {4 x 260 ohm: about 55 mV below VDD for the LO drivers and their clock gate at ff, which covers the LO overshoot} 220 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -200 0 0 {name=RL
W=1.41
L=2.9
model=res_high_po
spiceprefix=X
mult=2}
C {devices/lab_pin.sym} 600 -230 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 -170 0 1 {name=l5 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {2 x 950 ohm: about 0.13 V below VDD for the drawn ring and NORs at ff. One unit let VDDL sag to 1.41 V at ss, -40 C, and the ring lost its pattern} 620 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -200 0 0 {name=RS
W=1.41
L=37.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -230 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 -170 0 1 {name=l8 sig_type=std_logic lab=VDDS}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {8.9 kohm: about 0.39 V below VDD for the sequencer's kit cells at ff, fed from VDD so their current does not slow the ring at ss} 1020 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 -200 0 0 {name=RPD
W=1.41
L=41
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -230 0 1 {name=l10 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1400 -170 0 1 {name=l11 sig_type=std_logic lab=PDS}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {9.7 kohm: with CPD and the reset pins, a PD edge of about 10 ns into the kit cells} 1420 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=CLO model=cap_mim_m3_1 W=30 L=30 MF=11 spiceprefix=X}
C {devices/lab_pin.sym} 200 70 0 1 {name=l13 sig_type=std_logic lab=VDDO}
C {devices/lab_pin.sym} 200 130 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {about 20 pF: 43 mV dip when one LO line charges} 220 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 100 0 0 {name=CL model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {devices/lab_pin.sym} 600 70 0 1 {name=l15 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 600 130 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {about 11 pF} 620 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 100 0 0 {name=CS model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 70 0 1 {name=l17 sig_type=std_logic lab=VDDS}
C {devices/lab_pin.sym} 1000 130 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {about 1.9 pF: 17 ns with RS, so VDDS is back at VDD well before power-down current is measured} 1020 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 100 0 0 {name=CPD model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 70 0 1 {name=l19 sig_type=std_logic lab=PDS}
C {devices/lab_pin.sym} 1400 130 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {about 0.4 pF} 1420 140 0 0 0.2 0.2 {}
T {The logic runs below VDD because the kit's flops and every switching node overshoot their own rail,} -300 -560 0 0 0.2 0.2 {}
T {and at ff VDD is already the 1.8 V device limit. The rails rise to VDD when the logic stops drawing current.} -300 -540 0 0 0.2 0.2 {}
