Wethex one conducting path pair at the slow corner, baseband frozen at its peaks

.param supply=1.62 vcm=1.25 amp=0.125

* SLOW CORNER
* slow devices with resistors and capacitors high
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice

.include ../../build/xschem/bias.spice
.include ../../build/xschem/cascode.spice
.include ../../build/xschem/path.spice
.include ../../build/xschem/dac.spice

vdd vdd 0 {supply}

* BIAS
* The bias block runs at full ramp, so the tail follows its own corner spread.
vsleep sleep 0 0
vramp ramp_en 0 {supply}
vimon imon 0 {supply/2}
xbias vdd 0 sleep ramp_en vb imon bias

* CHOKES AT DC
rchoke_p vdd outp 0.5
rchoke_n vdd outn 0.5

* TWO CONDUCTING PATHS
* Both adjacent paths see the same peak, so the shared cascode carries its largest share.
vbbp bbp 0 {vcm+amp}
vbbn bbn 0 {vcm-amp}
xcascode vdd outp outn sp sn cascode
xpath0 vdd 0 sp sn bbp bbn vdd vdd tail0 path
xpath1 vdd 0 sp sn bbp bbn vdd vdd tail1 path
xdac0 vdd 0 vb tail0 0 0 0 vdd dac
xdac1 vdd 0 vb tail1 0 0 0 vdd dac

.control
set num_threads=1
* the same common mode and amplitude as the parameters above
set vcm = 1.25
set amp = 0.125
foreach celsius -40 85
  option temp=$celsius
  foreach sign 1 -1
    alter vbbp dc = $vcm + $sign*$amp
    alter vbbn dc = $vcm - $sign*$amp
    op
    let cascode_p = @m.xcascode.xmcp0.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xcascode.xmcp0.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    let cascode_n = @m.xcascode.xmcn0.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xcascode.xmcn0.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    let pair_p = @m.xpath0.xmp.msky130_fd_pr__nfet_01v8[vds] - @m.xpath0.xmp.msky130_fd_pr__nfet_01v8[vdsat]
    let pair_n = @m.xpath0.xmn.msky130_fd_pr__nfet_01v8[vds] - @m.xpath0.xmn.msky130_fd_pr__nfet_01v8[vdsat]
    let switch = @m.xpath0.xms.msky130_fd_pr__nfet_01v8[vds] - @m.xpath0.xms.msky130_fd_pr__nfet_01v8[vdsat]
    let tail = @m.xdac0.xmb0.msky130_fd_pr__nfet_01v8[vds] - @m.xdac0.xmb0.msky130_fd_pr__nfet_01v8[vdsat]
    let source_p = v(sp)
    let source_n = v(sn)
    echo "case temp $celsius sign $sign"
    echo "cascode_source_p_v = $&source_p"
    echo "cascode_source_n_v = $&source_n"
    echo "margin_cascode_p_v = $&cascode_p"
    echo "margin_cascode_n_v = $&cascode_n"
    echo "margin_pair_p_v = $&pair_p"
    echo "margin_pair_n_v = $&pair_n"
    echo "margin_switch_v = $&switch"
    echo "margin_tail_v = $&tail"
    let tail_ma = -1e3*i(vdd)
    echo "supply_ma = $&tail_ma"
  end
end
.endc
.end
