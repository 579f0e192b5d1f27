* logen terminal voltages at the fast corner through a power-down cycle
*----------------------------------------------------------------
* OPTIONS
*----------------------------------------------------------------
.param vdd=1.98 tclk=2.083333n
.csparam vdd={vdd}
.csparam tclk={tclk}
.temp 85
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.include build/xschem/inv.spice
.include build/xschem/clkgate.spice
.include build/xschem/flop.spice
.include build/xschem/nor3.spice
.include build/xschem/lodrv.spice
.include spice/logen.spice
*----------------------------------------------------------------
* FORCE
*----------------------------------------------------------------
vdd vdd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 1n 100p 100p {tclk/2-100p} {tclk})
rclk clksrc clk 50
* SLEEP rises with the clock low and falls with it high
vsleep sleep 0 pwl(0 0 12.5n 0 12.6n {vdd} 24.3n {vdd} 24.4n 0)
* source and drain of every switch sit near the tail node
vtail tail 0 0.25
*----------------------------------------------------------------
* DUT
*----------------------------------------------------------------
xlogen vdd 0 clk sleep lo0 lo1 lo2 lo3 lo4 lo5 sclk vdd logen
*----------------------------------------------------------------
* LOAD
*----------------------------------------------------------------
* one core switch gate and 30 fF of wire on each LO
xsw0 tail lo0 tail 0 sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
xsw1 tail lo1 tail 0 sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
xsw2 tail lo2 tail 0 sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
xsw3 tail lo3 tail 0 sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
xsw4 tail lo4 tail 0 sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
xsw5 tail lo5 tail 0 sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
cwire0 lo0 0 30f
cwire1 lo1 0 30f
cwire2 lo2 0 30f
cwire3 lo3 0 30f
cwire4 lo4 0 30f
cwire5 lo5 0 30f
* sequencer clock pins and wire
csclk sclk 0 20f
*----------------------------------------------------------------
* START
*----------------------------------------------------------------
* legal state with LO0 and LO1 high, CLK low
.ic v(xlogen.q1)={vdd} v(xlogen.xff1.a)=0
.ic v(xlogen.q2)={vdd} v(xlogen.xff2.a)={vdd}
.ic v(xlogen.q3)=0 v(xlogen.xff3.a)={vdd}
.ic v(xlogen.q4)=0 v(xlogen.xff4.a)=0
.ic v(xlogen.q5)=0 v(xlogen.xff5.a)=0
.ic v(xlogen.q6)=0 v(xlogen.xff6.a)=0
*----------------------------------------------------------------
* PROBE
*----------------------------------------------------------------
* every node is kept, for the terminal pairs of every device
.tran 10p 36n

.control
set num_threads=1
run
set filetype=ascii
write logen_stress.raw
.endc
.end
