* wethex core alone at mid-scale trim, six-phase LO and baseband from the bench
*----------------------------------------------------------------
* PARAMETERS
*----------------------------------------------------------------
.param vcm=1.25 amp=0.125
.param tclk={1/480e6} tlo={6*tclk} tedge=100p start=0.5n
*----------------------------------------------------------------
* FORCE
*----------------------------------------------------------------
vdd vdd 0 {vdd}
* VB from 208 uA into two 16/0.5 diodes, as the bias block drives it
vbias_supply vbias_supply 0 {vdd}
ibias vbias_supply vb 208u
xdiode0 vb vb 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xdiode1 vb vb 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* LO phases with 100 ps edges through 10 ohm; LO4 and LO5 start high so the
* operating point already carries the burst current
vlo0 lo0_source 0 pulse(0 {vdd} {start-tedge/2} {tedge} {tedge} {2*tclk-tedge} {tlo})
vlo1 lo1_source 0 pulse(0 {vdd} {start+tclk-tedge/2} {tedge} {tedge} {2*tclk-tedge} {tlo})
vlo2 lo2_source 0 pulse(0 {vdd} {start+2*tclk-tedge/2} {tedge} {tedge} {2*tclk-tedge} {tlo})
vlo3 lo3_source 0 pulse(0 {vdd} {start+3*tclk-tedge/2} {tedge} {tedge} {2*tclk-tedge} {tlo})
vlo4 lo4_source 0 pulse({vdd} 0 {start-tedge/2} {tedge} {tedge} {4*tclk-tedge} {tlo})
vlo5 lo5_source 0 pulse({vdd} 0 {start+tclk-tedge/2} {tedge} {tedge} {4*tclk-tedge} {tlo})
rlo0 lo0_source lo0 10
rlo1 lo1_source lo1 10
rlo2 lo2_source lo2 10
rlo3 lo3_source lo3 10
rlo4 lo4_source lo4 10
rlo5 lo5_source lo5 10
* BB[k] = vcm + amp cos(2 pi 10 MHz t + 60k deg) through 100 ohm
vbb0 bb0_source 0 sin({vcm} {amp} 10meg 0 0 90)
vbb1 bb1_source 0 sin({vcm} {amp} 10meg 0 0 150)
vbb2 bb2_source 0 sin({vcm} {amp} 10meg 0 0 210)
vbb3 bb3_source 0 sin({vcm} {amp} 10meg 0 0 270)
vbb4 bb4_source 0 sin({vcm} {amp} 10meg 0 0 330)
vbb5 bb5_source 0 sin({vcm} {amp} 10meg 0 0 30)
rbb0 bb0_source bb0 100
rbb1 bb1_source bb1 100
rbb2 bb2_source bb2 100
rbb3 bb3_source bb3 100
rbb4 bb4_source bb4 100
rbb5 bb5_source bb5 100
* enables high, code 8 in every path, then code 4 for the DAC's gain
ven en 0 {vdd}
vbit2 bit2 0 0
vbit3 bit3 0 {vdd}
*----------------------------------------------------------------
* DUT AND LOAD
*----------------------------------------------------------------
xcore vdd 0 outp outn vb bb0 bb1 bb2 bb3 bb4 bb5 lo0 lo1 lo2 lo3 lo4 lo5 en en en en en en
+ 0 0 bit2 bit3 0 0 bit2 bit3 0 0 bit2 bit3 0 0 bit2 bit3 0 0 bit2 bit3 0 0 bit2 bit3 core
* 1 uH chokes with Q 30 at 90 MHz, 100 ohm differential load
lchoke_p vdd choke_p 1u
rchoke_p choke_p outp 18.85
lchoke_n vdd choke_n 1u
rchoke_n choke_n outn 18.85
rload outp outn 100
*----------------------------------------------------------------
* RUN
*----------------------------------------------------------------
.option method=gear reltol=3e-3 vntol=1e-5 abstol=1e-10
.save v(outp) v(outn)
.csparam vdd={vdd}
.tran 20p 300n 200n 50p
.control
set num_threads=1
run
* one baseband period from 200 ns, 10 MHz bins from DC to 330 MHz
linearize v(outp) v(outn)
let count = length(time) - 1
let tw = time[0,count-1] - time[0]
let vd = v(outp)[0,count-1] - v(outn)[0,count-1]
let amplitude = vector(34)
let bin = 0
while bin < 34
  let phase = 2*pi*bin*10e6*tw
  let amplitude[bin] = sqrt(mean(vd*cos(phase))^2 + mean(vd*sin(phase))^2)*2
  let bin = bin + 1
end
* the DC bin is a mean, not a sine amplitude
let amplitude[0] = abs(mean(vd))*sqrt(2)
let dbc = 20*log10(amplitude/amplitude[9] + 1e-12)
let dbc[9] = -1000
let worst_dbc = vecmax(dbc)
let wanted_dbm = 10*log10(amplitude[9]^2/(2*100)/1e-3)
echo "worst_dbc = $&worst_dbc"
echo "wanted_dbm = $&wanted_dbm"

* CODE 4
* Code 4 against code 8 crosses the major carry, so the MSB group's weight shows.
let wanted_mid = amplitude[9]
set wanted_mid = "$&wanted_mid"
alter vbit3 dc=0
alter vbit2 dc=$&vdd
run
linearize v(outp) v(outn)
let count = length(time) - 1
let tw = time[0,count-1] - time[0]
let vd = v(outp)[0,count-1] - v(outn)[0,count-1]
let phase = 2*pi*9*10e6*tw
let wanted_low = sqrt(mean(vd*cos(phase))^2 + mean(vd*sin(phase))^2)*2
let dac_step_pct = 100*(1 - wanted_low/$wanted_mid)/4
echo "dac_step_pct = $&dac_step_pct"
.endc
.end
