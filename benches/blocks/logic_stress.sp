* logen and sequencer terminal voltages through a power-down cycle
*----------------------------------------------------------------
* OPTIONS
*----------------------------------------------------------------
.param vdd=1.98 tclk=2.083333n
.csparam vdd={vdd}
.csparam tclk={tclk}
.temp 85
.option method=gear reltol=3e-3 vntol=1e-5 abstol=1e-10 klu
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.include build/xschem/inv.spice
.include build/xschem/clkgate.spice
.include build/xschem/flop.spice
.include build/xschem/nor3.spice
.include build/xschem/lodrv.spice
.include build/xschem/rail.spice
.include spice/logen.spice
* kit cells extracted from their layouts (make all extracts them)
.include build/extracted/sky130_fd_sc_hd__dfrtp_1.spice
.include build/extracted/sky130_fd_sc_hd__clkinv_1.spice
.include build/seq/seq.spice
*----------------------------------------------------------------
* FORCE
*----------------------------------------------------------------
vdd vdd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 1n 125p 125p 916.67p {tclk})
rclk clksrc clk 50
* PD rises in a burst, SLEEP follows 24 SCLK later, PD falls again while asleep
vpd pdsrc 0 pwl(0 0 20n 0 20.1n {vdd} 340n {vdd} 340.1n 0)
rpd pdsrc pd 100
* source and drain of every switch sit near the tail node
vtail tail 0 0.25
*----------------------------------------------------------------
* DUT
*----------------------------------------------------------------
xrail vdd 0 pd vddo vddl vdds pds rail
xlogen vddl 0 clk sleep lo0 lo1 lo2 lo3 lo4 lo5 sclk vddo logen
xseq vdds 0 sclk pds sleep ramp_en seq
csleep sleep 0 20f
cramp ramp_en 0 10f
csclk sclk 0 15f
*----------------------------------------------------------------
* LOAD
*----------------------------------------------------------------
* one core switch gate and 150 fF of wire on each LO
xsw0 tail lo0 tail 0 sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
xsw1 tail lo1 tail 0 sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
xsw2 tail lo2 tail 0 sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
xsw3 tail lo3 tail 0 sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
xsw4 tail lo4 tail 0 sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
xsw5 tail lo5 tail 0 sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
cwire0 lo0 0 150f
cwire1 lo1 0 150f
cwire2 lo2 0 150f
cwire3 lo3 0 150f
cwire4 lo4 0 150f
cwire5 lo5 0 150f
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
* RUN
*----------------------------------------------------------------
* every node is kept, for the terminal pairs of every device
.tran 20p 380n

.control
set num_threads=1
run
rusage trantime
meas tran vddo_burst avg v(vddo) from=100n to=300n
meas tran vddl_burst avg v(vddl) from=100n to=300n
meas tran vdds_burst avg v(vdds) from=100n to=300n
meas tran vdds_asleep find v(vdds) at=339n
meas tran sleep_at when v(sleep)=0.5 rise=1
write logic_stress.raw
.endc
.end
