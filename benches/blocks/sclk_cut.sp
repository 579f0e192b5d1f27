* SCLK pulse that SLEEP cuts short, slow corner
*----------------------------------------------------------------
* OPTIONS
*----------------------------------------------------------------
.param vdd=1.62 tclk=2.083333n
.csparam vdd={vdd}
.temp -40
.option method=gear reltol=1e-3 klu
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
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
vpd pd 0 {vdd}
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
* legal LO with LO0 and LO1 high, CLK low, and the delay line two clocks short
* of SLEEP (the names are those of the extracted kit cell)
.ic v(xlogen.q1)={vdd} v(xlogen.xff1.a)=0
.ic v(xlogen.q2)={vdd} v(xlogen.xff2.a)={vdd}
.ic v(xlogen.q3)=0 v(xlogen.xff3.a)={vdd}
.ic v(xlogen.q4)=0 v(xlogen.xff4.a)=0
.ic v(xlogen.q5)=0 v(xlogen.xff5.a)=0
.ic v(xlogen.q6)=0 v(xlogen.xff6.a)=0
.ic v(xseq.xdelay_0.a_1108_47)={vdd} v(xseq.xdelay_0.a_1283_21)=0
.ic v(xseq.xdelay_1.a_1108_47)={vdd} v(xseq.xdelay_1.a_1283_21)=0
.ic v(xseq.xdelay_2.a_1108_47)={vdd} v(xseq.xdelay_2.a_1283_21)=0
.ic v(xseq.xdelay_3.a_1108_47)={vdd} v(xseq.xdelay_3.a_1283_21)=0
.ic v(xseq.xdelay_4.a_1108_47)={vdd} v(xseq.xdelay_4.a_1283_21)=0
.ic v(xseq.xdelay_5.a_1108_47)={vdd} v(xseq.xdelay_5.a_1283_21)=0
.ic v(xseq.xdelay_6.a_1108_47)={vdd} v(xseq.xdelay_6.a_1283_21)=0
.ic v(xseq.xdelay_7.a_1108_47)={vdd} v(xseq.xdelay_7.a_1283_21)=0
.ic v(xseq.xdelay_8.a_1108_47)={vdd} v(xseq.xdelay_8.a_1283_21)=0
.ic v(xseq.xdelay_9.a_1108_47)={vdd} v(xseq.xdelay_9.a_1283_21)=0
.ic v(xseq.xdelay_10.a_1108_47)={vdd} v(xseq.xdelay_10.a_1283_21)=0
.ic v(xseq.xdelay_11.a_1108_47)={vdd} v(xseq.xdelay_11.a_1283_21)=0
.ic v(xseq.xdelay_12.a_1108_47)={vdd} v(xseq.xdelay_12.a_1283_21)=0
.ic v(xseq.xdelay_13.a_1108_47)={vdd} v(xseq.xdelay_13.a_1283_21)=0
.ic v(xseq.xdelay_14.a_1108_47)={vdd} v(xseq.xdelay_14.a_1283_21)=0
.ic v(xseq.xdelay_15.a_1108_47)={vdd} v(xseq.xdelay_15.a_1283_21)=0
.ic v(xseq.xdelay_16.a_1108_47)={vdd} v(xseq.xdelay_16.a_1283_21)=0
.ic v(xseq.xdelay_17.a_1108_47)={vdd} v(xseq.xdelay_17.a_1283_21)=0
.ic v(xseq.xdelay_18.a_1108_47)={vdd} v(xseq.xdelay_18.a_1283_21)=0
.ic v(xseq.xdelay_19.a_1108_47)={vdd} v(xseq.xdelay_19.a_1283_21)=0
.ic v(xseq.xdelay_20.a_1108_47)={vdd} v(xseq.xdelay_20.a_1283_21)=0
.ic v(xseq.xdelay_21.a_1108_47)={vdd} v(xseq.xdelay_21.a_1283_21)=0
.ic v(xseq.xdelay_22.a_1108_47)=0 v(xseq.xdelay_22.a_1283_21)={vdd}
.ic v(xseq.xsleep.a_1108_47)=0 v(xseq.xsleep.a_1283_21)={vdd}
*----------------------------------------------------------------
* RUN
*----------------------------------------------------------------
.save v(sclk) v(sleep) v(vdds) v(vddl) v(lo0)
.tran 10p 60n

.control
set num_threads=1
run
meas tran t_sleep when v(sleep)=0.5*v(vdds) rise=1
meas tran vdds_v find v(vdds) at=t_sleep
let half = vdds_v/2
let before = t_sleep - 5n
meas tran t_rise when v(sclk)=$&half rise=1 td=$&before
meas tran t_fall when v(sclk)=$&half fall=1 td=$&before
meas tran t_rise_before when v(sclk)=$&half rise=1 td=5n
meas tran t_fall_before when v(sclk)=$&half fall=1 td=$&t_rise_before
let cut_pulse_ns = (t_fall - t_rise)*1e9
let full_pulse_ns = (t_fall_before - t_rise_before)*1e9
let sleep_after_edge_ns = (t_sleep - t_rise)*1e9
echo "cut_pulse_ns = $&cut_pulse_ns full_pulse_ns = $&full_pulse_ns sleep_after_edge_ns = $&sleep_after_edge_ns vdds_v = $&vdds_v"
let after = t_fall + 0.5n
meas tran sclk_max max v(sclk) from=$&after to=60n
echo "sclk after the cut pulse, highest: $&sclk_max V"
meas tran sleep_end find v(sleep) at=59n
echo "SLEEP at 59 ns: $&sleep_end V"
.endc
.end
