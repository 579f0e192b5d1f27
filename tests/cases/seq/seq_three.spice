.subckt seq VDD VSS CLK PD SLEEP RAMP_EN
X0 PD VSS VSS VDD VDD RAMP_EN sky130_fd_sc_hd__clkinv_1
Xdelay_0 CLK VDD PD VSS VSS VDD VDD delay_0 sky130_fd_sc_hd__dfrtp_1
Xdelay_1 CLK delay_0 PD VSS VSS VDD VDD delay_1 sky130_fd_sc_hd__dfrtp_1
XSLEEP CLK delay_1 PD VSS VSS VDD VDD SLEEP sky130_fd_sc_hd__dfrtp_1
.ends seq
