* R4 path transconductance at one corner
*----------------------------------------------------------------
* MODELS
*----------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/bias.spice
.include ../../build/xschem/path.spice
.include ../../build/xschem/dac.spice
.include ../../build/xschem/cascode.spice
.param vdd=1.8 vcm=1.25
.temp 27
*----------------------------------------------------------------
* FORCE
*----------------------------------------------------------------
VDD vdd 0 {vdd}
Vsleep sleep 0 0
Vramp ramp_en 0 {vdd}
Vimon imon 0 {vdd/2}
* drains held at VDD, as the chokes hold them on average
Voutp outp 0 {vdd}
Voutn outn 0 {vdd}
* differential baseband about VCM
Vcm cm 0 {vcm}
Vdiff bbp cm 0
Emirror bbn cm bbp cm -1
*----------------------------------------------------------------
* DUT
*----------------------------------------------------------------
xbias vdd 0 sleep ramp_en vb imon bias
* LO switch on, path enabled, trim code 8
xpath vdd 0 sp sn bbp bbn vdd vdd tail path
xdac vdd 0 vb tail 0 0 0 vdd dac
* The cascode carries one tail here; in a burst it carries two.
xcascode vdd outp outn sp sn cascode
*----------------------------------------------------------------
* PROBE
*----------------------------------------------------------------
.control
set num_threads=1
dc Vdiff -5m 5m 5m
let out = i(voutn) - i(voutp)
let gm_ms = 1e3 * (out[2] - out[0]) / 20m
let tail_ma = -1e3 * (i(voutp)[1] + i(voutn)[1])
print gm_ms tail_ma
.endc
.end
