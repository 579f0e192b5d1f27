* DAC gain per code of one path at tt, 27 C, 1.8 V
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
Voutp outp 0 {vdd}
Voutn outn 0 {vdd}
Vbbp bbp 0 {vcm}
Vbbn bbn 0 {vcm}
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 {vdd}
*----------------------------------------------------------------
* DUT
*----------------------------------------------------------------
xbias vdd 0 sleep ramp_en vb imon bias
* LO switch held on, path enabled
xpath vdd 0 sp sn bbp bbn vdd vdd tail path
xdac vdd 0 vb tail t0 t1 t2 t3 dac
xcascode vdd outp outn sp sn cascode
*----------------------------------------------------------------
* PROBE
*----------------------------------------------------------------
* The first harmonic of the differential current over one baseband cycle,
* from operating points on a cosine grid, stands for the path gain.
.control
set num_threads=1
set vcm = 1.25
set amp = 0.125
let codes = vector(16)
let gain = vector(16)
let code = 0
while code < 16
  alter vt0 dc = 1.8*(code - 2*floor(code/2))
  alter vt1 dc = 1.8*(floor(code/2) - 2*floor(code/4))
  alter vt2 dc = 1.8*(floor(code/4) - 2*floor(code/8))
  alter vt3 dc = 1.8*(floor(code/8) - 2*floor(code/16))
  let first = 0
  let step = 0
  while step < 16
    let phase = 2*pi*step/16
    let vd = $amp*cos(phase)
    alter vbbp dc = $vcm + vd
    alter vbbn dc = $vcm - vd
    op
    let first = first + (i(voutn) - i(voutp))*cos(phase)/8
    let step = step + 1
  end
  let gain[code] = first
  let code = code + 1
end
let mid = gain[8]
let i = 0
while i < 16
  let rel = 100*(gain[i]/mid - 1)
  let harmonic = 1e3*gain[i]
  echo "code $&i first_harmonic_ma $&harmonic relative_pct $&rel"
  let i = i + 1
end
let step_pct = 100*((gain[12]/gain[8])^0.25 - 1)
echo "gain_step_pct = $&step_pct"
.endc
.end
