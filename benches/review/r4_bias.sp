* R4 bias figures at one corner with the VB load
*----------------------------------------------------------------
* MODELS
*----------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/bias.spice
.param vdd=1.8
.temp 27
.option method=gear
*----------------------------------------------------------------
* FORCE
*----------------------------------------------------------------
VDD vdd 0 {vdd}
Vsleep sleep_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
Vramp ramp_src 0 pwl(0 0 5n 0 5.1n {vdd})
Rsleep sleep_src sleep 1k
Rramp ramp_src ramp_en 1k
Vimon imon 0 {vdd/2}
* tail drains switched by the LO at 480 MHz
Vsw sw_src 0 pulse(0 0.3 0 100p 100p 0.94n 2.0833n)
Rsw sw_src sw 5
*----------------------------------------------------------------
* DUT
*----------------------------------------------------------------
xdut vdd 0 sleep ramp_en vb imon bias
* VB load: 6 x 1984 um of DAC fingers at code 8, and wire
Xload sw vb 0 0 sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 m=238
Cvb vb 0 0.5p
* one 8 um DAC finger with its drain at 0.3 V
Vunit unit 0 0.3
Xunit unit vb 0 0 sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
*----------------------------------------------------------------
* PROBE
*----------------------------------------------------------------
.control
set num_threads=1
save i(vimon) v(vb) i(vunit) @m.xdut.xmn16.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmn17.msky130_fd_pr__nfet_01v8[id]
tran 50p 400n
let diode = @m.xdut.xmn16.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmn17.msky130_fd_pr__nfet_01v8[id]
* averages over ten LO clock periods
meas tran loop_avg avg i(vimon) from=379.17n to=400n
meas tran vb_v avg v(vb) from=379.17n to=400n
meas tran diode_avg avg diode from=379.17n to=400n
meas tran unit_avg avg i(vunit) from=379.17n to=400n
let loop_ua = -1e6 * loop_avg
let diode_ua = 1e6 * diode_avg
let unit_ua = -1e6 * unit_avg
* a tail at code 8 is 248 fingers
let tail_ma = 248e3 * -unit_avg
print loop_ua vb_v diode_ua unit_ua tail_ma
.endc
.end
