* wethex power-down current after a burst, clock running at the pin
*----------------------------------------------------------------
* PARAMETERS
*----------------------------------------------------------------
.param vcm=1.25 abb=0.125
.param trim0=8 trim1=8 trim2=8 trim3=8 trim4=8 trim5=8
* A short burst first, so the bias loop is running when power-down starts.
.param t_release=20n t_pd=100n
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
.save v(xdut.sleep) i(vsupply) v(outp) v(outn)
.tran 50p 650n
.control
set num_threads=1
run
* 48 clock periods, so the clock kick through gate capacitance averages out
meas tran supply_avg avg i(vsupply) from=550n to=650n
meas tran sleep_level min v(xdut.sleep) from=550n to=650n
let idd_ua = -supply_avg*1e6
let sleep_v = sleep_level
print idd_ua sleep_v
.endc
.end
