* wethex burst from power-down at one corner
*----------------------------------------------------------------
* PARAMETERS
*----------------------------------------------------------------
.param vcm=1.25 abb=0.125
.param trim0=8 trim1=8 trim2=8 trim3=8 trim4=8 trim5=8
* PD is held high from the start until the sequencer has raised SLEEP from
* whatever state the operating point left (24 SCLK periods of 12.5 ns after
* the ring is legal), so the burst starts asleep without naming inner nodes.
* Then PD release, spectrum window (one baseband period), PD raised. SLEEP
* follows PD by 24 SCLK periods, about 300 ns, and the run ends 40 ns later.
.param t_release=340n t_window=550n t_pd=650n
*----------------------------------------------------------------
* FORCE
*----------------------------------------------------------------
Vpd pd_source 0 pwl(0 {vdd} {t_release} {vdd} {t_release+100p} 0 {t_pd} 0 {t_pd+100p} {vdd})
Ven0 en0_source 0 {vdd}
Ven1 en1_source 0 {vdd}
Ven2 en2_source 0 {vdd}
Ven3 en3_source 0 {vdd}
Ven4 en4_source 0 {vdd}
Ven5 en5_source 0 {vdd}
*----------------------------------------------------------------
* DUT AND LOAD
*----------------------------------------------------------------
.include $ROOT/benches/fixture.spice
*----------------------------------------------------------------
* RUN
*----------------------------------------------------------------
* Every device terminal is kept for the stress figures.
.include $ROOT/build/saves.spice
.tran 50p 990n
.control
set num_threads=1
run
write burst.raw
.endc
.end
