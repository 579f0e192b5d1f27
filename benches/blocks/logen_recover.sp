* logen recovery from illegal ring states
*----------------------------------------------------------------
* OPTIONS
*----------------------------------------------------------------
.param vdd=1.8 tclk=2.083333n
.param s1=0 s2=0 s3=0 s4=0 s5=0 s6=0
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
vsleep sleep 0 0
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
* ring state s1 to s6 on q1 to q6, each master holding its own D, CLK low
.ic v(xlogen.q1)={s1*vdd} v(xlogen.xff1.a)={(1-s2)*(1-s3)*(1-s4)*vdd}
.ic v(xlogen.q2)={s2*vdd} v(xlogen.xff2.a)={s1*vdd}
.ic v(xlogen.q3)={s3*vdd} v(xlogen.xff3.a)={s2*vdd}
.ic v(xlogen.q4)={s4*vdd} v(xlogen.xff4.a)={s3*vdd}
.ic v(xlogen.q5)={s5*vdd} v(xlogen.xff5.a)={s4*vdd}
.ic v(xlogen.q6)={s6*vdd} v(xlogen.xff6.a)={s5*vdd}
*----------------------------------------------------------------
* PROBE
*----------------------------------------------------------------
.save v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5)
.tran 50p 26n

.control
set num_threads=1
let vmid = vdd/2
* start states as six-digit words, q1 first
foreach word 000000 111111 101010 011100
  let code = $word
  foreach k 1 2 3 4 5 6
    let bit = floor(code/10^(6-$k)) - 10*floor(code/10^(7-$k))
    alterparam s$k = $&bit
  end
  reset
  run
  let legal_from = -1
  let clocks = 0
  repeat 12
    let sample = 1n + clocks*tclk + 0.9*tclk
    let ones = 0
    let adjacent = 0
    foreach k 0 1 2 3 4 5
      meas tran level$k find v(lo$k) at=$&sample
      let high$k = level$k gt vmid
    end
    foreach k 0 1 2 3 4 5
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
  echo start $word clocks_to_legal = $&legal_from
end
.endc
.end
