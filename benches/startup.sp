* bias start-up from a slow supply ramp and from power-down release
*----------------------------------------------------------------
* FORCE
*----------------------------------------------------------------
.param tramp=10u
VDD vdd 0 pwl(0 0 {tramp} {vdd})
* PD low through the ramp: SLEEP low, RAMP_EN with the supply
Vramp ramp_src 0 pwl(0 0 {tramp} {vdd} 10.5u {vdd} 10.501u 0 11.5u 0 11.501u {vdd})
Vsleep sleep_src 0 pwl(0 0 10.8u 0 10.801u {vdd} 11.5u {vdd} 11.501u 0)
Rramp ramp_src ramp_en 1k
Rsleep sleep_src sleep 1k
Vimon imon 0 pwl(0 0 {tramp} {vdd/2})
*----------------------------------------------------------------
* DUT
*----------------------------------------------------------------
xdut vdd 0 sleep ramp_en vb imon bias
* VB load: DAC gates of six paths at code 8 and wire
Xload 0 vb 0 0 sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 m=238
Cvb vb 0 0.5p
*----------------------------------------------------------------
* PROBE
*----------------------------------------------------------------
.control
save i(vimon) v(vb)
* every node starts at 0 V with the supply, so the operating point is skipped
tran 1n 12u uic
meas tran imon_ramp find i(vimon) at=10.3u
meas tran imon_wake find i(vimon) at=11.8u
* the lower of the two sunk currents
let iref_ua = -1e6 * (imon_ramp + imon_wake + abs(imon_ramp - imon_wake)) / 2
print iref_ua
.endc
.end
