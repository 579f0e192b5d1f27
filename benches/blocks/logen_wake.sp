* logen wake from power-down with the ring in an illegal state
*----------------------------------------------------------------
* OPTIONS
*----------------------------------------------------------------
.param vdd=1.8 tclk=2.083333n twake=11.6n
.csparam twake={twake}
.csparam vdd={vdd}
.csparam tclk={tclk}
.temp 27
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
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
* SLEEP falls while CLK is high, so the first gated clock edge comes late
vsleep sleep 0 pwl(0 {vdd} {twake} {vdd} {twake+100p} 0)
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
* illegal state 101101 held while asleep
.ic v(xlogen.q1)={vdd} v(xlogen.xff1.a)=0
.ic v(xlogen.q2)=0 v(xlogen.xff2.a)={vdd}
.ic v(xlogen.q3)={vdd} v(xlogen.xff3.a)=0
.ic v(xlogen.q4)={vdd} v(xlogen.xff4.a)={vdd}
.ic v(xlogen.q5)=0 v(xlogen.xff5.a)={vdd}
.ic v(xlogen.q6)={vdd} v(xlogen.xff6.a)=0
*----------------------------------------------------------------
* PROBE
*----------------------------------------------------------------
.save v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(xlogen.gclk)
.tran 50p 40n

.control
set num_threads=1
run
let vmid = vdd/2
meas tran first_edge when v(xlogen.gclk)=$&vmid rise=1 td=$&twake
let asleep_max = 0
foreach k 0 1 2 3 4 5
  meas tran asleep$k max v(lo$k) from=1n to=$&twake
  let asleep_max = max(asleep_max, asleep$k)
end
echo lo_max_asleep_v = $&asleep_max
let legal_from = -1
let clocks = 0
repeat 12
  let sample = first_edge + clocks*tclk + 0.9*tclk
  let ones = 0
  foreach k 0 1 2 3 4 5
    meas tran level$k find v(lo$k) at=$&sample
    let high$k = level$k gt vmid
    let ones = ones + high$k
  end
  let adjacent = high0*high1 + high1*high2 + high2*high3 + high3*high4 + high4*high5 + high5*high0
  let legal = (ones eq 2) and (adjacent eq 1)
  if legal
    if legal_from lt 0
      let legal_from = clocks + 1
    end
  else
    let legal_from = -1
  end
  let clocks = clocks + 1
end
let wake_ns = (first_edge - twake - 50p)*1e9
echo first_gated_edge_after_sleep_ns = $&wake_ns clocks_to_legal = $&legal_from
.endc
.end
