Wethex core at mid-scale trim, six-phase LO and baseband from the bench

.param supply=1.8 vcm=1.25 amp=0.125 enable5={supply}
.param tclk={1/480e6} tlo={6*tclk} tedge=100p start=0.5n
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/cascode.spice
.include ../../build/xschem/path.spice
.include ../../build/xschem/dac.spice
.include ../../build/xschem/damper.spice
.include ../../spice/core.spice

* SUPPLY
vdd vdd 0 {supply}

* BIAS REFERENCE
* two unit diodes fed 208 uA, as in the bias block
ibias vbias_supply vb 208u
vbias_supply vbias_supply 0 {supply}
* 8 / 0.5: one DAC unit each
xdiode0 vb vb 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdiode1 vb vb 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* LO PHASES
* LO4 and LO5 start high, so the operating point already carries the burst current.
vlo0 lo0_source 0 pulse(0 {supply} {start-tedge/2} {tedge} {tedge} {2*tclk-tedge} {tlo})
vlo1 lo1_source 0 pulse(0 {supply} {start+tclk-tedge/2} {tedge} {tedge} {2*tclk-tedge} {tlo})
vlo2 lo2_source 0 pulse(0 {supply} {start+2*tclk-tedge/2} {tedge} {tedge} {2*tclk-tedge} {tlo})
vlo3 lo3_source 0 pulse(0 {supply} {start+3*tclk-tedge/2} {tedge} {tedge} {2*tclk-tedge} {tlo})
vlo4 lo4_source 0 pulse({supply} 0 {start-tedge/2} {tedge} {tedge} {4*tclk-tedge} {tlo})
vlo5 lo5_source 0 pulse({supply} 0 {start+tclk-tedge/2} {tedge} {tedge} {4*tclk-tedge} {tlo})
rlo0 lo0_source lo0 10
rlo1 lo1_source lo1 10
rlo2 lo2_source lo2 10
rlo3 lo3_source lo3 10
rlo4 lo4_source lo4 10
rlo5 lo5_source lo5 10

* BASEBAND
* BB[k] = vcm + amp cos(2 pi 10 MHz t + 60k deg), written as a sine advanced by 90 deg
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

* CHOKES AND LOAD
* 1 uH with Q 30 at 90 MHz
vsense_p vdd sense_p 0
lchoke_p sense_p choke_p 1u
rchoke_p choke_p outp 18.85
vsense_n vdd sense_n 0
lchoke_n sense_n choke_n 1u
rchoke_n choke_n outn 18.85
rload outp outn 100

* ENABLES AND TRIM
* code 8 in every path
ven en 0 {supply}
ven5 en5 0 {enable5}
vtrim_high trim_high 0 {supply}

xcore vdd 0 outp outn vb bb0 bb1 bb2 bb3 bb4 bb5 lo0 lo1 lo2 lo3 lo4 lo5 en en en en en en5
+ 0 0 0 trim_high 0 0 0 trim_high 0 0 0 trim_high 0 0 0 trim_high 0 0 0 trim_high 0 0 0 trim_high core

.save v(vdd) v(outp) v(outn) i(vdd) i(vsense_p) i(vsense_n)
* Gear and looser tolerances: the default trapezoid step collapsed near 20 ns and 100 ns.
.option method=gear reltol=0.003 vntol=1e-5 abstol=1e-10
.tran 20p 300n 200n 50p

.control
set num_threads=1
run
rusage totaltime

* SPECTRUM
* One baseband period from 200 ns, on the 10 MHz grid from DC to 330 MHz.
linearize v(vdd) v(outp) v(outn) i(vdd) i(vsense_p) i(vsense_n)
let window = time - time[0]
let count = length(window) - 1
let tw = window[0,count-1]
let vd = v(outp)[0,count-1] - v(outn)[0,count-1]
let wanted = 0
let amplitude = vector(34)
let bin = 0
while bin < 34
  let phase = 2*pi*bin*10e6*tw
  let amplitude[bin] = sqrt(mean(vd*cos(phase))^2 + mean(vd*sin(phase))^2)*2
  let bin = bin + 1
end
let amplitude[0] = abs(mean(vd))
let wanted_dbm = 10*log10(amplitude[9]^2/(2*100)/1e-3)
let dbc = 20*log10(amplitude/amplitude[9] + 1e-12)
let dbc[9] = -1000
let worst_dbc = vecmax(dbc)
set unit = mhz
let bin = 0
while bin < 34
  if bin ne 9
    let mhz = bin*10
    let value = dbc[bin]
    echo "dbc_$&mhz$unit = $&value"
  end
  let bin = bin + 1
end
echo "wanted_dbm = $&wanted_dbm"
echo "worst_dbc = $&worst_dbc"

* SUPPLY
let power_mw = -mean(i(vdd)[0,count-1]*v(vdd)[0,count-1])*1e3
echo "power_mw = $&power_mw"
let choke_ma = (mean(i(vsense_p)[0,count-1]) + mean(i(vsense_n)[0,count-1]))*1e3
echo "choke_common_ma = $&choke_ma"
.endc
.end
