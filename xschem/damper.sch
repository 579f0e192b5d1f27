v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po.sym} 200 -200 0 0 {name=RDP
W=1.41
L=3.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -230 0 1 {name=l1 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 200 -170 0 1 {name=l2 sig_type=std_logic lab=MIDDLE}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {1 kohm: 0.4 dB of differential loss} 260 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -200 0 0 {name=RDN
W=1.41
L=3.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -230 0 1 {name=l4 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 600 -170 0 1 {name=l5 sig_type=std_logic lab=MIDDLE}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {1 kohm: 0.4 dB of differential loss} 660 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -200 0 0 {name=CD model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -230 0 1 {name=l7 sig_type=std_logic lab=MIDDLE}
C {devices/lab_pin.sym} 1000 -170 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {6 x 1.8 pF: 150 ohm at 80 MHz, well below 500 ohm} 1060 -160 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -200 0 0 {name=p1 lab=VSS}
C {devices/iopin.sym} 40 -230 0 0 {name=p2 lab=OUTP}
C {devices/iopin.sym} 40 -260 0 0 {name=p3 lab=OUTN}
