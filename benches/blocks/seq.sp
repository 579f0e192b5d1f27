* seq mapped netlist at tt, 80 MHz gated clock
*----------------------------------------------------------------
* MODELS
*----------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/seq/seq.spice
.param vdd=1.8
.temp 27
*----------------------------------------------------------------
* FORCE
*----------------------------------------------------------------
VDD vdd 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 6.15n 12.5n)
Vpd pd_src 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 150n 0 150.1n {vdd} 700n {vdd} 700.1n 0 800n 0)
Rclk clk_src clk_in 50
Rpd pd_src pd_in 50
* the clock stops while SLEEP is high, as in logen
xgate clk_in sleep_b 0 0 vdd vdd clk_n sky130_fd_sc_hd__nand2_2
xclk clk_n 0 0 vdd vdd clk sky130_fd_sc_hd__inv_4
xsleep sleep 0 0 vdd vdd sleep_b sky130_fd_sc_hd__inv_1
xpdbuf pd_in 0 0 vdd vdd pd_n sky130_fd_sc_hd__inv_2
xpd pd_n 0 0 vdd vdd pd sky130_fd_sc_hd__inv_2
*----------------------------------------------------------------
* DUT
*----------------------------------------------------------------
xdut vdd 0 clk pd sleep ramp_en seq
* wire and gate load of the bias and logen inputs
Cs sleep 0 10f
Cr ramp_en 0 10f
*----------------------------------------------------------------
* PROBE
*----------------------------------------------------------------
.control
set num_threads=1
save v(pd) v(sleep) v(ramp_en) v(clk)
tran 20p 800n
meas tran sleep_delay_ns trig v(pd) val=0.9 rise=1 targ v(sleep) val=0.9 td=150n rise=1
meas tran ramp_off_ps trig v(pd) val=0.9 rise=1 targ v(ramp_en) val=0.9 td=150n fall=1
meas tran sleep_clear_ps trig v(pd) val=0.9 fall=2 targ v(sleep) val=0.9 td=700n fall=1
meas tran ramp_on_ps trig v(pd) val=0.9 fall=2 targ v(ramp_en) val=0.9 td=700n rise=1
let sleep_delay_ns = sleep_delay_ns * 1e9
let ramp_off_ps = ramp_off_ps * 1e12
let sleep_clear_ps = sleep_clear_ps * 1e12
let ramp_on_ps = ramp_on_ps * 1e12
print sleep_delay_ns ramp_off_ps sleep_clear_ps ramp_on_ps
.endc
.end
