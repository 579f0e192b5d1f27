# DEVICE SIZES
# Widths in um, as "width fingers length" where a device is split or longer than 0.15 um.
# Each must equal its leaf schematic (xschem/flop.sch, nor3.sch, inv.sch, clkgate.sch,
# lodrv.sch), and the cells are connected exactly as spice/logen.spice connects them.
set flop(M1) 0.65               ;# local clock inverter
set flop(M2) 1.3
set flop(M3) 1.26               ;# master transmission gate, charges a from a late Q at ss
set flop(M4) 2.52               ;# passes the high the nmos barely passes at ss
set flop(M5) 1.3                ;# master inverter
set flop(M6) 2.6
set flop(M7) 0.42               ;# master hold inverter
set flop(M8) 0.42
set flop(M9) 0.42               ;# master hold gate
set flop(M10) 0.42
set flop(M11) 1.3               ;# slave gate into the output inverter
set flop(M12) 2.6
set flop(M13) 2.6               ;# output inverter, Q line of about 50 fF
set flop(M14) 4
set flop(M15) 0.42              ;# slave hold inverter, loads Q
set flop(M16) 0.42
set flop(M17) 0.42              ;# slave hold gate
set flop(M18) 0.42

set nor3(M1) 0.42               ;# pull-downs, one Q input each
set nor3(M2) 0.42
set nor3(M3) 0.42
set nor3(M4) 3.78               ;# series pull-ups, settle stage 1 at ss
set nor3(M5) 3.78
set nor3(M6) 3.78

set inv(M1) 2                   ;# feeds stage 1 within the feedback clock at ss
set inv(M2) 4

set clkgate(M1) {32 4}          ;# NAND pull-ups; the shared inverted clock to six drivers
set clkgate(M2) 1
set clkgate(M3) {24 6}          ;# NAND pull-downs
set clkgate(M4) {24 6}
set clkgate(M5) {20 5}          ;# gated clock into seven flops and six drivers
set clkgate(M6) {40 5}
set clkgate(M7) 3               ;# holds the stack node while asleep

set lodrv(M1) 1                 ;# master latch, settles within half a clock at ss
set lodrv(M2) 2
set lodrv(M3) 0.84
set lodrv(M4) 1.68
set lodrv(M5) 0.42
set lodrv(M6) 0.42
set lodrv(M7) 0.42
set lodrv(M8) 0.42
set lodrv(M9) 3                 ;# data into the clocked stage and its drawn line
set lodrv(M10) 6
set lodrv(M11) {9 2}            ;# clocked stage, passes the shared clock edge; 9 um centres the duty error
set lodrv(M12) {9 2}
set lodrv(M13) {30 4}           ;# pulls x up once p falls; strong, so its mismatch barely moves the edge
set lodrv(M14) 2                ;# inverse of the data for the falling-edge stack
set lodrv(M15) {0.42 1 1}       ;# keepers, 1 um long
set lodrv(M16) {0.42 1 1}
set lodrv(M17) 1                ;# holds LO low while asleep
set lodrv(M18) {14 2}           ;# output into the switch gates and the LO line; centres the duty error
set lodrv(M19) {37 4}
set lodrv(M20) 1                ;# inverse of the data
set lodrv(M21) 6                ;# the clock edge discharges p, which starts the falling LO edge
set lodrv(M22) 6
set lodrv(M23) 2                ;# precharges p while the clock is low
set lodrv(M24) {0.42 1 0.5}     ;# keeper of p while x is low

# DEVICES
# name, type, drain, gate, source; the body is VSS or VDD of the leaf. Each leaf's nmos and
# pmos devices are drawn in this order in two rows, so a pair of lines shares a column.
set devices(flop) {
    M1 n ckb CLK VSS
    M3 n a ckb D
    M9 n fa CLK a
    M5 n b a VSS
    M7 n fa b VSS
    M11 n c CLK b
    M17 n fc ckb c
    M13 n Q c VSS
    M15 n fc Q VSS
    M2 p ckb CLK VDD
    M4 p a CLK D
    M10 p fa ckb a
    M6 p b a VDD
    M8 p fa b VDD
    M12 p c ckb b
    M18 p fc CLK c
    M14 p Q c VDD
    M16 p fc Q VDD
}
set devices(nor3) {
    M1 n Y A VSS
    M2 n Y B VSS
    M3 n Y C VSS
    M4 p p1 A VDD
    M5 p p2 B p1
    M6 p Y C p2
}
set devices(inv) {
    M1 n Y A VSS
    M2 p Y A VDD
}
set devices(clkgate) {
    M4 n mid SLEEPB VSS
    M3 n GCLKB CLK mid
    M5 n GCLK GCLKB VSS
    M7 p mid SLEEPB VDD
    M2 p GCLKB SLEEPB VDD
    M1 p GCLKB CLK VDD
    M6 p GCLK GCLKB VDD
}
# The LO driver is drawn in two cells, one above the other: the latch, and the clocked
# stage with the output, the keepers and the SCLK buffer.
set devices(latch) {
    M1 n a CLKB D
    M7 n fa CLK a
    M3 n b a VSS
    M5 n fa b VSS
    M9 n bb b VSS
    M2 p a CLK D
    M8 p fa CLKB a
    M4 p b a VDD
    M6 p fa b VDD
    M10 p bb b VDD
    M17 p x SLEEPB VDD
}
set devices(stage) {
    M12 n xn bb VSS
    M11 n x CLK xn
    M15 n x LO VSS
    M22 n pn bn VSS
    M21 n p CLK pn
    M20 n bn bb VSS
    M18 n LO x VSS
    M13 p x p VDD
    M14 p bn bb VDD
    M23 p p CLK VDD
    M24 p p x VDD
    M16 p x LO VDD
    M19 p LO x VDD
}

# FLOORPLAN
set track_pitch 0.8             ;# cell channels, lines 0.4 wide
set bundle_pitch 1.4            ;# Q bundle
set bus_pitch 1.4               ;# LO bus, as the core's LO lines
set bus_width 0.6
set riser_pitch 0.9             ;# metal 4 risers, 0.46 wide, just wide enough for a via
set grid 1.8                    ;# upper risers on it, lower risers half a step off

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
    set x [on_grid $x]
    set y [on_grid $y]
    setbox [expr {$x - 0.13}] [expr {$y - $h / 2}] [expr {$x + 0.13}] [expr {$y + $h / 2}]
    sky130::via1_draw
}

proc via2 {x y {w 0.28} {h 0.28}} {
    set x [on_grid $x]
    set y [on_grid $y]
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
# The kit generator without a guard ring. Offsets from the diffusion's lower left corner:
# strip centres 0.145 + j pitch, gate pads 0.275 (nmos) or 0.32 (pmos) beyond the diffusion.
# A single finger has its gate pad on the channel side only; split devices alternate.
proc fingers {size} {
    lassign [concat $size 1] w nf
    set wf [expr {double($w) / $nf}]
    if {abs($wf * 200 - round($wf * 200)) > 1e-6} {error "finger width $w / $nf is off the 5 nm grid"}
    return [list $w $nf $wf]
}

proc length_of {size} {return [expr {[llength $size] > 2 ? [lindex $size 2] : 0.15}]}
proc pitch_for {nf l} {return [expr {$nf > 1 ? 0.48 : $l + 0.29}]}
proc diff_width {nf l} {return [expr {0.29 + $nf * [pitch_for $nf $l]}]}

# Metal extents of a device beside the diffusion, {left right} from its left edge. A single
# finger with its source on the rail has two stubs; any other single finger puts its source
# and drain vias outside the strips.
proc extents {size strapped} {
    lassign [fingers $size] w nf
    set long [expr {[length_of $size] - 0.15}]
    if {$nf > 1} {return [list -0.36 [expr {0.325 + $nf * 0.48}]]}
    if {$strapped} {return [list -0.035 [expr {0.765 + $long}]]}
    return [list -0.275 [expr {1.005 + $long}]]
}

set instance_count 0
proc device {type x y wf nf l dir} {
    global instance_count
    set model [expr {$type eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8_hvt"}]
    set p [sky130::${model}_defaults]
    dict set p w $wf
    dict set p l $l
    dict set p nf $nf
    dict set p guard 0
    if {$nf == 1} {
        dict set p topc [expr {$dir > 0}]
        dict set p botc [expr {$dir < 0}]
    }
    if {$type eq "n"} {
        set dx 0.0
        set dy [expr {$nf > 1 ? 0.44 : 0.13}]
    } else {
        set dx 0.18
        set dy 0.5
    }
    setbox [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x - $dx}] [expr {$y - $dy}]
    incr instance_count
    magic::gencell sky130::$model device$instance_count {*}$p
    return [dict create x $x y $y w $wf nf $nf pitch [pitch_for $nf $l] pad [expr {$type eq "n" ? 0.275 : 0.32}]]
}

proc strip_x {g j} {return [expr {[dict get $g x] + 0.145 + $j * [dict get $g pitch]}]}
proc gate_x {g i} {return [expr {[dict get $g x] + 0.145 + ($i + 0.5) * [dict get $g pitch]}]}
proc diff_bottom {g} {return [dict get $g y]}
proc diff_top {g} {return [expr {[dict get $g y] + [dict get $g w]}]}
proc top_pad {g} {return [expr {[diff_top $g] + [dict get $g pad]}]}
proc bottom_pad {g} {return [expr {[diff_bottom $g] - [dict get $g pad]}]}

# TRANSISTOR
# Every signal terminal ends in a metal 2 stub, returned as {x y net}, that the cell carries
# to its channel line, up from the nmos row and down from the pmos row (dir 1 or -1). A
# source on the row's supply goes to the rail at yrail instead. Split devices join their
# sources far from the channel and their drains near it in metal 2, so the source stub on
# strip 0 passes beside the drain bar, and the gate stub leaves the near gate bar over
# strip 2.
proc fet {type x y size drain gate source strapped dir yrail} {
    lassign [fingers $size] w nf wf
    set g [device $type $x $y $wf $nf [length_of $size] $dir]
    set ynear_pad [expr {$dir > 0 ? [top_pad $g] : [bottom_pad $g]}]
    set ymid [expr {$y + $wf / 2.0}]
    if {$nf == 1} {
        set xd [strip_x $g 1]
        if {$strapped} {
            set xg [strip_x $g 0]
            rect m1 [expr {$xg - 0.115}] [expr {min($ymid, $yrail)}] [expr {$xg + 0.115}] [expr {max($ymid, $yrail)}]
            via1 $xd $ymid
            via1 $xg $ynear_pad
            rect m1 [expr {$xg - 0.13}] [expr {$ynear_pad - 0.13}] [gate_x $g 0] [expr {$ynear_pad + 0.13}]
            return [list [list $xg $ynear_pad $gate] [list $xd $ymid $drain]]
        }
        set xs [expr {[strip_x $g 0] - 0.24}]
        set xd [expr {$xd + 0.24}]
        set xg [gate_x $g 0]
        via1 $xs $ymid
        via1 $xd $ymid
        via1 $xg $ynear_pad
        return [list [list $xs $ymid $source] [list $xg $ynear_pad $gate] [list $xd $ymid $drain]]
    }
    if {$wf < 1.0} {error "fingers of $wf um are too narrow for two bars"}
    set ynear [expr {$y + ($dir > 0 ? 0.75 : 0.25) * $wf}]
    set yfar [expr {$y + ($dir > 0 ? 0.25 : 0.75) * $wf}]
    foreach first {0 1} ybar [list $yfar $ynear] {
        set last [expr {$nf - (($nf - $first) % 2)}]
        for {set j $first} {$j <= $last} {incr j 2} {via1 [strip_x $g $j] $ybar}
        if {$last > $first} {
            rect m2 [expr {[strip_x $g $first] - 0.13}] [expr {$ybar - 0.18}] [expr {[strip_x $g $last] + 0.13}] [expr {$ybar + 0.18}]
        }
    }
    gate_bars $g
    set xg [strip_x $g 2]
    rect m1 [expr {[dict get $g x] - 0.36}] [expr {$ynear_pad - 0.13}] [expr {$xg + 0.18}] [expr {$ynear_pad + 0.13}]
    via1 $xg $ynear_pad
    set stubs [list [list $xg $ynear_pad $gate] [list [strip_x $g 1] $ynear $drain]]
    if {!$strapped} {return [concat [list [list [strip_x $g 0] $yfar $source]] $stubs]}
    for {set j 0} {$j <= $nf} {incr j 2} {
        set xs [strip_x $g $j]
        rect m2 [expr {$xs - 0.13}] [expr {min($yfar, $yrail)}] [expr {$xs + 0.13}] [expr {max($yfar, $yrail)}]
        via1 $xs $yrail
    }
    return $stubs
}

# Gate pads joined by metal 1 above and below the fingers, and the two bars joined left of
# the diffusion.
proc gate_bars {g} {
    set nf [dict get $g nf]
    set top_end [gate_x $g 0]
    set bottom_end [gate_x $g 0]
    for {set i 0} {$i < $nf} {incr i} {
        if {$i % 2 == 1} {set top_end [gate_x $g $i]}
        if {$i % 2 == 0} {set bottom_end [gate_x $g $i]}
    }
    set x0 [expr {[dict get $g x] - 0.36}]
    set ytop [top_pad $g]
    set ybottom [bottom_pad $g]
    rect m1 $x0 [expr {$ytop - 0.13}] [expr {$top_end + 0.145}] [expr {$ytop + 0.13}]
    rect m1 $x0 [expr {$ybottom - 0.13}] [expr {$bottom_end + 0.145}] [expr {$ybottom + 0.13}]
    rect m1 $x0 [expr {$ybottom - 0.13}] [expr {$x0 + 0.17}] [expr {$ytop + 0.13}]
}

# TAPS AND RAILS
# One tap strip a row under its metal 1 rail: substrate taps below the nmos row, well taps
# above the pmos row.
proc tap_rail {type x0 x1 yc} {
    set d [expr {$type eq "n" ? "psd" : "nsd"}]
    set c [expr {$type eq "n" ? "psc" : "nsc"}]
    rect $d $x0 [expr {$yc - 0.205}] $x1 [expr {$yc + 0.205}]
    rect $c [expr {$x0 + 0.3}] [expr {$yc - 0.085}] [expr {$x1 - 0.3}] [expr {$yc + 0.085}]
    rect li [expr {$x0 + 0.22}] [expr {$yc - 0.085}] [expr {$x1 - 0.22}] [expr {$yc + 0.085}]
    rect mcon [expr {$x0 + 0.4}] [expr {$yc - 0.085}] [expr {$x1 - 0.4}] [expr {$yc + 0.085}]
}

proc rail {x0 x1 yc} {rect m1 $x0 [expr {$yc - 0.17}] $x1 [expr {$yc + 0.17}]}

# A rail up to metal 3, as a short line that a riser of its net picks up.
proc rail_tap {net x yc} {
    via1 $x $yc
    via2 $x $yc
    line $net [expr {$x - 0.3}] [expr {$x + 0.3}] $yc 0.6
}

# LINES AND RISERS
# Horizontal lines are metal 3, risers are metal 4. Every crossing of a riser with a line
# of the same net gets its via.
set lines {}
set risers {}

proc line {net x0 x1 yc {h 0.4}} {
    global lines
    lappend lines [list $net [on_grid $x0] [on_grid $x1] [on_grid [expr {$yc - $h / 2}]] [on_grid [expr {$yc + $h / 2}]]]
}

proc riser {net xc y0 y1 {w 0.46}} {
    global risers
    lappend risers [list $net [on_grid [expr {$xc - $w / 2}]] [on_grid [expr {$xc + $w / 2}]] [on_grid $y0] [on_grid $y1]]
}

proc draw_lines {} {
    global lines risers
    foreach l $lines {
        lassign $l net x0 x1 y0 y1
        rect m3 $x0 $y0 $x1 $y1
    }
    foreach r $risers {
        lassign $r net x0 x1 y0 y1
        rect m4 $x0 $y0 $x1 $y1
    }
    foreach r $risers {
        lassign $r net rx0 rx1 ry0 ry1
        foreach l $lines {
            lassign $l lnet lx0 lx1 ly0 ly1
            if {$lnet ne $net} continue
            set x0 [expr {max($rx0, $lx0)}]
            set x1 [expr {min($rx1, $lx1)}]
            set y0 [expr {max($ry0, $ly0)}]
            set y1 [expr {min($ry1, $ly1)}]
            if {$x1 - $x0 < 0.44 || $y1 - $y0 < 0.32} continue
            via3 [expr {$x0 + 0.06}] $y0 [expr {$x1 - 0.06}] $y1
        }
    }
}

# Different nets on one layer must not touch or come closer than the rule.
proc check_spacing {} {
    global lines risers
    set all {}
    foreach l $lines {lappend all [concat m3 $l]}
    foreach r $risers {lappend all [concat m4 $r]}
    set errors 0
    set n [llength $all]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $all $i] layer net x0 x1 y0 y1
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $all $j] layer2 net2 u0 u1 v0 v1
            if {$layer ne $layer2 || $net eq $net2} continue
            set gap 0.2999
            if {$u0 < $x1 + $gap && $x0 < $u1 + $gap && $v0 < $y1 + $gap && $y0 < $v1 + $gap} {
                puts stderr "spacing: $net and $net2 on $layer at $x0 $y0"
                incr errors
            }
        }
    }
    return $errors
}

# CELLS
# A cell is one or more leaves: their nmos devices abut in a row at the bottom and their
# pmos devices in a row at the top. The channel between them has two halves of metal 3
# lines, the lower one fed from the nmos row and the upper one from the pmos row, so stubs
# of the two rows never meet. A net in both halves is joined by a metal 4 riser.
# Nets are the leaf's ports through its map, or internal nets named after the instance.
proc leaf {name instance map {sizes ""}} {
    global devices
    upvar #0 [expr {$sizes eq "" ? $name : $sizes}] size
    set out {}
    foreach {device type drain gate source} $devices($name) {
        set nets {}
        foreach net [list $drain $gate $source [expr {$type eq "n" ? "VSS" : "VDD"}]] {
            lappend nets [expr {[dict exists $map $net] ? [dict get $map $net] : "$instance.$net"}]
        }
        lappend out [concat $type [list $size($device)] $nets]
    }
    return $out
}

# Left edges of a row's devices from x0, and the row's right edge. Neighbours keep 0.27 um
# of diffusion and 0.2 um of metal apart.
proc placement {devices x0} {
    set xs {}
    set metal_end -1e9
    set diff_end -1e9
    foreach d $devices {
        lassign $d type size drain gate source body
        lassign [extents $size [expr {$source eq $body}]] left right
        lassign [fingers $size] w nf
        set x [expr {$xs eq "" ? $x0 - $left : max($metal_end + 0.2 - $left, $diff_end + 0.27)}]
        set x [expr {ceil($x * 200 - 1e-6) / 200.0}]
        lappend xs $x
        set metal_end [expr {$x + $right}]
        set diff_end [expr {$x + [diff_width $nf [length_of $size]]}]
    }
    return [list $xs [expr {max($metal_end, $diff_end)}]]
}

proc row_devices {leaves type} {
    set out {}
    foreach d [concat {*}$leaves] {
        if {[lindex $d 0] eq $type} {lappend out $d}
    }
    return $out
}

proc cell_width {leaves} {
    set width 0
    foreach type {n p} {
        set width [expr {max($width, [lindex [placement [row_devices $leaves $type] 0] 1])}]
    }
    return $width
}

proc row_height {leaves type} {
    set h 0
    foreach d [row_devices $leaves $type] {
        lassign [fingers [lindex $d 1]] w nf wf
        set h [expr {max($h, $wf)}]
    }
    return $h
}

# Both rows of devices of a cell from x0 in a row. Returns the stubs of each half.
proc devices_of {leaves x0 row} {
    upvar #0 $row r
    foreach type {n p} y [list $r(yn) $r(yp)] dir {1 -1} yrail [list $r(rail_n) $r(rail_p)] {
        set stubs($type) {}
        set group [row_devices $leaves $type]
        lassign [placement $group $x0] xs
        foreach d $group x $xs {
            lassign $d dtype size drain gate source body
            lappend stubs($type) {*}[fet $type $x $y $size $drain $gate $source [expr {$source eq $body}] $dir $yrail]
        }
    }
    return [list $stubs(n) $stubs(p)]
}

# Riser places: the candidate nearest the middle of the net's lines that keeps the riser
# pitch from every other riser. A phase puts taps of the bundle on the grid (upper) or half
# a step off it (lower); other risers take any 0.3 um step.
proc place_riser {xs phase xlo xhi taken} {
    global grid riser_pitch
    set target [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    switch $phase {
        upper {set step $grid; set base 0.0}
        lower {set step $grid; set base [expr {$grid / 2}]}
        default {set step 0.3; set base 0.0}
    }
    set best {}
    set first [expr {int(ceil(($xlo - $base) / $step))}]
    for {set i $first} {$base + $i * $step <= $xhi} {incr i} {
        set x [expr {$base + $i * $step}]
        set free 1
        foreach u $taken {
            if {abs($x - $u) < $riser_pitch - 1e-6} {set free 0; break}
        }
        if {!$free} continue
        if {$best eq "" || abs($x - $target) < abs($best - $target) - 1e-6} {set best $x}
    }
    if {$best eq ""} {error "no room for a riser between $xlo and $xhi"}
    return $best
}

# Ends of a channel line over its stubs and risers, long enough for the metal 3 area rule.
proc line_span {xs} {
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
    set short [expr {max(0.0, 0.7 - ($x1 - $x0)) / 2}]
    return [list [expr {$x0 - $short}] [expr {$x1 + $short}]]
}

# Stubs to lines and risers between the halves. Fixed nets take the first tracks of a half
# (the row's own lines); the others share tracks left to right. Requests are
# {net phase} or {net x}, placed first and in order; blocked holds risers passing through.
# Returns net -> {x ylow yhigh} for every riser.
proc channel {stubs_n stubs_p xlo xhi fixed_n fixed_p tracks_n tracks_p yn0 yp0 requests blocked} {
    global track_pitch
    foreach half {n p} stubs [list $stubs_n $stubs_p] {
        set span($half) [dict create]
        foreach s $stubs {
            lassign $s x y net
            dict lappend span($half) $net $x
        }
    }
    set order {}
    foreach r $requests {lappend order [lindex $r 0]}
    foreach net [lsort [dict keys $span(n)]] {
        if {[dict exists $span(p) $net] && $net ni $order} {lappend order $net}
    }
    set taken $blocked
    set risers [dict create]
    foreach net $order {
        set xs {}
        foreach half {n p} {
            if {[dict exists $span($half) $net]} {lappend xs {*}[dict get $span($half) $net]}
        }
        set r [lsearch -index 0 -inline $requests $net]
        set how [expr {$r eq "" ? "any" : [lindex $r 1]}]
        set x [expr {[string is double $how] ? $how : [place_riser $xs $how [expr {$xlo + 0.3}] [expr {$xhi - 0.3}] $taken]}]
        lappend taken $x
        dict set risers $net $x
        foreach half {n p} {
            if {[dict exists $span($half) $net]} {dict lappend span($half) $net $x}
        }
    }
    foreach half {n p} fixed [list $fixed_n $fixed_p] limit [list $tracks_n $tracks_p] y0 [list $yn0 $yp0] \
            sign {1 -1} stubs [list $stubs_n $stubs_p] {
        set track [dict create]
        set ends {}
        foreach net $fixed {
            dict set track $net [llength $ends]
            lappend ends 1e9
        }
        set nets [lsort -real -index 1 [lmap {net xs} [dict get $span($half)] {
            if {$net in $fixed} continue
            list $net {*}[line_span $xs]
        }]]
        foreach entry $nets {
            lassign $entry net x0 x1
            set i [llength $fixed]
            while {$i < [llength $ends] && [lindex $ends $i] + 0.3 > $x0} {incr i}
            if {$i == [llength $ends]} {lappend ends $x1} else {lset ends $i $x1}
            dict set track $net $i
        }
        if {[llength $ends] > $limit} {error "the $half half of the cell at $xlo needs [llength $ends] tracks, the row has $limit"}
        dict for {net xs} [dict get $span($half)] {
            set y [expr {$y0 + $sign * [dict get $track $net] * $track_pitch}]
            set yline($half,$net) $y
            line $net {*}[line_span $xs] $y
        }
        foreach s $stubs {
            lassign $s x y net
            set yl $yline($half,$net)
            rect m2 [expr {$x - 0.13}] [expr {min($y, $yl - 0.2)}] [expr {$x + 0.13}] [expr {max($y, $yl + 0.2)}]
            via2 $x $yl
        }
    }
    # a net in one half only returns the span of its line
    set out [dict create]
    dict for {net x} $risers {
        set ys {}
        foreach half {n p} {
            if {[info exists yline($half,$net)]} {lappend ys $yline($half,$net)}
        }
        dict set out $net [list $x [expr {[lindex $ys 0] - 0.25}] [expr {[lindex $ys end] + 0.25}]]
    }
    return $out
}

# The margin keeps the channel lines of neighbouring cells apart.
proc pitch_of {width} {
    global grid
    return [expr {$grid * ceil(($width + 1.2) / $grid)}]
}

# A cell of the given leaves at x0 in a row, with any fixed lower tracks of its own after
# the row's. Risers that the caller does not extend are drawn between the halves here.
proc cell {leaves x0 row requests blocked keep {fixed {}} {fixed_p {}}} {
    global cell_span
    upvar #0 $row r
    lassign [devices_of $leaves $x0 $row] stubs_n stubs_p
    set xhi [expr {$x0 + max([cell_width $leaves], $cell_span)}]
    set risers [channel $stubs_n $stubs_p $x0 $xhi [concat $r(fixed_n) $fixed] [concat $r(fixed_p) $fixed_p] $r(tracks_n) $r(tracks_p) \
        $r(yn0) $r(yp0) $requests $blocked]
    dict for {net spec} $risers {
        if {$net in $keep} continue
        lassign $spec x y0 y1
        riser $net $x $y0 $y1
    }
    return $risers
}

# LEAVES OF EACH CELL
proc flop_leaves {k d q} {
    return [list [leaf flop ff$k [dict create VDD VDD VSS VSS CLK gclk D $d Q $q]]]
}

proc nor_leaves {j a b c out} {
    return [list [leaf inv nor$j.i2 [dict create VDD VDD VSS VSS A nor$j.yb Y $out]] \
        [leaf inv nor$j.i1 [dict create VDD VDD VSS VSS A nor$j.y Y nor$j.yb]] \
        [leaf nor3 nor$j [dict create VDD VDD VSS VSS A $a B $b C $c Y nor$j.y]]]
}

proc latch_leaves {k d} {
    set map [dict create VDD VDDO VSS VSS CLK gclk CLKB gclkb D $d SLEEPB sleepb]
    return [list [leaf latch drv$k $map lodrv]]
}

proc stage_leaves {k out} {
    set map [dict create VDD VDDO VSS VSS CLK gclk LO LO$k]
    return [list [leaf stage drv$k $map lodrv] \
        [leaf inv buf$k.a [dict create VDD VDDO VSS VSS A LO$k Y buf$k.b]] \
        [leaf inv buf$k.b [dict create VDD VDDO VSS VSS A buf$k.b Y $out]]]
}

proc clock_leaves {} {
    return [list [leaf inv sleepinv [dict create VDD VDDO VSS VSS A SLEEP Y sleepb]] \
        [leaf clkgate clkgate [dict create VDD VDDO VSS VSS CLK CLK SLEEPB sleepb GCLK gclk GCLKB gclkb]]]
}

# TOP CELL
# The generators need a box before the first device is placed.
cellname rename (UNNAMED) logen
box values 0 0 0 0

proc q {k} {return "q[expr {($k + 5) % 6 + 1}]"}

# ROWS
# Each row: the nmos rail and its diffusion at yn, the nmos half of the channel upward from
# yn0, the pmos half downward from yp0, the pmos diffusion from yp and its rail.
proc plan_row {name y leaves fixed_n fixed_p tracks_n tracks_p} {
    global track_pitch
    upvar #0 $name r
    set r(fixed_n) $fixed_n
    set r(fixed_p) $fixed_p
    set r(tracks_n) $tracks_n
    set r(tracks_p) $tracks_p
    set r(rail_n) [expr {$y + 0.935}]
    set r(yn) [expr {$r(rail_n) + 0.8}]
    set r(yn0) [expr {$r(yn) + [row_height $leaves n] + 1.0}]
    set r(yp0) [expr {$r(yn0) + ($tracks_n + $tracks_p - 1) * $track_pitch}]
    set r(yp) [expr {$r(yp0) + 1.0}]
    set r(rail_p) [expr {$r(yp) + [row_height $leaves p] + 0.85}]
    set r(top) [expr {$r(rail_p) + 0.385}]
    return $r(top)
}

# From the bottom edge: LO bus, clocked stages with the clock cell, driver latches, NORs,
# Q bundle, flops.
set y_bus 1.8
set y [expr {$y_bus + 7 * $bus_pitch + $bus_width / 2 + 1.0}]
set y [plan_row stages $y [concat [stage_leaves 0 x] [clock_leaves]] {gclk} {gclkb} 8 6]
set y [plan_row latches [expr {$y + 1.0}] [latch_leaves 0 d] {gclk gclkb} {sleepb} 5 6]
set y [plan_row nors [expr {$y + 1.0}] [nor_leaves 0 a b c y] {} {} 4 5]
set y_bundle [expr {$y + 1.2}]
set bundle_bottom [expr {$y_bundle - 0.2}]
set bundle_top [expr {$y_bundle + 7 * $bundle_pitch + 0.2}]
set y [plan_row flops [expr {$bundle_top + 0.6}] [flop_leaves 0 d q] {gclk} {} 5 5]
set y_top [expr {$y + 1.0}]

# SLICES
# Seven slices at one pitch: flop k above the NOR and the driver of its slice. The clock
# cell sits under the dummy flop, so it feeds the driver spines and the flop spine from the
# right.
set x_start [expr {3 * $grid}]
set slice_pitch [tcl::mathfunc::max [pitch_of [cell_width [nor_leaves 0 a b c y]]] \
    [pitch_of [cell_width [stage_leaves 0 x]]] [pitch_of [cell_width [latch_leaves 0 d]]] \
    [pitch_of [cell_width [flop_leaves 0 d q]]]]
# Risers of a narrow cell may use the whole slice.
set cell_span [expr {$slice_pitch - 1.2}]
proc slice_x {k} {
    global x_start slice_pitch
    return [expr {$x_start + ($k - 1) * $slice_pitch}]
}
set x_clock [slice_x 7]
set x_driver_end [expr {max([slice_x 8] - 0.9, $x_clock + [cell_width [clock_leaves]] + 0.6)}]
set x_right [expr {$x_driver_end + 2.0}]

# Taps from the flops run from the bundle's bottom and taps from below to its top, so every
# tap crosses every track and each Q has the same set of taps.
set bundle_nets {VSS q1 q2 q3 q4 q5 q6 VSS}
set tap_x {}

# DRIVERS AND LO BUS
# Every LO riser runs from the bus's bottom to its driver's LO line, and every LO line runs
# the whole bus, so the six lines have equal length, vias and neighbours. Nets between a
# driver's latch and its stage rise at the places the latch chose. The latch's D riser
# climbs through the NOR row to the top of the bundle.
for {set k 0} {$k < 6} {incr k} {
    set x [slice_x [expr {$k + 1}]]
    set d [q $k]
    set out [expr {$k == 0 ? "SCLK" : "buf$k.c"}]
    set shared [list drv$k.bb drv$k.x]
    set requests {}
    foreach net $shared {lappend requests [list $net any]}
    lappend requests [list $d lower]
    set r [cell [latch_leaves $k $d] $x latches $requests {} [concat $d $shared]]
    lassign [dict get $r $d] xq y0 y1
    riser $d $xq $y0 $bundle_top
    lappend tap_x $xq
    set driver_q_offset [expr {$xq - $x}]
    set requests [list [list LO$k any]]
    foreach net $shared {
        lassign [dict get $r $net] xs y0 y1
        set high($net) $y1
        set requests [linsert $requests 0 [list $net $xs]]
    }
    set r [cell [stage_leaves $k $out] $x stages $requests {} [concat LO$k $shared] $out]
    lassign [dict get $r LO$k] xlo y0 y1
    riser LO$k $xlo [expr {$y_bus - $bus_width / 2}] $y1
    if {$k == 0} {set x_bus [expr {$xlo - 1.5}]}
    foreach net $shared {
        lassign [dict get $r $net] xs y0 y1
        riser $net $xs $y0 $high($net)
    }
}
for {set k 0} {$k < 6} {incr k} {
    line LO$k $x_bus $x_right [expr {$y_bus + ($k + 1) * $bus_pitch}] $bus_width
}
foreach i {0 7} {
    line VSS 0.5 $x_right [expr {$y_bus + $i * $bus_pitch}] $bus_width
}

# CLOCK CELL
# CLK and SLEEP take their own tracks to the right edge. The gated clock climbs to the flop
# spine past the dummy flop, which keeps its risers clear of it.
set r [cell [clock_leaves] $x_clock stages [list {gclk any} {gclkb any} {sleepb any}] {} {gclk gclkb sleepb} {CLK SLEEP}]
foreach net {CLK SLEEP} i {1 2} {
    set y_pin($net) [expr {$stages(yn0) + $i * $track_pitch}]
    line $net $x_clock $x_right $y_pin($net)
}
lassign [dict get $r gclk] x_gclk y0 y1
riser gclk $x_gclk $y0 [expr {$flops(yn0) + 0.25}]
lassign [dict get $r gclkb] xs y0 y1
riser gclkb $xs $y0 [expr {$latches(yn0) + $track_pitch + 0.25}]
lassign [dict get $r sleepb] xs y0 y1
riser sleepb $xs $y0 [expr {$latches(yp0) + 0.25}]

# NORS
# NOR j takes Q(j), Q(j+1), Q(j+2). The real one (j = 2) sits under the first flop and
# feeds its D straight up.
foreach k {1 2 3 4 5 6} j {2 3 4 5 6 1} {
    set x [slice_x $k]
    set out [expr {$j == 2 ? "d1s" : "nor$j.yc"}]
    set a [q $j]
    set b [q [expr {$j + 1}]]
    set c [q [expr {$j + 2}]]
    set blocked [list [expr {[slice_x $k] + $driver_q_offset}]]
    set r [cell [nor_leaves $j $a $b $c $out] $x nors [list [list $out lower] [list $c lower] [list $b lower] \
        [list $a lower]] $blocked [list $a $b $c $out]]
    foreach net [list $a $b $c] {
        lassign [dict get $r $net] xt y0 y1
        riser $net $xt $y0 $bundle_top
        lappend tap_x $xt
    }
    lassign [dict get $r $out] xt y0 y1
    if {$j == 2} {set d1s [list $xt $y0]} else {riser $out $xt $y0 $y1}
}

# FLOPS
# The first flop's D riser comes up from the real NOR; the others tap the bundle.
for {set k 1} {$k <= 7} {incr k} {
    set x [slice_x $k]
    set d [expr {$k == 1 ? "d1s" : [q [expr {$k - 1}]]}]
    set qout [expr {$k == 7 ? "ff7.q" : [q $k]}]
    set requests [list [list $qout upper] [list $d [expr {$k == 1 ? [lindex $d1s 0] : "upper"}]]]
    set blocked [expr {$k == 7 ? [list $x_gclk] : {}}]
    set r [cell [flop_leaves $k $d $qout] $x flops $requests $blocked [list $qout $d]]
    lassign [dict get $r $d] xd y0 y1
    if {$k == 1} {
        riser d1s $xd [lindex $d1s 1] $y1
    } else {
        riser $d $xd $bundle_bottom $y1
        lappend tap_x $xd
    }
    lassign [dict get $r $qout] xq y0 y1
    if {$k < 7} {
        riser $qout $xq $bundle_bottom $y1
        lappend tap_x $xq
    } else {
        riser $qout $xq $y0 $y1
    }
}

# Q BUNDLE
set x_bundle0 [expr {[tcl::mathfunc::min {*}$tap_x] - 1.0}]
set x_bundle1 [expr {[tcl::mathfunc::max {*}$tap_x] + 1.0}]
foreach net $bundle_nets i {0 1 2 3 4 5 6 7} {
    set x0 [expr {$net eq "VSS" ? 0.5 : $x_bundle0}]
    line $net $x0 $x_bundle1 [expr {$y_bundle + $i * $bundle_pitch}] 0.4
}

# ROW LINES AND SUPPLIES
# VSS, VDD and SCLK leave at the left edge; VDDO, CLK, SLEEP and the LO lines at the right.
set x_vss 1.0
set x_vdd 3.0
set x_end [expr {[slice_x 7] + $slice_pitch - 0.9}]
set x_nor_end [expr {[slice_x 6] + $slice_pitch - 0.9}]
line gclk [slice_x 1] $x_end $flops(yn0)
foreach y [list $stages(yn0) $latches(yn0)] {
    line gclk [expr {[slice_x 1] - 0.3}] $x_driver_end $y
}
line gclkb [expr {[slice_x 1] - 0.3}] $x_driver_end $stages(yp0)
line gclkb [expr {[slice_x 1] - 0.3}] $x_driver_end [expr {$latches(yn0) + $track_pitch}]
line sleepb [expr {[slice_x 1] - 0.3}] $x_driver_end $latches(yp0)
set y_sclk [expr {$stages(yn0) + $track_pitch}]
line SCLK 0.5 [expr {[slice_x 1] + [cell_width [stage_leaves 0 x]]}] $y_sclk

proc row_supplies {row x0 x1 vdd} {
    global x_vss x_vdd x_right
    upvar #0 $row r
    tap_rail n $x0 $x1 $r(rail_n)
    tap_rail p $x0 $x1 $r(rail_p)
    rect nwell [expr {$x0 - 0.3}] [expr {$r(yp) - 0.5}] [expr {$x1 + 0.3}] [expr {$r(rail_p) + 0.385}]
    rail 0.5 $x1 $r(rail_n)
    rail_tap VSS $x_vss $r(rail_n)
    if {$vdd eq "VDD"} {
        rail 2.5 $x1 $r(rail_p)
        rail_tap VDD $x_vdd $r(rail_p)
    } else {
        rail $x0 $x_right $r(rail_p)
        rail_tap VDDO [expr {$x_right - 0.5}] $r(rail_p)
    }
}
set row_x0 [expr {[slice_x 1] - 0.9}]
row_supplies stages $row_x0 $x_driver_end VDDO
row_supplies latches $row_x0 $x_driver_end VDDO
row_supplies nors $row_x0 $x_nor_end VDD
row_supplies flops $row_x0 $x_end VDD
riser VSS $x_vss [expr {$y_bus - $bus_width / 2}] [expr {$flops(rail_n) + 0.3}] 1.0
riser VDD $x_vdd [expr {$nors(rail_p) - 0.3}] [expr {$flops(rail_p) + 0.3}] 1.0
riser VDDO [expr {$x_right - 0.5}] [expr {$stages(rail_p) - 0.3}] [expr {$latches(rail_p) + 0.3}]

draw_lines
if {[check_spacing] > 0} {error "lines of different nets too close"}

# PORTS
proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    setbox $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}
pin VSS m4 [expr {$x_vss - 0.5}] [expr {$flops(rail_n) - 1.0}] [expr {$x_vss + 0.5}] [expr {$flops(rail_n) + 0.3}]
pin VDD m4 [expr {$x_vdd - 0.5}] [expr {$flops(rail_p) - 1.0}] [expr {$x_vdd + 0.5}] [expr {$flops(rail_p) + 0.3}]
pin VDDO m3 [expr {$x_right - 1.0}] [expr {$stages(rail_p) - 0.3}] $x_right [expr {$stages(rail_p) + 0.3}]
pin SCLK m3 0.5 [expr {$y_sclk - 0.25}] 1.5 [expr {$y_sclk + 0.25}]
foreach net {CLK SLEEP} {
    pin $net m3 [expr {$x_right - 1.0}] [expr {$y_pin($net) - 0.2}] $x_right [expr {$y_pin($net) + 0.2}]
}
for {set k 0} {$k < 6} {incr k} {
    set yk [expr {$y_bus + ($k + 1) * $bus_pitch}]
    pin LO$k m3 [expr {$x_right - 1.0}] [expr {$yk - $bus_width / 2}] $x_right [expr {$yk + $bus_width / 2}]
}

puts "logen: [format %.1f $x_right] x [format %.1f $y_top] um"
select top cell
gds write logen.gds
quit -noprompt
