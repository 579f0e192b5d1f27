# DEVICE SIZES
# Each must equal the schematic of its leaf cell (xschem/path.sch, dac.sch, cascode.sch, damper.sch).
set pair_w 640                  ;# MP MN MDP MDN
set pair_l 0.15
set pair_nf 128
set pair_segments 8             ;# a device splits into this many segments, in two rows
set switch_w 120                ;# MS
set switch_l 0.15
set switch_nf 12
set degen_w 20                  ;# RP RN, n-diffusion
set degen_l 1
set enable_pw 2                 ;# MEP
set enable_nw 48                ;# MEN
set enable_nf 20
set logic_l 0.15
set pass_nw 2                   ;# MTN, lvt
set pass_l 0.35
set pass_pw 1                   ;# MTP
set pull_w 1                    ;# MTD
set invert_pw 1                 ;# MIP
set invert_nw 0.5               ;# MIN
set unit_w 8                    ;# one DAC finger
set unit_l 0.5
set base_units 216              ;# MB0 to MB8
set bit_units {4 8 16 32}       ;# MU0 to MU3
set dac_rows 3
set cascode_w 1000              ;# MCP0 MCP1 MCN0 MCN1, each drawn twice (m = 2)
set cascode_l 0.5
set cascode_nf 100
set damper_w 1.41               ;# RDP RDN, high_po
set damper_l 3.2
set mim_w 30                    ;# CD, six units
set mim_l 30
set mim_count 6

# FLOORPLAN
set dummy_nf 2                  ;# edge dummies of the pair and DAC rows
set column_gap 1.0
set logic_pitch 3.0             ;# trim and enable devices
set channel_pitch 1.0

# GRID AND PAINT
# Magic's own snap command is used by the generators, so the grid procedure has another name.
proc on_grid {v} {return [expr {round($v * 200.0) / 200.0}]}

proc rect {layer x0 y0 x1 y1} {
    box values [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    paint $layer
}

proc setbox {x0 y0 x1 y1} {
    box values [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
}

proc via1 {x y {h 0.26}} {
    setbox [expr {$x - 0.13}] [expr {$y - $h / 2}] [expr {$x + 0.13}] [expr {$y + $h / 2}]
    sky130::via1_draw
}

proc via2 {x y {w 0.28} {h 0.28}} {
    setbox [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
    sky130::via2_draw
}

proc via3 {x0 y0 x1 y1} {
    setbox $x0 $y0 $x1 $y1
    sky130::via3_draw
}

proc mcon {x y} {
    setbox [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    sky130::mcon_draw
}

# DEVICE GEOMETRY
# Offsets of the kit generator's output with its guard ring, from the lower left corner
# of the cell boundary: first strip centre, finger pitch, diffusion bottom, gate pad rows.
proc geometry {type l nf} {
    switch $type {
        n {
            set pitch [expr {($l < 0.26 && $nf > 1) ? 0.48 : $l + 0.29}]
            return [dict create x0 0.57 pitch $pitch y0 0.785 margin 0.785 edge 0.425 pad0 0.16 pad1 0.39 \
                width [expr {1.14 + $nf * $pitch}] model sky130_fd_pr__nfet_01v8]
        }
        nl {
            return [dict create x0 0.57 pitch [expr {$l + 0.29}] y0 0.785 margin 0.785 edge 0.425 pad0 0.16 pad1 0.39 \
                width [expr {1.14 + $nf * ($l + 0.29)}] model sky130_fd_pr__nfet_01v8_lvt]
        }
        p {
            set pitch [expr {($l < 0.26 && $nf > 1) ? 0.48 : $l + 0.29}]
            return [dict create x0 0.57 pitch $pitch y0 0.83 margin 0.83 edge 0.425 pad0 0.205 pad1 0.435 \
                width [expr {1.14 + $nf * $pitch}] model sky130_fd_pr__pfet_01v8_hvt]
        }
        hv {
            return [dict create x0 0.67 pitch 0.79 y0 0.965 margin 0.965 edge 0.525 pad0 0.16 pad1 0.39 \
                width [expr {1.34 + $nf * 0.79}] model sky130_fd_pr__nfet_g5v0d10v5]
        }
    }
}

set instance_count 0
proc device {type x y w l nf} {
    global instance_count
    set g [geometry $type $l $nf]
    set model [dict get $g model]
    set p [sky130::${model}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p guard 1
    setbox $x $y $x $y
    incr instance_count
    magic::gencell sky130::$model device$instance_count {*}$p
    dict set g x $x
    dict set g y $y
    dict set g w $w
    dict set g l $l
    dict set g nf $nf
    dict set g height [expr {$w + 2 * [dict get $g margin]}]
    return $g
}

proc strip_x {g j} {
    return [expr {[dict get $g x] + [dict get $g x0] + $j * [dict get $g pitch]}]
}

proc gate_x {g i} {
    return [expr {[dict get $g x] + [dict get $g x0] + ($i + 0.5) * [dict get $g pitch]}]
}

proc diff_bottom {g} {return [expr {[dict get $g y] + [dict get $g y0]}]}
proc diff_top {g} {return [expr {[diff_bottom $g] + [dict get $g w]}]}
proc top_pad {g} {return [expr {[diff_top $g] + [dict get $g pad0]}]}
proc bottom_pad {g} {return [expr {[diff_bottom $g] - [dict get $g pad0]}]}
proc right {g} {return [expr {[dict get $g x] + [dict get $g width]}]}
proc top {g} {return [expr {[dict get $g y] + [dict get $g height]}]}

# Source and drain strips in a list are joined by a metal 2 bar at height ybar.
proc bar {g strips ybar {h 0.6}} {
    set xs {}
    foreach j $strips {
        set x [strip_x $g $j]
        lappend xs $x
        via1 $x $ybar $h
    }
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.13}]
    rect m2 $x0 [expr {$ybar - $h / 2}] $x1 [expr {$ybar + $h / 2}]
    for {set x [expr {$x0 + 0.3}]} {$x < $x1 - 0.3} {set x [expr {$x + 1.5}]} {
        via2 $x $ybar 0.28 [expr {$h - 0.1}]
    }
}

proc even_strips {nf} {
    set s {}
    for {set j 0} {$j <= $nf} {incr j 2} {lappend s $j}
    return $s
}

proc odd_strips {nf} {
    set s {}
    for {set j 1} {$j <= $nf} {incr j 2} {lappend s $j}
    return $s
}

# Gate pads joined by metal 1 above and below the fingers, and the two rows joined
# beside the first strip. Fingers under 0.26 um alternate their contacts.
proc gate_bars {g {joined 1}} {
    set nf [dict get $g nf]
    set alternate [expr {[dict get $g l] < 0.26 && $nf > 1}]
    set top_end [gate_x $g 0]
    set bottom_end [gate_x $g 0]
    for {set i 0} {$i < $nf} {incr i} {
        if {!$alternate || $i % 2 == 1} {set top_end [gate_x $g $i]}
        if {!$alternate || $i % 2 == 0} {set bottom_end [gate_x $g $i]}
    }
    set x0 [dict get $g x]
    set ytop [top_pad $g]
    set ybottom [bottom_pad $g]
    set xstart [expr {$joined ? $x0 : [gate_x $g 0] - 0.145}]
    rect m1 $xstart $ytop [expr {$top_end + 0.145}] [expr {$ytop + 0.26}]
    if {$joined} {
        rect m1 $x0 [expr {$ybottom - 0.26}] [expr {$bottom_end + 0.145}] $ybottom
        rect m1 $x0 [expr {$ybottom - 0.26}] [expr {$x0 + 0.17}] [expr {$ytop + 0.26}]
    }
}

# A metal 1 stub from a gate pad row up to a metal 2 line at yline.
proc gate_stub {x ypad yline} {
    rect m1 [expr {$x - 0.13}] $ypad [expr {$x + 0.13}] [expr {$yline + 0.13}]
    via1 $x $yline
}

# Connection of a guard ring to metal 1 at a point on its left side.
proc ring_contact {g yc} {
    mcon [dict get $g x] $yc
}

# LINES AND RISERS
# Horizontal lines are metal 3 (or metal 2 in gate channels), risers are metal 4.
# Every crossing of a riser with a line of the same net gets its vias.
set lines {}
set risers {}

proc line {net layer x0 x1 yc {h 0.6}} {
    global lines
    lappend lines [list $net $layer [on_grid $x0] [on_grid $x1] [on_grid [expr {$yc - $h / 2}]] [on_grid [expr {$yc + $h / 2}]]]
}

proc riser {net xc y0 y1 {w 0.8}} {
    global risers
    lappend risers [list $net [on_grid [expr {$xc - $w / 2}]] [on_grid [expr {$xc + $w / 2}]] [on_grid $y0] [on_grid $y1]]
}

proc draw_lines {} {
    global lines risers
    foreach l $lines {
        lassign $l net layer x0 x1 y0 y1
        rect $layer $x0 $y0 $x1 $y1
    }
    foreach r $risers {
        lassign $r net x0 x1 y0 y1
        rect m4 $x0 $y0 $x1 $y1
    }
    foreach r $risers {
        lassign $r net rx0 rx1 ry0 ry1
        foreach l $lines {
            lassign $l lnet layer lx0 lx1 ly0 ly1
            if {$lnet ne $net} continue
            set x0 [expr {max($rx0, $lx0)}]
            set x1 [expr {min($rx1, $lx1)}]
            set y0 [expr {max($ry0, $ly0)}]
            set y1 [expr {min($ry1, $ly1)}]
            if {$x1 - $x0 < 0.32 || $y1 - $y0 < 0.32} continue
            if {$layer eq "m2"} {
                set xc [expr {($x0 + $x1) / 2}]
                set yc [expr {($y0 + $y1) / 2}]
                via2 $xc $yc
                rect m3 [expr {$xc - 0.3}] [expr {$yc - 0.25}] [expr {$xc + 0.3}] [expr {$yc + 0.25}]
                via3 [expr {$xc - 0.2}] [expr {$yc - 0.2}] [expr {$xc + 0.2}] [expr {$yc + 0.2}]
            } else {
                via3 [expr {$x0 + 0.06}] $y0 [expr {$x1 - 0.06}] $y1
            }
        }
    }
}

# Different nets on one layer must not touch or come closer than the rule.
proc check_spacing {} {
    global lines risers
    set errors 0
    set all {}
    foreach l $lines {
        lassign $l net layer x0 x1 y0 y1
        lappend all [list $net $layer $x0 $x1 $y0 $y1]
    }
    foreach r $risers {
        lassign $r net x0 x1 y0 y1
        lappend all [list $net m4 $x0 $x1 $y0 $y1]
    }
    set n [llength $all]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $all $i] net layer x0 x1 y0 y1
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $all $j] net2 layer2 u0 u1 v0 v1
            if {$layer ne $layer2 || $net eq $net2} continue
            set space [expr {$layer eq "m2" ? 0.14 : 0.3}]
            if {$u0 < $x1 + $space && $x0 < $u1 + $space && $v0 < $y1 + $space && $y0 < $v1 + $space} {
                puts stderr "spacing: $net and $net2 on $layer at $x0 $y0"
                incr errors
            }
        }
    }
    return $errors
}

# DUMMY SEGMENT
# Every terminal on the ring, so the device is shorted and drops out of LVS.
proc dummy {type x y w l nf} {
    set g [device $type $x $y $w $l $nf]
    gate_bars $g
    set ym [expr {[diff_bottom $g] + $w / 2.0}]
    rect m1 [dict get $g x] [expr {$ym - 0.15}] [strip_x $g $nf] [expr {$ym + 0.15}]
    ring_contact $g $ym
    return $g
}


# SMALL DEVICE
# Source and drain contacts sit outside the strips and every terminal rises in metal 2
# to its line above the row, the ring included.
proc small {type x y w drain gate source body ylines order {l ""}} {
    global logic_l channel_pitch
    if {$l eq ""} {set l $logic_l}
    set g [device $type $x $y $w $l 1]
    set ys [expr {[diff_bottom $g] + $w / 2.0}]
    set xs [expr {[strip_x $g 0] - 0.24}]
    set xd [expr {[strip_x $g 1] + 0.24}]
    set xg [gate_x $g 0]
    set xr [expr {[right $g] + 0.35}]
    set yr [expr {[top $g] - 0.5}]
    via1 $xs $ys
    via1 $xd $ys
    # the unused bottom gate pad alone is under the metal 1 minimum area
    rect m1 [expr {$xg - 0.2}] [expr {[bottom_pad $g] - 0.26}] [expr {$xg + 0.2}] [bottom_pad $g]
    setbox [expr {$xg - 0.13}] [top_pad $g] [expr {$xg + 0.13}] [expr {[top_pad $g] + 0.26}]
    sky130::via1_draw
    mcon [right $g] $yr
    rect m1 [right $g] [expr {$yr - 0.115}] [expr {$xr + 0.13}] [expr {$yr + 0.115}]
    via1 $xr $yr
    foreach {xc ystart net} [list $xs $ys $source $xg [expr {[top_pad $g] + 0.13}] $gate \
            $xd $ys $drain $xr $yr $body] {
        set yl [expr {$ylines + [lsearch $order $net] * $channel_pitch}]
        rect m2 [expr {$xc - 0.13}] $ystart [expr {$xc + 0.13}] [expr {$yl + 0.2}]
        via2 $xc $yl
    }
}

# MIXER COLUMN
# Path k with its tail bank and trim switches, x0 at the left edge, y0 at the bottom.
# Returns the rows for the edge dummies and the top of the column.
proc column {k x0 y0} {
    global pair_w pair_l pair_nf pair_segments switch_w switch_l switch_nf degen_w degen_l
    global enable_pw enable_nw enable_nf logic_l pass_nw pass_l pass_pw pull_w invert_pw invert_nw
    global unit_w unit_l base_units bit_units dac_rows channel_pitch column_width instance_count logic_pitch
    set p "p$k"
    set bbp "BB$k"
    set bbn "BB[expr {($k + 3) % 6}]"
    set xend [expr {$x0 + $column_width}]
    set y $y0
    set rows {}

    # TRIM SWITCHES AND ENABLE INVERTER
    # Each bit: inverter MIN MIP, pass gates MTN MTP from VB, pull-down MTD.
    set pitch $logic_pitch
    set tile [expr {5 * $pitch}]
    set order {VDD VSS VB T T_B GATE}
    set ylines [expr {$y + 4.4}]
    for {set b 0} {$b < 4} {incr b} {
        set xt [expr {$x0 + $b * $tile}]
        set t "TRIM${k}_$b"
        set tb "$p.t${b}b"
        set gate "$p.gate$b"
        set lineorder [list VDD VSS VB $t $tb $gate]
        small n $xt $y $invert_nw $tb $t VSS VSS $ylines $lineorder
        small p [expr {$xt + $pitch}] $y $invert_pw $tb $t VDD VDD $ylines $lineorder
        small nl [expr {$xt + 2 * $pitch}] $y $pass_nw $gate $t VB VSS $ylines $lineorder $pass_l
        small p [expr {$xt + 3 * $pitch}] $y $pass_pw $gate $tb VB VDD $ylines $lineorder
        small n [expr {$xt + 4 * $pitch}] $y $pull_w $gate $tb VSS VSS $ylines $lineorder
        foreach net [list $t $tb $gate] i {3 4 5} {
            line $net m3 [expr {$xt - 0.3}] [expr {$xt + $tile - 0.7}] [expr {$ylines + $i * $channel_pitch}] 0.5
        }
        riser $t [expr {$xt + 1.5}] 0.5 [expr {$ylines + 3 * $channel_pitch + 0.25}] 0.6
        set gate_riser($b) [expr {$xt + 4.5}]
    }
    set xt [expr {$x0 + 4 * $tile}]
    set en "EN$k"
    set enb "$p.en_b"
    set lineorder [list VDD VSS VB $en $enb]

    # The nmos has fingers and its drain and source reach the lines through risers.
    set wf [expr {double($enable_nw) / $enable_nf}]
    set g [device n $xt $y $wf $logic_l $enable_nf]
    set ysource [expr {[diff_bottom $g] + $wf * 0.25}]
    set ydrain [expr {[diff_bottom $g] + $wf * 0.75}]
    bar $g [even_strips $enable_nf] $ysource 0.5
    bar $g [odd_strips $enable_nf] $ydrain 0.5
    line VSS m3 [expr {$xt + 0.3}] [expr {[right $g] - 0.3}] $ysource 0.5
    line $enb m3 [expr {$xt + 0.3}] [expr {[right $g] - 0.3}] $ydrain 0.5
    mcon [right $g] $ysource
    via1 [right $g] $ysource 0.5
    rect m2 [strip_x $g $enable_nf] [expr {$ysource - 0.25}] [right $g] [expr {$ysource + 0.25}]
    gate_bars $g
    set xg [gate_x $g 1]
    set yen [expr {$ylines + 3 * $channel_pitch}]
    setbox [expr {$xg - 0.13}] [top_pad $g] [expr {$xg + 0.13}] [expr {[top_pad $g] + 0.26}]
    sky130::via1_draw
    rect m2 [expr {$xg - 0.13}] [expr {[top_pad $g] + 0.13}] [expr {$xg + 0.13}] [expr {$yen + 0.2}]
    via2 $xg $yen
    riser VSS [expr {$xt + 3.0}] [expr {$ysource - 0.25}] [expr {$ylines + $channel_pitch + 0.25}] 0.6
    set xp [expr {[right $g] + 1.0}]
    small p $xp $y $enable_pw $enb $en VDD VDD $ylines $lineorder
    line $en m3 [expr {$xt - 0.3}] [expr {$xp + $pitch}] $yen 0.5
    line $enb m3 [expr {$xt - 0.3}] [expr {$xp + $pitch}] [expr {$ylines + 4 * $channel_pitch}] 0.5
    riser $en [expr {$xt + 1.5}] 0.5 [expr {$ylines + 3 * $channel_pitch + 0.25}] 0.6
    foreach net {VDD VSS VB} i {0 1 2} {
        line $net m3 [expr {$x0 - 0.3}] [expr {$xend - 0.4}] [expr {$ylines + $i * $channel_pitch}] 0.5
    }
    set ylogic [expr {$ylines + 6 * $channel_pitch}]
    set y [expr {$ylogic + 0.6}]

    # TAIL BANK
    # Units are spread over the rows so that every bit spans the bank.
    set units [expr {$base_units + [tcl::mathop::+ {*}$bit_units]}]
    set per_row [expr {2 * ($units / (2 * $dac_rows))}]
    set left [expr {$units - $per_row * $dac_rows}]
    set counts {}
    for {set row 0} {$row < $dac_rows} {incr row} {
        set c $per_row
        if {$left >= 2} {incr c 2; incr left -2}
        lappend counts $c
    }
    if {$left != 0} {error "tail bank: $units units do not split into rows of even length"}
    set slots {}
    foreach c $counts {lappend slots [lrepeat $c VB]}
    for {set b 3} {$b >= 0} {incr b -1} {
        set n [lindex $bit_units $b]
        for {set j 0} {$j < $n} {incr j} {
            set row [expr {($j + $b) % $dac_rows}]
            set c [lindex $counts $row]
            set in_row [expr {($n + $dac_rows - 1 - ($row - $b + $dac_rows) % $dac_rows) / $dac_rows}]
            set m [expr {$j / $dac_rows}]
            set want [expr {int(($m + 0.5) * $c / $in_row)}]
            set rowslots [lindex $slots $row]
            set found -1
            for {set d 0} {$d < $c && $found < 0} {incr d} {
                foreach s [list [expr {$want + $d}] [expr {$want - $d}]] {
                    if {$s >= 0 && $s < $c && [lindex $rowslots $s] eq "VB"} {
                        set found $s
                        break
                    }
                }
            }
            lset rowslots $found GATE$b
            lset slots $row $rowslots
        }
    }
    set gate_lines {VSS VB GATE0 GATE1 GATE2 GATE3}
    set ydac_bottom $y
    for {set row 0} {$row < $dac_rows} {incr row} {
        set c [lindex $counts $row]
        set nf [expr {$c + 2}]
        set g [device n $x0 $y $unit_w $unit_l $nf]
        lappend rows [list n $y $unit_w $unit_l dac]
        # the dummy fingers at both ends sit between two VSS strips
        set vss_strips {0}
        set tail_strips {}
        for {set j 1} {$j <= $c + 1} {incr j} {
            if {$j % 2 == 1} {lappend vss_strips $j} else {lappend tail_strips $j}
        }
        lappend vss_strips [expr {$c + 2}]
        set ytail [expr {[diff_bottom $g] + $unit_w * 0.72}]
        set yvss [expr {[diff_bottom $g] + $unit_w * 0.28}]
        bar $g $tail_strips $ytail 1.2
        bar $g $vss_strips $yvss 1.2
        line "$p.tail" m3 [expr {$x0 - 0.3}] [expr {$xend - 0.4}] $ytail 1.2
        line VSS m3 [expr {$x0 - 0.3}] [expr {$xend - 0.4}] $yvss 1.2
        ring_contact $g $yvss
        via1 $x0 $yvss 0.5
        rect m2 [expr {$x0 - 0.13}] [expr {$yvss - 0.3}] [strip_x $g 0] [expr {$yvss + 0.3}]
        set ychannel [expr {[top $g] + 0.6}]
        for {set i 0} {$i < $nf} {incr i} {
            if {$i == 0 || $i == $nf - 1} {
                set net VSS
            } else {
                set net [lindex $slots $row [expr {$i - 1}]]
            }
            gate_stub [gate_x $g $i] [top_pad $g] [expr {$ychannel + [lsearch $gate_lines $net] * $channel_pitch}]
        }
        foreach net $gate_lines i {0 1 2 3 4 5} {
            if {[string match GATE* $net]} {set net "$p.[string tolower $net]"}
            line $net m2 [expr {$x0 - 0.3}] [expr {$xend - 0.4}] [expr {$ychannel + $i * $channel_pitch}] 0.4
        }
        set y [expr {$ychannel + 6 * $channel_pitch + 0.4}]
    }
    set ydac_top [expr {$y - 0.4}]
    for {set b 0} {$b < 4} {incr b} {
        riser "$p.gate$b" $gate_riser($b) [expr {$ylines + 5 * $channel_pitch - 0.25}] $ydac_top 0.6
    }

    # DEGENERATION AND LO SWITCH
    set rp [sky130::sky130_fd_pr__res_generic_nd_defaults]
    dict set rp w $degen_w
    dict set rp l $degen_l
    # The generator's default minimum length is 2.1 um, which would double the resistance.
    dict set rp lmin $degen_l
    set rwidth [expr {$degen_w + 1.05}]
    set ytop [expr {$y + 2.31 + $degen_l - 1.0}]
    set ybottom [expr {$y + 0.77}]
    foreach xr [list $x0 [expr {$x0 + $rwidth}]] source [list "$p.sourcep" "$p.sourcen"] {
        setbox $xr $y $xr $y
        incr instance_count
        magic::gencell sky130::sky130_fd_pr__res_generic_nd device$instance_count {*}$rp
        foreach yt [list $ybottom $ytop] {
            for {set xv [expr {$xr + 0.9}]} {$xv < $xr + $degen_w + 0.3} {set xv [expr {$xv + 1.0}]} {
                via1 $xv $yt 0.3
            }
            rect m2 [expr {$xr + 0.77}] [expr {$yt - 0.25}] [expr {$xr + $degen_w + 0.33}] [expr {$yt + 0.25}]
            for {set xv [expr {$xr + 1.0}]} {$xv < $xr + $degen_w} {set xv [expr {$xv + 1.5}]} {
                via2 $xv $yt 0.28 0.4
            }
        }
        line $source m3 [expr {$xr + 0.6}] [expr {$xr + $degen_w + 0.45}] $ytop 0.6
    }
    set xs [expr {$x0 + 2 * $rwidth + 1.0}]
    set wf [expr {double($switch_w) / $switch_nf}]
    set g [device n $xs $y $wf $switch_l $switch_nf]
    set ycommon [expr {[diff_bottom $g] + $wf * 0.7}]
    set yswitch_tail [expr {[diff_bottom $g] + $wf * 0.3}]
    bar $g [odd_strips $switch_nf] $ycommon 1.2
    bar $g [even_strips $switch_nf] $yswitch_tail 1.2
    line "$p.common" m3 [expr {$x0 + 0.6}] [expr {[right $g] - 0.3}] $ybottom 0.6
    line "$p.common" m3 [expr {$xs + 0.3}] [expr {[right $g] - 0.3}] $ycommon 1.2
    line "$p.tail" m3 [expr {$xs + 0.3}] [expr {[right $g] - 0.3}] $yswitch_tail 1.2
    gate_bars $g
    set ylo [expr {[top $g] + 0.6}]
    gate_stub [expr {$xs + 1.0}] [top_pad $g] $ylo
    line "LO$k" m2 [expr {$xs + 0.3}] [expr {[right $g] - 0.3}] $ylo 0.4
    riser "LO$k" [expr {$xs + 1.5}] [lo_line $k] [expr {$ylo + 0.2}] 0.6
    riser "$p.tail" [expr {$xs + 3.5}] $ydac_bottom [expr {$yswitch_tail + 0.6}] 1.2
    riser "$p.common" [expr {$xs + 5.5}] [expr {$ybottom - 0.3}] [expr {$ycommon + 0.6}] 1.2
    set y [expr {max($ytop + 1.2, $ylo + 0.6)}]

    # DUMP PAIR AND INPUT PAIR
    # Segments run ABBA along one row and BAAB along the next, so both devices share one centroid.
    set seg_nf [expr {$pair_nf / $pair_segments}]
    set seg_w [expr {double($pair_w) / $pair_nf}]
    set ydump $y
    foreach {kind gate_p gate_n} [list dump $enb $enb pair $bbp $bbn] {
        foreach pattern {{A B B A} {B A A B}} {
            set x $x0
            set segments {}
            foreach s [concat $pattern $pattern] {
                set g [device n $x $y $seg_w $pair_l $seg_nf]
                lappend segments $s $g
                set x [right $g]
            }
            lappend rows [list n $y $seg_w $pair_l $kind]
            set ybar {}
            for {set b 0} {$b < 4} {incr b} {
                lappend ybar [expr {[diff_bottom $g] + $seg_w * ($b + 0.5) / 4}]
            }
            set ychannel [expr {[top $g] + 0.6}]
            foreach {s g} $segments {
                if {$s eq "A"} {
                    bar $g [odd_strips $seg_nf] [lindex $ybar 0]
                    bar $g [even_strips $seg_nf] [lindex $ybar 2]
                    set yl $ychannel
                } else {
                    bar $g [odd_strips $seg_nf] [lindex $ybar 1]
                    bar $g [even_strips $seg_nf] [lindex $ybar 3]
                    set yl [expr {$ychannel + ($gate_n eq $gate_p ? 0 : $channel_pitch)}]
                }
                gate_bars $g
                gate_stub [expr {([dict get $g x] + [right $g]) / 2}] [top_pad $g] $yl
            }
            foreach net [list SP SN "$p.sourcep" "$p.sourcen"] yb $ybar {
                line $net m3 [expr {$x0 + 0.3}] [expr {$x - 0.3}] $yb
            }
            line $gate_p m2 [expr {$x0 + 0.3}] [expr {$x - 0.3}] $ychannel 0.4
            if {$gate_n ne $gate_p} {
                line $gate_n m2 [expr {$x0 + 0.3}] [expr {$x - 0.3}] [expr {$ychannel + $channel_pitch}] 0.4
            }
            set y [expr {$ychannel + 2 * $channel_pitch + 0.4}]
        }
    }
    set ypair_top [expr {$y - 0.4}]

    # COLUMN RISERS
    riser "$p.sourcep" [expr {$x0 + 8.0}] [expr {$ytop - 0.3}] $ypair_top 1.2
    riser "$p.sourcen" [expr {$x0 + $rwidth + 8.0}] [expr {$ytop - 0.3}] $ypair_top 1.2
    riser $enb [expr {$x0 + 64.5}] [expr {$ydrain - 0.25}] $ypair_top 0.6
    riser $bbp [expr {$x0 + 67.0}] [bb_line $k] $ypair_top 0.6
    riser $bbn [expr {$x0 + 69.5}] [bb_line [expr {($k + 3) % 6}]] $ypair_top 0.6
    riser VB [expr {$x0 + 58.0}] [vb_track $k] $ydac_top 0.6
    riser VSS [expr {$x0 + 55.0}] [vss_line] $ydac_top 1.2
    riser VDD [expr {$x0 + 52.5}] [vdd_line] $ylogic 0.6
    return [list $rows $ydump $ypair_top]
}

# LINE BUNDLE
# Star tracks of VB, then BB0 to BB5, LO0 to LO5, VDD and VSS, below the columns.
proc vb_track {k} {
    set rank [expr {$k < 3 ? 2 - $k : $k - 3}]
    return [expr {5.8 - $rank * 1.4 - 0.3}]
}
proc bb_line {k} {return [expr {7.2 + $k * 1.4 - 0.3}]}
proc lo_line {k} {return [expr {15.6 + $k * 1.4 - 0.3}]}
proc vdd_line {} {return 23.9}
proc vss_line {} {return 25.3}

# TOP CELL
# The generators need a box before the first device is placed.
cellname rename (UNNAMED) core
box values 0 0 0 0

set units [expr {$base_units + [tcl::mathop::+ {*}$bit_units]}]
set widest [expr {2 * (($units + 2 * $dac_rows - 1) / (2 * $dac_rows)) + 2}]
# A column must also hold its logic row: four trim tiles, the enable nmos and its pmos.
set logic_width [expr {21 * $logic_pitch + 1.14 + $enable_nf * 0.48 + 1.4}]
set column_width [expr {max(1.14 + $widest * ($unit_l + 0.29), $logic_width)}]
set x_first 12.0
set y_column 29.0
set column_pitch [expr {$column_width + $column_gap}]
set x_last [expr {$x_first + 5 * $column_pitch + $column_width}]
set x_right [expr {$x_last + 12.0}]
set x_centre [expr {($x_first + $x_last) / 2}]

# COLUMNS AND EDGE DUMMIES
for {set k 0} {$k < 6} {incr k} {
    set xk [expr {$x_first + $k * $column_pitch}]
    lassign [column $k $xk $y_column] rows ydump ytop
    lappend sp_risers $xk
}
foreach row $rows {
    lassign $row type y w l kind
    set g [geometry $type $l $dummy_nf]
    set dw [dict get $g width]
    dummy $type [expr {$x_first - $column_gap - $dw}] $y $w $l $dummy_nf
    dummy $type [expr {$x_last + $column_gap}] $y $w $l $dummy_nf
}

# CASCODE
# Eight devices, each in its own isolated p-well, cross-coupled about the output trunks:
# P N | N P on the lower row and N P | P N on the upper one.
set well_margin 2.4
set well_gap 6.6
set centre_gap 20.0
set cg [geometry hv $cascode_l $cascode_nf]
set cascode_width [dict get $cg width]
set cascode_height [expr {$cascode_w / $cascode_nf + 2 * [dict get $cg margin]}]
set well_width [expr {$cascode_width + 2 * $well_margin}]
set well_height [expr {$cascode_height + 2 * $well_margin}]
set y_cascode [expr {$ytop + 8.0}]
set xwells [list \
    [expr {$x_centre - $centre_gap / 2 - 2 * $well_width - $well_gap}] \
    [expr {$x_centre - $centre_gap / 2 - $well_width}] \
    [expr {$x_centre + $centre_gap / 2}] \
    [expr {$x_centre + $centre_gap / 2 + $well_width + $well_gap}]]
set well_area 0
foreach pattern {{P N N P} {N P P N}} row {0 1} {
    set yw [expr {$y_cascode + $row * ($well_height + $well_gap)}]
    foreach side $pattern xw $xwells {
        setbox $xw $yw [expr {$xw + $well_width}] [expr {$yw + $well_height}]
        sky130::mvdeep_nwell_draw
        rect pwell [expr {$xw + 1.03}] [expr {$yw + 1.03}] [expr {$xw + $well_width - 1.03}] [expr {$yw + $well_height - 1.03}]
        set well_area [expr {$well_area + ($well_width - 2.06) * ($well_height - 2.06)}]
        set g [device hv [expr {$xw + $well_margin}] [expr {$yw + $well_margin}] \
            [expr {double($cascode_w) / $cascode_nf}] $cascode_l $cascode_nf]
        set w [dict get $g w]
        set ybar {}
        for {set b 0} {$b < 4} {incr b} {
            lappend ybar [expr {[diff_bottom $g] + $w * ($b + 0.5) / 4}]
        }
        if {$side eq "P"} {
            bar $g [odd_strips $cascode_nf] [lindex $ybar 0] 1.2
            bar $g [even_strips $cascode_nf] [lindex $ybar 2] 1.2
            set ybody [lindex $ybar 2]
        } else {
            bar $g [odd_strips $cascode_nf] [lindex $ybar 1] 1.2
            bar $g [even_strips $cascode_nf] [lindex $ybar 3] 1.2
            set ybody [lindex $ybar 3]
        }
        # body to source through the device's own ring
        ring_contact $g $ybody
        via1 [dict get $g x] $ybody 0.5
        rect m2 [expr {[dict get $g x] - 0.13}] [expr {$ybody - 0.3}] [strip_x $g 0] [expr {$ybody + 0.3}]
        # gates to the n-well ring, which is VDD
        gate_bars $g 0
        set yring [expr {$yw + $well_height + 0.03}]
        for {set i 1} {$i < $cascode_nf} {incr i 10} {
            set xg [gate_x $g $i]
            rect m1 [expr {$xg - 0.13}] [top_pad $g] [expr {$xg + 0.13}] [expr {$yring + 0.1}]
            mcon $xg $yring
            via1 $xg $yring
            via2 $xg $yring
        }
    }
    foreach net {OUTP OUTN SP SN} yb $ybar {
        line $net m3 0 $x_right $yb 1.2
    }
    line VDD m3 0 $x_right $yring 0.6
    set y_cascode_top [expr {$yring + 0.3}]
    if {$row == 0} {set y_cascode_bottom [expr {[lindex $ybar 0] - 0.6}]}
}
foreach xk $sp_risers {
    riser SP [expr {$xk + 12.0}] $ydump $y_cascode_top 2.0
    riser SN [expr {$xk + 24.0}] $ydump $y_cascode_top 2.0
}

# DAMPER
set y_damper [expr {$y_cascode_top + 6.0}]
set rp [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set rp w $damper_w
dict set rp l $damper_l
set damper_bottom [expr {$y_damper + 1.65}]
set damper_top [expr {$y_damper + 6.84 + $damper_l - 3.2}]
foreach xr [list [expr {$x_centre - 16.0}] [expr {$x_centre + 13.5}]] out {OUTP OUTN} {
    setbox $xr $y_damper $xr $y_damper
    incr instance_count
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 device$instance_count {*}$rp
    foreach yt [list $damper_bottom $damper_top] {
        setbox [expr {$xr + 0.8}] [expr {$yt - 0.6}] [expr {$xr + 1.74}] [expr {$yt + 0.6}]
        sky130::via1_draw
        via2 [expr {$xr + 1.27}] $yt 0.6 0.9
    }
}
line OUTP m3 [expr {$x_centre - 16.5}] [expr {$x_centre - 2.0}] $damper_bottom 1.2
line OUTN m3 [expr {$x_centre + 2.0}] [expr {$x_centre + 16.5}] $damper_bottom 1.2
set y_mim [expr {$damper_top + 5.0}]
set mim_pitch [expr {$mim_w + 3.5}]
set half [expr {$mim_count / 2}]
set xmims {}
for {set i 0} {$i < $half} {incr i} {
    lappend xmims [expr {$x_centre - 20.0 - ($i + 1) * $mim_pitch}]
    lappend xmims [expr {$x_centre + 20.0 + $i * $mim_pitch}]
}
set cp [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set cp w $mim_w
dict set cp l $mim_l
foreach xm $xmims {
    setbox $xm $y_mim $xm $y_mim
    incr instance_count
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 device$instance_count {*}$cp
    riser MIDDLE [expr {$xm + $mim_w / 2}] [expr {$damper_top - 0.6}] [expr {$y_mim + $mim_l / 2}] 2.0
}
line MIDDLE m3 [expr {[lindex $xmims end-1] + 1.0}] [expr {[lindex $xmims end] + $mim_w}] $damper_top 1.2
line VSS m3 0 $x_right [expr {$y_mim - 0.3}] 1.0
set y_top [expr {$y_mim + $mim_l + 4.0}]

# TRUNKS AND SUPPLY RISERS
riser OUTP [expr {$x_centre - 4.0}] $y_cascode_bottom $y_top 4.0
riser OUTN [expr {$x_centre + 4.0}] $y_cascode_bottom $y_top 4.0
riser VSS 2.0 [vss_line] [expr {$y_mim + 0.2}] 2.0
riser VDD 5.0 [vdd_line] $y_cascode_top 1.0

# BUNDLE LINES AND VB STAR
for {set k 0} {$k < 6} {incr k} {
    line "BB$k" m3 0 $x_right [expr {[bb_line $k] + 0.3}]
    line "LO$k" m3 0 $x_right [expr {[lo_line $k] + 0.3}]
    set xvb [expr {$x_first + $k * $column_pitch + 58.0}]
    line VB m3 [expr {min($xvb, $x_centre) - 0.3}] [expr {max($xvb, $x_centre) + 0.3}] [expr {[vb_track $k] + 0.3}]
}
line VDD m3 0 $x_right [expr {[vdd_line] + 0.5}] 1.0
line VSS m3 0 $x_right [expr {[vss_line] + 1.5}] 3.0
riser VB $x_centre 0.5 [expr {[vb_track 2] + 0.6}] 1.0

draw_lines
if {[check_spacing] > 0} {error "lines of different nets too close"}

# PORTS
proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    setbox $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}
pin VSS m3 0 [expr {[vss_line] + 0.5}] 1.0 [expr {[vss_line] + 2.5}]
pin VDD m3 0 [expr {[vdd_line] + 0.2}] 1.0 [expr {[vdd_line] + 0.8}]
pin OUTP m4 [expr {$x_centre - 6.0}] [expr {$y_top - 1.0}] [expr {$x_centre - 2.0}] $y_top
pin OUTN m4 [expr {$x_centre + 2.0}] [expr {$y_top - 1.0}] [expr {$x_centre + 6.0}] $y_top
pin VB m4 [expr {$x_centre - 0.5}] 0.5 [expr {$x_centre + 0.5}] 1.5
for {set k 0} {$k < 6} {incr k} {
    pin "BB$k" m3 0 [bb_line $k] 1.0 [expr {[bb_line $k] + 0.6}]
    pin "LO$k" m3 0 [lo_line $k] 1.0 [expr {[lo_line $k] + 0.6}]
    set xk [expr {$x_first + $k * $column_pitch}]
    pin "EN$k" m4 [expr {$xk + 60.0 + 1.2}] 0.5 [expr {$xk + 60.0 + 1.8}] 1.5
    for {set b 0} {$b < 4} {incr b} {
        set xt [expr {$xk + $b * 15.0 + 1.5}]
        pin "TRIM${k}_$b" m4 [expr {$xt - 0.3}] 0.5 [expr {$xt + 0.3}] 1.5
    }
}

puts "core: [format %.1f [expr {$x_right}]] x [format %.1f $y_top] um, isolated well [format %.0f $well_area] um2"
select top cell
gds write core.gds
quit -noprompt
