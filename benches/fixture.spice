* OPTIONS
* Gear, because the default trapezoid aborts on the switched tails. Against 1e-3,
* reltol 3e-3 moved the stress_1v8 peak by 23 mV at tt. trtol 20 takes about a
* fifth fewer time points, and at tt moved the worst product by 0.06 dB and the
* stress_1v8 peak by 2.6 mV.
.option method=gear reltol=1e-3 trtol=20 vntol=1e-5 abstol=1e-10 klu

* SUPPLY
Vsupply vdd 0 {vdd}
Vground vss 0 0

* CLOCK
* 480 MHz from 0 to VDD, 100 ps 10-90 edges, 50 ohm source
Vclock clock_source 0 pulse(0 {vdd} 0 125p 125p 916.67p 2.08333n)
Rclock clock_source clk 50

* BASEBAND
* BB[k] = VCM + a cos(2 pi fBB t + 60k deg), 100 ohm sources
Vbb0 bb0_source 0 sin({vcm} {abb} 10meg 0 0 90)
Rbb0 bb0_source bb0 100
Vbb1 bb1_source 0 sin({vcm} {abb} 10meg 0 0 150)
Rbb1 bb1_source bb1 100
Vbb2 bb2_source 0 sin({vcm} {abb} 10meg 0 0 210)
Rbb2 bb2_source bb2 100
Vbb3 bb3_source 0 sin({vcm} {abb} 10meg 0 0 270)
Rbb3 bb3_source bb3 100
Vbb4 bb4_source 0 sin({vcm} {abb} 10meg 0 0 330)
Rbb4 bb4_source bb4 100
Vbb5 bb5_source 0 sin({vcm} {abb} 10meg 0 0 390)
Rbb5 bb5_source bb5 100

* TRIM CODES
Vtrim0_0 trim0_0 0 {vdd*(floor(trim0/1)-2*floor(trim0/2))}
Vtrim0_1 trim0_1 0 {vdd*(floor(trim0/2)-2*floor(trim0/4))}
Vtrim0_2 trim0_2 0 {vdd*(floor(trim0/4)-2*floor(trim0/8))}
Vtrim0_3 trim0_3 0 {vdd*(floor(trim0/8)-2*floor(trim0/16))}
Vtrim1_0 trim1_0 0 {vdd*(floor(trim1/1)-2*floor(trim1/2))}
Vtrim1_1 trim1_1 0 {vdd*(floor(trim1/2)-2*floor(trim1/4))}
Vtrim1_2 trim1_2 0 {vdd*(floor(trim1/4)-2*floor(trim1/8))}
Vtrim1_3 trim1_3 0 {vdd*(floor(trim1/8)-2*floor(trim1/16))}
Vtrim2_0 trim2_0 0 {vdd*(floor(trim2/1)-2*floor(trim2/2))}
Vtrim2_1 trim2_1 0 {vdd*(floor(trim2/2)-2*floor(trim2/4))}
Vtrim2_2 trim2_2 0 {vdd*(floor(trim2/4)-2*floor(trim2/8))}
Vtrim2_3 trim2_3 0 {vdd*(floor(trim2/8)-2*floor(trim2/16))}
Vtrim3_0 trim3_0 0 {vdd*(floor(trim3/1)-2*floor(trim3/2))}
Vtrim3_1 trim3_1 0 {vdd*(floor(trim3/2)-2*floor(trim3/4))}
Vtrim3_2 trim3_2 0 {vdd*(floor(trim3/4)-2*floor(trim3/8))}
Vtrim3_3 trim3_3 0 {vdd*(floor(trim3/8)-2*floor(trim3/16))}
Vtrim4_0 trim4_0 0 {vdd*(floor(trim4/1)-2*floor(trim4/2))}
Vtrim4_1 trim4_1 0 {vdd*(floor(trim4/2)-2*floor(trim4/4))}
Vtrim4_2 trim4_2 0 {vdd*(floor(trim4/4)-2*floor(trim4/8))}
Vtrim4_3 trim4_3 0 {vdd*(floor(trim4/8)-2*floor(trim4/16))}
Vtrim5_0 trim5_0 0 {vdd*(floor(trim5/1)-2*floor(trim5/2))}
Vtrim5_1 trim5_1 0 {vdd*(floor(trim5/2)-2*floor(trim5/4))}
Vtrim5_2 trim5_2 0 {vdd*(floor(trim5/4)-2*floor(trim5/8))}
Vtrim5_3 trim5_3 0 {vdd*(floor(trim5/8)-2*floor(trim5/16))}

* CONTROL PINS
* Each deck drives pd_source and en0_source to en5_source.
Rpd pd_source pd 100
Ren0 en0_source en0 100
Ren1 en1_source en1 100
Ren2 en2_source en2 100
Ren3 en3_source en3 100
Ren4 en4_source en4 100
Ren5 en5_source en5 100

* LOAD
* 1 uH chokes, 0.5 ohm of winding resistance and a parallel loss for Q 30 at 90 MHz,
* 100 ohm differential
Vchokep vdd chokep 0
Rchokep_winding chokep chokep_coil 0.5
Lchokep chokep_coil outp 1u
Rchokep_loss chokep_coil outp 17.4k
Vchoken vdd choken 0
Rchoken_winding choken choken_coil 0.5
Lchoken choken_coil outn 1u
Rchoken_loss choken_coil outn 17.4k
Rload outp outn 100

* MACRO
.include $ROOT/spice/top.spice
.include $ROOT/spice/logen.spice
.include $ROOT/spice/core.spice
.include $ROOT/build/seq/seq.spice
xdut vdd vss clk pd en0 en1 en2 en3 en4 en5
+ trim0_0 trim0_1 trim0_2 trim0_3
+ trim1_0 trim1_1 trim1_2 trim1_3
+ trim2_0 trim2_1 trim2_2 trim2_3
+ trim3_0 trim3_1 trim3_2 trim3_3
+ trim4_0 trim4_1 trim4_2 trim4_3
+ trim5_0 trim5_1 trim5_2 trim5_3
+ bb0 bb1 bb2 bb3 bb4 bb5 outp outn wethex
