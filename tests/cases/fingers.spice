* four fingers of one device, a shorted dummy, a second device and two parallel capacitors
.subckt pair D G S VSS
X0 D G S VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.15
X1 S G D VSS sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X2 D G S VSS sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X3 S G D VSS sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.15
X4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=2.1k pd=15k as=2.1k ps=15k w=5 l=0.15
X5 D G S VSS sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8
+ l=0.5
X6 D VSS sky130_fd_pr__cap_mim_m3_1 l=30 w=30
C0 D G 1.5f
C1 G D 2.5e-15
C2 S VSS 0.1p
.ends pair
