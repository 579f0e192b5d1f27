* logen phases, edges, skew and duty at 480 MHz
*----------------------------------------------------------------
* OPTIONS
*----------------------------------------------------------------
.param vdd=1.8 tclk=2.083333n
.csparam vdd={vdd}
.csparam tclk={tclk}
.temp 27
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/inv.spice
.include build/xschem/clkgate.spice
.include build/xschem/flop.spice
.include build/xschem/nor3.spice
.include build/xschem/lodrv.spice
.include build/xschem/rail.spice
.include spice/logen.spice
*----------------------------------------------------------------
* FORCE
*----------------------------------------------------------------
vdd vdd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 1n 100p 100p {tclk/2-100p} {tclk})
rclk clksrc clk 50
vsleep sleep 0 0
* source and drain of every switch sit near the tail node
vtail tail 0 0.25
*----------------------------------------------------------------
* DUT
*----------------------------------------------------------------
* logen runs from its rails, as in the macro
xrail vdd 0 0 vddo vddl vdds pds rail
xlogen vddl 0 clk sleep lo0 lo1 lo2 lo3 lo4 lo5 sclk vddo logen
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
* each driver's retiming node agrees, so the op point finds no latch half-way
.ic v(xlogen.xdrv0.x)=0 v(xlogen.xdrv1.x)=0 v(xlogen.xdrv2.x)={vdd}
.ic v(xlogen.xdrv3.x)={vdd} v(xlogen.xdrv4.x)={vdd} v(xlogen.xdrv5.x)={vdd}
*----------------------------------------------------------------
* PROBE
*----------------------------------------------------------------
.save v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(sclk) i(vdd) v(vddl) v(vddo)
* 10 ps steps: at 50 ps the edge crossings moved by up to 6 ps
.tran 10p 90n 0 10p

.control
set num_threads=1
run
rusage
rusage trantime tranpoints
let vmid = vdd/2
let vlow = 0.1*vdd
let vhigh = 0.9*vdd
* the rails settle within about 50 ns of the start
meas tran r0 when v(lo0)=$&vmid rise=1 td=65n
let tref = r0 - 0.3*tclk
foreach k 0 1 2 3 4 5
  meas tran rise$k when v(lo$k)=$&vmid rise=1 td=$&tref
  let start = rise$k
  meas tran fall$k when v(lo$k)=$&vmid fall=1 td=$&start
  meas tran tr$k trig v(lo$k) val=$&vlow rise=1 td=$&tref targ v(lo$k) val=$&vhigh rise=1 td=$&tref
  meas tran tf$k trig v(lo$k) val=$&vhigh fall=1 td=$&start targ v(lo$k) val=$&vlow fall=1 td=$&start
end
foreach k 0 1 2 3 4 5
  let rise_ps = tr$k*1e12
  let fall_ps = tf$k*1e12
  let skew_rise_ps = (rise$k - rise0 - $k*tclk)*1e12
  let skew_fall_ps = (fall$k - fall0 - $k*tclk)*1e12
  let duty_error_ps = (fall$k - rise$k - 2*tclk)*1e12
  echo "lo$k rise_ps = $&rise_ps fall_ps = $&fall_ps skew_rise_ps = $&skew_rise_ps skew_fall_ps = $&skew_fall_ps duty_error_ps = $&duty_error_ps"
end
meas tran idd_avg avg i(vdd) from=65n to=77.5n
meas tran vddl_v avg v(vddl) from=65n to=77.5n
meas tran vddo_v avg v(vddo) from=65n to=77.5n
let power_mw = -idd_avg*vdd*1e3
echo "power_mw = $&power_mw"
echo "vddl_v = $&vddl_v vddo_v = $&vddo_v"
meas tran lo_max max v(lo0) from=65n to=90n
meas tran lo_min min v(lo0) from=65n to=90n
let lo_over_vdd_mv = (lo_max - vdd)*1e3
let lo_under_vss_mv = -lo_min*1e3
echo "lo_over_vdd_mv = $&lo_over_vdd_mv lo_under_vss_mv = $&lo_under_vss_mv"
.endc
.end
