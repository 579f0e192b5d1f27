* logen edges at 480 MHz into the extracted core, for mismatch samples
*----------------------------------------------------------------
* OPTIONS
*----------------------------------------------------------------
* t_settle: the rails have settled and the window of two LO periods starts. The
* CI decks of ss and tt sample 2 read the same figures to 0.01 ps with 40 ns as with 65 ns.
.param vdd=1.8 tclk=2.083333n vcm=1.25 t_settle=40n
.include ../build/xschem/inv.spice
.include ../build/xschem/clkgate.spice
.include ../build/xschem/flop.spice
.include ../build/xschem/nor3.spice
.include ../build/xschem/lodrv.spice
.include ../build/xschem/rail.spice
.include ../spice/logen.spice
.include ../build/extracted/core_merged.spice
*----------------------------------------------------------------
* FORCE
*----------------------------------------------------------------
vdd vdd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 1n 100p 100p {tclk/2-100p} {tclk})
rclk clksrc clk 50
vsleep sleep 0 0
*----------------------------------------------------------------
* DUT
*----------------------------------------------------------------
xrail vdd 0 0 vddo vddl vdds pds rail
xlogen vddl 0 clk sleep lo0 lo1 lo2 lo3 lo4 lo5 sclk vddo logen
csclk sclk 0 20f
*----------------------------------------------------------------
* LOAD
*----------------------------------------------------------------
* The extracted core, statically biased, so every LO line sees its own switch gate,
* wire and neighbours. VB as the bias block drives it, baseband at its common mode,
* drains held at VDD.
vbias_supply vbias_supply 0 {vdd}
ibias vbias_supply vb 208u
xdiode0 vb vb 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xdiode1 vb vb 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
vbb bb 0 {vcm}
ven en 0 {vdd}
vbit3 bit3 0 {vdd}
xcore vdd 0 vdd vdd vb bb bb bb bb bb bb lo0 lo1 lo2 lo3 lo4 lo5 en en en en en en
+ 0 0 0 bit3 0 0 0 bit3 0 0 0 bit3 0 0 0 bit3 0 0 0 bit3 0 0 0 bit3 core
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
* each driver's retiming node agrees, so the op point finds no latch half-way
.ic v(xlogen.xdrv0.x)=0 v(xlogen.xdrv1.x)=0 v(xlogen.xdrv2.x)={vdd}
.ic v(xlogen.xdrv3.x)={vdd} v(xlogen.xdrv4.x)={vdd} v(xlogen.xdrv5.x)={vdd}
*----------------------------------------------------------------
* RUN
*----------------------------------------------------------------
.save v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(vddl) v(vddo)
.tran 10p 66n 0 10p
.control
set num_threads=1
run
write logen_edges.raw
.endc
.end
