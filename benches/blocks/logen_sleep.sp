* logen power-down current with the clock running at the pin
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
vsleep sleep 0 {vdd}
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
* ring held with LO0 and LO1 high when the clock stopped
.ic v(xlogen.q1)={vdd} v(xlogen.xff1.a)=0
.ic v(xlogen.q2)={vdd} v(xlogen.xff2.a)={vdd}
.ic v(xlogen.q3)=0 v(xlogen.xff3.a)={vdd}
.ic v(xlogen.q4)=0 v(xlogen.xff4.a)=0
.ic v(xlogen.q5)=0 v(xlogen.xff5.a)=0
.ic v(xlogen.q6)=0 v(xlogen.xff6.a)=0
*----------------------------------------------------------------
* PROBE
*----------------------------------------------------------------
.save v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(xlogen.gclk) v(xlogen.q1) v(xlogen.q2) i(vdd)
.tran 50p 40n

.control
set num_threads=1
run
* ten whole clock periods, so the charge the clock couples in and out cancels
let window_end = 15n + 10*tclk
meas tran idd_avg avg i(vdd) from=15n to=$&window_end
let idd_ua = -idd_avg*1e6
echo idd_ua = $&idd_ua
let lo_max = 0
foreach k 0 1 2 3 4 5
  meas tran peak$k max v(lo$k) from=15n to=$&window_end
  let lo_max = max(lo_max, peak$k)
end
meas tran gclk_max max v(xlogen.gclk) from=15n to=$&window_end
meas tran q1_min min v(xlogen.q1) from=15n to=$&window_end
echo lo_max_v = $&lo_max gclk_max_v = $&gclk_max q1_min_v = $&q1_min
.endc
.end
