* bias ramps from sleep and into power-down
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
* wake at 20 ns, RAMP_EN falls at 400 ns, SLEEP rises 300 ns later
Vsleep sleep_src 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 700n 0 700.2n {vdd})
Vramp ramp_src 0 pwl(0 0 20n 0 20.2n {vdd} 400n {vdd} 400.2n 0)
Rsleep sleep_src sleep 1k
Rramp ramp_src ramp_en 1k
Vimon imon 0 {vdd/2}
*----------------------------------------------------------------
* DUT
*----------------------------------------------------------------
xdut vdd 0 sleep ramp_en vb imon bias
* VB load: 6 x 1984 um of DAC units at code 8, drains at the mean tail voltage, and wire
Vtail tail 0 0.15
Xload tail vb 0 0 sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 m=238
Cvb vb 0 0.5p
*----------------------------------------------------------------
* PROBE
*----------------------------------------------------------------
.control
set num_threads=1
save v(vb) i(vdd) @m.xdut.xmn16.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmn17.msky130_fd_pr__nfet_01v8[id]
tran 0.1n 800n
let diode = @m.xdut.xmn16.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmn17.msky130_fd_pr__nfet_01v8[id]
let rate = deriv(diode)
meas tran full avg diode from=380n to=400n
meas tran up_90 when diode=0.9*full rise=1
meas tran down_10 when diode=0.1*full fall=1
meas tran down_90 when diode=0.9*full fall=1
meas tran down_1 when diode=0.01*full fall=1
meas tran residue find diode at=699n
meas tran rate_up max rate from=20n to=400n
meas tran rate_down min rate from=400n to=700n
* the same after the RAMP_EN edge, which couples into VB through the sink switch
meas tran rate_ramp_down min rate from=405n to=700n
meas tran idd_sleep avg i(vdd) from=780n to=800n
let full_ua = full * 1e6
* wake counts from SLEEP falling, so it includes the start of the loop
let up_90_ns = (up_90 - 20n) * 1e9
let down_ns = (down_10 - 400n) * 1e9
let down_span_ns = (down_10 - down_90) * 1e9
let down_start_ns = (down_90 - 400n) * 1e9
let down_end_ns = (down_1 - 400n) * 1e9
let residue_pct = 100 * residue / full
let rate_up_ua_ns = rate_up * 1e-3
let rate_down_ua_ns = -rate_down * 1e-3
let rate_ramp_down_ua_ns = -rate_ramp_down * 1e-3
let idd_sleep_ua = -idd_sleep * 1e6
print full_ua up_90_ns down_start_ns down_ns down_end_ns down_span_ns residue_pct rate_up_ua_ns rate_down_ua_ns rate_ramp_down_ua_ns idd_sleep_ua
.endc
.end
