.subckt top IN OUT VDD VSS
xcore VDD VSS IN mid core
xgate mid IN VSS VSS VDD VDD OUT sky130_fd_sc_hd__nand2_1
.ends
