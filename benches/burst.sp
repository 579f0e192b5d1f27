* wethex burst from power-down at one corner
*----------------------------------------------------------------
* PARAMETERS
*----------------------------------------------------------------
.param vcm=1.25 abb=0.125
.param trim0=8 trim1=8 trim2=8 trim3=8 trim4=8 trim5=8
* PD release, spectrum window (one baseband period), PD raised
.param t_release=20n t_window=230n t_pd=330n
*----------------------------------------------------------------
* FORCE
*----------------------------------------------------------------
Vpd pd_source 0 pwl(0 {vdd} {t_release} {vdd} {t_release+100p} 0 {t_pd} 0 {t_pd+100p} {vdd})
Rpd pd_source pd 100
Ven0 en0 0 {vdd}
Ven1 en1 0 {vdd}
Ven2 en2 0 {vdd}
Ven3 en3 0 {vdd}
Ven4 en4 0 {vdd}
Ven5 en5 0 {vdd}
* Asleep at the start: every flop of the sequencer holds a one, so the bias
* loop is off and the clock is gated when PD is released. The node names are
* taken from the cell netlists that are simulated.
.include $ROOT/build/asleep.spice
*----------------------------------------------------------------
* DUT AND LOAD
*----------------------------------------------------------------
.include $ROOT/benches/fixture.spice
*----------------------------------------------------------------
* RUN
*----------------------------------------------------------------
* Every device terminal is kept for the stress figures.
.include $ROOT/build/saves.spice
.tran 50p 700n
.control
set num_threads=1
run
write burst.raw
.endc
.end
