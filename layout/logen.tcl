# DEVICE SIZES
# Widths in um at L = 0.15, as "width fingers" where a device is split. Each must equal its
# leaf schematic (xschem/flop.sch, nor3.sch, inv.sch, clkgate.sch, lodrv.sch), and the cells
# are connected exactly as spice/logen.spice connects them.
set gate_l 0.15

set flop(M1) 0.65               ;# local clock inverter
set flop(M2) 1.3
set flop(M3) 0.42               ;# master transmission gate, loads D
set flop(M4) 0.42
set flop(M5) 0.65               ;# master inverter
set flop(M6) 1.3
set flop(M7) 0.42               ;# master hold inverter
set flop(M8) 0.42
set flop(M9) 0.42               ;# master hold gate
set flop(M10) 0.42
set flop(M11) 0.65              ;# slave gate, sets the falling LO edge
set flop(M12) 1.3
set flop(M13) 1.3               ;# output inverter, Q into some 25 fF
set flop(M14) 2
set flop(M15) 0.42              ;# slave hold inverter, loads Q
set flop(M16) 0.42
set flop(M17) 0.42              ;# slave hold gate
set flop(M18) 0.42

set nor3(M1) 0.42               ;# pull-downs, one Q input each
set nor3(M2) 0.42
set nor3(M3) 0.42
set nor3(M4) 1.26               ;# series pull-ups; wider ones load input A by state
set nor3(M5) 1.26
set nor3(M6) 1.26

set inv(M1) 1                   ;# feeds a flop D or the SCLK pin
set inv(M2) 2

set clkgate(M1) 1               ;# NAND of CLK and SLEEPB
set clkgate(M2) 1
set clkgate(M3) 1
set clkgate(M4) 1
set clkgate(M5) {3 2}           ;# gated clock into seven flops
set clkgate(M6) {6 2}
set clkgate(M7) 0.42            ;# holds the stack node while asleep

set lodrv(M1) {6.5 2}           ;# NAND pull-ups, centre the duty error
set lodrv(M2) {6.5 2}
set lodrv(M3) {3.6 2}           ;# NAND pull-downs, centre the duty error
set lodrv(M4) {3.6 2}
set lodrv(M5) {9 4}             ;# output into 120 um of switch gate and the LO line
set lodrv(M6) {37 8}
set lodrv(M7) 1                 ;# holds the stack node while asleep

# DEVICES
# name, type, drain, gate, source; the body is VSS or VDD of the leaf.
set devices(flop) {
    M1 n ckb CLK VSS
    M3 n a ckb D
    M5 n b a VSS
    M7 n fa b VSS
    M9 n a CLK fa
    M11 n c CLK b
    M17 n c ckb fc
    M15 n fc Q VSS
    M13 n Q c VSS
    M2 p ckb CLK VDD
    M4 p a CLK D
    M6 p b a VDD
    M8 p fa b VDD
    M10 p a ckb fa
    M12 p c ckb b
    M18 p c CLK fc
    M16 p fc Q VDD
    M14 p Q c VDD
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
    M3 n nb CLK mid
    M5 n GCLK nb VSS
    M7 p mid SLEEPB VDD
    M2 p nb SLEEPB VDD
    M1 p nb CLK VDD
    M6 p GCLK nb VDD
}
set devices(lodrv) {
    M4 n m SLEEPB VSS
    M3 n x Q m
    M5 n LO x VSS
    M2 p x SLEEPB VDD
    M1 p x Q VDD
    M7 p m SLEEPB VDD
    M6 p LO x VDD
}

# FLOORPLAN
set track_pitch 1.0             ;# cell channels
set bundle_pitch 1.0            ;# Q bundle
set bus_pitch 1.4               ;# LO bus, as the core's LO lines
set bus_width 0.6
set group_gap 2.0               ;# nmos group to pmos group
set grid 3.0                    ;# upper row risers on it, lower row risers half a step off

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
# Offsets of the kit generator's output with its guard ring, from the centre of the ring's
# left and bottom sides: first strip centre, finger pitch, diffusion bottom, gate pad rows.
proc geometry {type nf} {
    global gate_l
    set pitch [expr {$nf > 1 ? 0.48 : $gate_l + 0.29}]
    set g [dict create x0 0.57 pitch $pitch edge 0.425 width [expr {1.14 + $nf * $pitch}]]
    if {$type eq "n"} {
        return [dict merge $g [dict create y0 0.785 pad0 0.16 model sky130_fd_pr__nfet_01v8]]
    }
    return [dict merge $g [dict create y0 0.83 pad0 0.205 model sky130_fd_pr__pfet_01v8_hvt]]
}

proc fingers {size} {
    lassign [concat $size 1] w nf
    set wf [expr {double($w) / $nf}]
    if {abs($wf * 200 - round($wf * 200)) > 1e-6} {error "finger width $w / $nf is off the 5 nm grid"}
    return [list $w $nf $wf]
}

proc ring_width {type size} {
    lassign [fingers $size] w nf
    return [dict get [geometry $type $nf] width]
}

proc ring_height {type size} {
    lassign [fingers $size] w nf wf
    return [expr {$wf + 2 * [dict get [geometry $type $nf] y0]}]
}

set instance_count 0
proc device {type x y wf nf contacts} {
    global instance_count gate_l
    set g [geometry $type $nf]
    set model [dict get $g model]
    set p [sky130::${model}_defaults]
    dict set p w $wf
    dict set p l $gate_l
    dict set p nf $nf
    dict set p guard 1
    dict set p grc $contacts
    setbox $x $y $x $y
    incr instance_count
    magic::gencell sky130::$model device$instance_count {*}$p
    dict set g x $x
    dict set g y $y
    dict set g w $wf
    dict set g nf $nf
    dict set g height [expr {$wf + 2 * [dict get $g y0]}]
    return $g
}

proc strip_x {g j} {return [expr {[dict get $g x] + [dict get $g x0] + $j * [dict get $g pitch]}]}
proc gate_x {g i} {return [expr {[dict get $g x] + [dict get $g x0] + ($i + 0.5) * [dict get $g pitch]}]}
proc diff_bottom {g} {return [expr {[dict get $g y] + [dict get $g y0]}]}
proc diff_top {g} {return [expr {[diff_bottom $g] + [dict get $g w]}]}
proc top_pad {g} {return [expr {[diff_top $g] + [dict get $g pad0]}]}
proc bottom_pad {g} {return [expr {[diff_bottom $g] - [dict get $g pad0]}]}
proc right {g} {return [expr {[dict get $g x] + [dict get $g width]}]}
proc top {g} {return [expr {[dict get $g y] + [dict get $g height]}]}

# TRANSISTOR
# Every terminal ends in a metal 2 stub, returned as {x y net}, that the cell carries up to
# its channel line. A single finger has its contacts outside the strips; split devices join
# their sources low and their drains high in metal 2, so the source stub on strip 0 passes
# beside the drain bar, and the gate stub rises from the top gate bar over strip 2.
proc fet {type x y size drain gate source contacts} {
    lassign [fingers $size] w nf wf
    set g [device $type $x $y $wf $nf $contacts]
    if {$nf == 1} {
        set ys [expr {[diff_bottom $g] + $wf / 2.0}]
        set xs [expr {[strip_x $g 0] - 0.24}]
        set xd [expr {[strip_x $g 1] + 0.24}]
        set xg [gate_x $g 0]
        via1 $xs $ys
        via1 $xd $ys
        # the unused bottom gate pad alone is under the metal 1 minimum area
        rect m1 [expr {$xg - 0.2}] [expr {[bottom_pad $g] - 0.26}] [expr {$xg + 0.2}] [bottom_pad $g]
        setbox [expr {$xg - 0.13}] [top_pad $g] [expr {$xg + 0.13}] [expr {[top_pad $g] + 0.26}]
        sky130::via1_draw
        return [list $g [list [list $xs $ys $source] [list $xg [expr {[top_pad $g] + 0.13}] $gate] [list $xd $ys $drain]]]
    }
    if {$wf < 1.0} {error "fingers of $wf um are too narrow for two bars"}
    set ylow [expr {[diff_bottom $g] + 0.25 * $wf}]
    set yhigh [expr {[diff_bottom $g] + 0.75 * $wf}]
    foreach first {0 1} ybar [list $ylow $yhigh] {
        set last [expr {$nf - (($nf - $first) % 2)}]
        for {set j $first} {$j <= $last} {incr j 2} {via1 [strip_x $g $j] $ybar}
        if {$last > $first} {
            rect m2 [expr {[strip_x $g $first] - 0.13}] [expr {$ybar - 0.18}] [expr {[strip_x $g $last] + 0.13}] [expr {$ybar + 0.18}]
        }
    }
    gate_bars $g
    set xg [strip_x $g 2]
    setbox [expr {$xg - 0.13}] [top_pad $g] [expr {$xg + 0.13}] [expr {[top_pad $g] + 0.26}]
    sky130::via1_draw
    return [list $g [list [list [strip_x $g 0] $ylow $source] [list $xg [expr {[top_pad $g] + 0.13}] $gate] \
        [list [strip_x $g 1] $yhigh $drain]]]
}

# Gate pads joined by metal 1 above and below the fingers, and the two rows joined over the
# ring's left side. Fingers under 0.26 um alternate their contacts.
proc gate_bars {g} {
    set nf [dict get $g nf]
    set top_end [gate_x $g 0]
    set bottom_end [gate_x $g 0]
    for {set i 0} {$i < $nf} {incr i} {
        if {$i % 2 == 1} {set top_end [gate_x $g $i]}
        if {$i % 2 == 0} {set bottom_end [gate_x $g $i]}
    }
    set x0 [dict get $g x]
    set ytop [top_pad $g]
    set ybottom [bottom_pad $g]
    rect m1 $x0 $ytop [expr {$top_end + 0.145}] [expr {$ytop + 0.26}]
    rect m1 $x0 [expr {$ybottom - 0.26}] [expr {$bottom_end + 0.145}] $ybottom
    rect m1 $x0 [expr {$ybottom - 0.26}] [expr {$x0 + 0.17}] [expr {$ytop + 0.26}]
}

# Guard ring of the last device in a group to a body stub beside it.
proc body_stub {g net} {
    set xr [expr {[right $g] + 0.35}]
    set yr [expr {[top $g] - 0.5}]
    mcon [right $g] $yr
    rect m1 [right $g] [expr {$yr - 0.115}] [expr {$xr + 0.13}] [expr {$yr + 0.115}]
    via1 $xr $yr
    return [list $xr $yr $net]
}

# LINES AND RISERS
# Horizontal lines are metal 3, risers are metal 4. Every crossing of a riser with a line
# of the same net gets its via.
set lines {}
set risers {}

proc line {net x0 x1 yc {h 0.5}} {
    global lines
    lappend lines [list $net [on_grid $x0] [on_grid $x1] [on_grid [expr {$yc - $h / 2}]] [on_grid [expr {$yc + $h / 2}]]]
}

proc riser {net xc y0 y1 {w 0.6}} {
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
            if {$u0 < $x1 + 0.3 && $x0 < $u1 + 0.3 && $v0 < $y1 + 0.3 && $y0 < $v1 + 0.3} {
                puts stderr "spacing: $net and $net2 on $layer at $x0 $y0"
                incr errors
            }
        }
    }
    return $errors
}

# CELLS
# A cell is one or more leaves in a row: their nmos devices abut in one group, then their
# pmos devices in another, with the channel of metal 3 lines above. Nets are the leaf's
# ports through its map, or internal nets named after the instance.
proc leaf {name instance map} {
    global devices
    upvar #0 $name size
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

proc cell_width {leaves} {
    global group_gap
    set width(n) 0
    set width(p) 0
    foreach d [concat {*}$leaves] {
        lassign $d type size
        set width($type) [expr {$width($type) + [ring_width $type $size]}]
    }
    return [expr {$width(n) + $group_gap + $width(p) + 0.6}]
}

proc row_height {leaves} {
    set h 0
    foreach d [concat {*}$leaves] {
        lassign $d type size
        set h [expr {max($h, [ring_height $type $size])}]
    }
    return $h
}

# Draws the devices at x0, y and returns the metal 2 stubs and the right edge. Abutting rings
# share a side, which takes its contacts from the device on its right, because two rows of
# contacts spaced for rings of unequal height would clash.
proc cell {leaves x0 y} {
    global group_gap
    set stubs {}
    set x $x0
    foreach type {n p} {
        set first $x
        set height 0
        set group {}
        foreach d [concat {*}$leaves] {
            if {[lindex $d 0] eq $type} {lappend group $d}
        }
        foreach d $group {
            lassign $d dtype size drain gate source body
            set contacts [expr {$d eq [lindex $group end]}]
            lassign [fet $type $x $y $size $drain $gate $source $contacts] g terminals
            lappend stubs {*}$terminals
            set x [right $g]
            set height [expr {max($height, [dict get $g height])}]
        }
        lappend stubs [body_stub $g $body]
        # one well over the group, so devices of unequal height leave no notch in it
        if {$type eq "p"} {
            rect nwell [expr {$first - 0.265}] [expr {$y - 0.265}] [expr {$x + 0.265}] [expr {$y + $height + 0.265}]
        }
        set x [expr {$x + $group_gap}]
    }
    return [list $stubs [expr {$x - $group_gap + 0.6}]]
}

# Stubs up to the channel lines; a line spans its stubs and any riser x given for its net.
proc channel {stubs tracks ychannel {taps {}}} {
    global track_pitch
    set span [dict create]
    foreach s $stubs {
        lassign $s x y net
        set i [lsearch -exact $tracks $net]
        if {$i < 0} {error "net $net has no track"}
        set yl [expr {$ychannel + $i * $track_pitch}]
        rect m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$yl + 0.2}]
        via2 $x $yl
        dict lappend span $net $x
    }
    foreach {net x} $taps {dict lappend span $net $x}
    dict for {net xs} $span {
        set i [lsearch -exact $tracks $net]
        line $net [expr {[tcl::mathfunc::min {*}$xs] - 0.45}] [expr {[tcl::mathfunc::max {*}$xs] + 0.45}] \
            [expr {$ychannel + $i * $track_pitch}]
    }
}

proc track_y {tracks net ychannel} {
    global track_pitch
    set i [lsearch -exact $tracks $net]
    if {$i < 0} {error "net $net has no track"}
    return [expr {$ychannel + $i * $track_pitch}]
}

proc pitch_of {width} {
    global grid
    return [expr {$grid * ceil(($width + 0.9) / $grid)}]
}

# LEAVES OF EACH CELL
proc flop_leaves {k d q} {
    return [list [leaf flop ff$k [dict create VDD VDD VSS VSS CLK gclk D $d Q $q]]]
}

proc flop_tracks {k d q} {
    return [list VSS VDD gclk $d $q ff$k.ckb ff$k.a ff$k.b ff$k.fa ff$k.c ff$k.fc]
}

proc nor_leaves {j a b c out} {
    set y nor$j.y
    return [list [leaf nor3 nor$j [dict create VDD VDD VSS VSS A $a B $b C $c Y $y]] \
        [leaf inv nor$j.i1 [dict create VDD VDD VSS VSS A $y Y nor$j.yb]] \
        [leaf inv nor$j.i2 [dict create VDD VDD VSS VSS A nor$j.yb Y $out]]]
}

proc nor_tracks {j a b c out} {
    return [list VSS VDD - $a $b $c nor$j.y nor$j.p1 nor$j.p2 nor$j.yb $out]
}

proc driver_leaves {k q out} {
    return [list [leaf lodrv drv$k [dict create VDD VDDO VSS VSS Q $q SLEEPB sleepb LO LO$k]] \
        [leaf inv buf$k.a [dict create VDD VDDO VSS VSS A LO$k Y buf$k.b]] \
        [leaf inv buf$k.b [dict create VDD VDDO VSS VSS A buf$k.b Y $out]]]
}

proc driver_tracks {k q out} {
    return [list VSS VDDO sleepb $q drv$k.x drv$k.m LO$k buf$k.b $out]
}

proc clock_leaves {} {
    return [list [leaf inv sleepinv [dict create VDD VDD VSS VSS A SLEEP Y sleepb]] \
        [leaf clkgate clkgate [dict create VDD VDD VSS VSS CLK CLK SLEEPB sleepb GCLK gclk]]]
}

set clock_tracks {VSS VDD gclk CLK SLEEP sleepb clkgate.nb clkgate.mid}

# TOP CELL
# The generators need a box before the first device is placed.
cellname rename (UNNAMED) logen
box values 0 0 0 0

proc q {k} {return "q[expr {($k + 5) % 6 + 1}]"}

# vertical plan, from the bottom edge
set y_bus [expr {1.8}]
set y_lower [expr {$y_bus + 7 * $bus_pitch + $bus_width / 2 + 1.8}]
set lower_height 0
for {set k 0} {$k < 6} {incr k} {
    set lower_height [expr {max($lower_height, [row_height [driver_leaves $k [q [expr {$k + 1}]] x]])}]
}
set lower_height [expr {max($lower_height, [row_height [nor_leaves 0 a b c y]])}]
set y_lower_channel [expr {$y_lower + $lower_height + 1.0}]
set y_bundle [expr {$y_lower_channel + 10 * $track_pitch + 1.5}]
set bundle_bottom [expr {$y_bundle - 0.2}]
set bundle_top [expr {$y_bundle + 7 * $bundle_pitch + 0.2}]
set y_upper [expr {$bundle_top + 1.6}]
set upper_height [expr {max([row_height [flop_leaves 0 d q]], [row_height [clock_leaves]])}]
set y_upper_channel [expr {$y_upper + $upper_height + 1.0}]
set y_top [expr {$y_upper_channel + 10 * $track_pitch + 1.0}]

# horizontal plan: NOR cells then drivers below, flops around the clock cell above
set x_start 6.0
set nor_pitch [pitch_of [cell_width [nor_leaves 0 a b c y]]]
set driver_pitch [pitch_of [cell_width [driver_leaves 0 q x]]]
set flop_pitch [pitch_of [cell_width [flop_leaves 0 d q]]]
set clock_pitch [pitch_of [cell_width [clock_leaves]]]
set x_corridor [expr {$x_start + 6 * $nor_pitch}]
set x_drivers [expr {$x_corridor + $grid}]
set x_right [expr {$x_drivers + 6 * $driver_pitch + 3.0}]
# the sleepb riser drops from the clock cell through a corridor between NORs and drivers
set clock_width [cell_width [clock_leaves]]
set x_clock [expr {$x_corridor - $grid * floor(($clock_width - 1.5) / $grid)}]
set x_flops [expr {$x_clock - 3 * $flop_pitch}]
if {$x_flops < $x_start} {error "flops start left of the cells"}

# RISERS OF THE Q BUNDLE
# Taps from the upper row run from the bundle's bottom, taps from the lower row to its top,
# so every tap crosses every track and each Q has the same set of taps.
set bundle_nets {VSS q1 q2 q3 q4 q5 q6 VSS}

# UPPER ROW
set order {1 2 3 clock 4 5 6 7}
set x $x_flops
foreach k $order {
    if {$k eq "clock"} {
        set leaves [clock_leaves]
        lassign [cell $leaves $x $y_upper] stubs x_end
        set ysleep [track_y $clock_tracks sleepb $y_upper_channel]
        channel $stubs $clock_tracks $y_upper_channel [list CLK [expr {$x + 3.0}] SLEEP [expr {$x + 6.0}] sleepb $x_corridor]
        riser CLK [expr {$x + 3.0}] [expr {[track_y $clock_tracks CLK $y_upper_channel] - 0.25}] $y_top
        riser SLEEP [expr {$x + 6.0}] [expr {[track_y $clock_tracks SLEEP $y_upper_channel] - 0.25}] $y_top
        set clock_x $x
        set x [expr {$x + $clock_pitch}]
        continue
    }
    set d [expr {$k == 1 ? "d1s" : [q [expr {$k - 1}]]}]
    set qout [expr {$k == 7 ? "ff7.q" : [q $k]}]
    set tracks [flop_tracks $k $d $qout]
    lassign [cell [flop_leaves $k $d $qout] $x $y_upper] stubs x_end
    # the first D comes up from the real NOR below, where the other flops tap the bundle
    set taps [list $d [expr {$x + 3.0}]]
    if {$k > 1} {
        riser $d [expr {$x + 3.0}] $bundle_bottom [expr {[track_y $tracks $d $y_upper_channel] + 0.25}]
    } else {
        set d1s_riser [list [expr {$x + 3.0}] [expr {[track_y $tracks $d $y_upper_channel] + 0.25}]]
    }
    if {$k < 7} {
        lappend taps $qout [expr {$x + 12.0}]
        riser $qout [expr {$x + 12.0}] $bundle_bottom [expr {[track_y $tracks $qout $y_upper_channel] + 0.25}]
    }
    channel $stubs $tracks $y_upper_channel $taps
    set x [expr {$x + $flop_pitch}]
}
set x_upper_end $x

# LOWER ROW
# NOR j takes Q(j), Q(j+1), Q(j+2); the real one (j = 2) sits under the first flop.
set x $x_start
foreach j {2 1 3 4 5 6} {
    set out [expr {$j == 2 ? "d1s" : "nor$j.yc"}]
    set a [q $j]
    set b [q [expr {$j + 1}]]
    set c [q [expr {$j + 2}]]
    set tracks [nor_tracks $j $a $b $c $out]
    lassign [cell [nor_leaves $j $a $b $c $out] $x $y_lower] stubs x_end
    set taps {}
    foreach net [list $a $b $c] offset {1.5 4.5 7.5} {
        lappend taps $net [expr {$x + $offset}]
        riser $net [expr {$x + $offset}] [expr {[track_y $tracks $net $y_lower_channel] - 0.25}] [expr {$bundle_top}]
    }
    if {$j == 2} {
        lassign $d1s_riser xd ytop
        if {$xd < $x || $xd > $x_end} {error "the first flop's D riser misses the real NOR"}
        lappend taps d1s $xd
        riser d1s $xd [expr {[track_y $tracks d1s $y_lower_channel] - 0.25}] $ytop
    }
    channel $stubs $tracks $y_lower_channel $taps
    set x [expr {$x + $nor_pitch}]
}
set x_nor_end $x

# DRIVERS AND LO BUS
# Every LO riser runs from the bus's bottom to its driver's LO line, and every LO line runs
# the whole bus, so the six lines have equal length, vias and neighbours.
set x $x_drivers
set lo_offset 13.5
for {set k 0} {$k < 6} {incr k} {
    set qin [q [expr {$k + 1}]]
    set out [expr {$k == 0 ? "SCLK" : "buf$k.c"}]
    set tracks [driver_tracks $k $qin $out]
    lassign [cell [driver_leaves $k $qin $out] $x $y_lower] stubs x_end
    set xlo [expr {$x + $lo_offset}]
    set taps [list $qin [expr {$x + 1.5}] LO$k $xlo]
    riser $qin [expr {$x + 1.5}] [expr {[track_y $tracks $qin $y_lower_channel] - 0.25}] $bundle_top
    riser LO$k $xlo [expr {$y_bus - $bus_width / 2}] [expr {[track_y $tracks LO$k $y_lower_channel] + 0.25}]
    if {$k == 0} {
        set x_sclk [expr {$x + 7.5}]
        lappend taps SCLK $x_sclk
        riser SCLK $x_sclk 0 [expr {[track_y $tracks SCLK $y_lower_channel] + 0.25}]
        set x_bus [expr {$xlo - 1.5}]
    }
    channel $stubs $tracks $y_lower_channel $taps
    set x [expr {$x + $driver_pitch}]
}
for {set k 0} {$k < 6} {incr k} {
    line LO$k $x_bus $x_right [expr {$y_bus + ($k + 1) * $bus_pitch}] $bus_width
}
foreach i {0 7} {
    line VSS 0.5 $x_right [expr {$y_bus + $i * $bus_pitch}] $bus_width
}

# Q BUNDLE
set x_bundle0 [expr {$x_start - 1.0}]
set x_bundle1 [expr {$x_drivers + 5 * $driver_pitch + 2.5}]
foreach net $bundle_nets i {0 1 2 3 4 5 6 7} {
    set x0 [expr {$net eq "VSS" ? 0.5 : $x_bundle0}]
    line $net $x0 $x_bundle1 [expr {$y_bundle + $i * $bundle_pitch}] 0.4
}

# ROW LINES AND SUPPLIES
# VSS and VDD enter at the left edge; VDDO and the LO lines leave at the right edge.
set x_vss 1.0
set x_vdd 3.0
set x_upper_last [expr {$x_upper_end - 0.3}]
line VSS 0.5 $x_upper_last $y_upper_channel
line VDD 2.5 $x_upper_last [expr {$y_upper_channel + $track_pitch}]
line gclk $x_flops $x_upper_last [expr {$y_upper_channel + 2 * $track_pitch}]
line VSS 0.5 $x_right $y_lower_channel
line VDD 2.5 [expr {$x_nor_end - 0.3}] [expr {$y_lower_channel + $track_pitch}]
line VDDO [expr {$x_drivers - 0.3}] $x_right [expr {$y_lower_channel + $track_pitch}]
line sleepb [expr {$x_corridor - 0.5}] [expr {$x_right - 3.0}] [expr {$y_lower_channel + 2 * $track_pitch}]
riser sleepb $x_corridor [expr {$y_lower_channel + 2 * $track_pitch - 0.25}] [expr {$ysleep + 0.25}]
riser VSS $x_vss [expr {$y_bus - $bus_width / 2}] [expr {$y_upper_channel + 0.25}] 1.0
riser VDD $x_vdd [expr {$y_lower_channel + $track_pitch - 0.25}] [expr {$y_upper_channel + $track_pitch + 0.25}] 1.0

draw_lines
if {[check_spacing] > 0} {error "lines of different nets too close"}

# PORTS
proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    setbox $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}
pin VSS m4 [expr {$x_vss - 0.5}] [expr {$y_upper_channel - 1.0}] [expr {$x_vss + 0.5}] [expr {$y_upper_channel + 0.25}]
pin VDD m4 [expr {$x_vdd - 0.5}] [expr {$y_upper_channel}] [expr {$x_vdd + 0.5}] [expr {$y_upper_channel + $track_pitch + 0.25}]
pin VDDO m3 [expr {$x_right - 1.0}] [expr {$y_lower_channel + $track_pitch - 0.25}] $x_right [expr {$y_lower_channel + $track_pitch + 0.25}]
pin CLK m4 [expr {$clock_x + 2.7}] [expr {$y_top - 1.0}] [expr {$clock_x + 3.3}] $y_top
pin SLEEP m4 [expr {$clock_x + 5.7}] [expr {$y_top - 1.0}] [expr {$clock_x + 6.3}] $y_top
pin SCLK m4 [expr {$x_sclk - 0.3}] 0 [expr {$x_sclk + 0.3}] 1.0
for {set k 0} {$k < 6} {incr k} {
    set yk [expr {$y_bus + ($k + 1) * $bus_pitch}]
    pin LO$k m3 [expr {$x_right - 1.0}] [expr {$yk - $bus_width / 2}] $x_right [expr {$yk + $bus_width / 2}]
}

puts "logen: [format %.1f $x_right] x [format %.1f $y_top] um"
select top cell
gds write logen.gds
quit -noprompt
