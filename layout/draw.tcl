proc mim_size {name} {
    global mim_table
    return [lindex $mim_table [expr {[lsearch -exact $mim_table $name] + 3}]]
}

proc resistor {name} {
    global resistor_table
    set i [lsearch -exact $resistor_table $name]
    return [lrange $resistor_table $i [expr {$i + 4}]]
}

# drawing helpers

proc q {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [q [expr {min($x1, $x2)}]] [q [expr {min($y1, $y2)}]] \
        [q [expr {max($x1, $x2)}]] [q [expr {max($y1, $y2)}]]
    paint $layer
}

proc wire {layer width args} {
    set half [expr {$width / 2.0}]
    for {set i 0} {$i + 3 < [llength $args]} {incr i 2} {
        lassign [lrange $args $i [expr {$i + 3}]] x1 y1 x2 y2
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# cut, lower metal, enclosure, upper metal, enclosure, least pad
array set cut {
    mcon {mcon li 0.0 m1 0.06 0.17}
    via1 {via1 m1 0.06 m2 0.06 0.26}
    via2 {via2 m2 0.06 m3 0.06 0.28}
    via3 {via3 m3 0.06 m4 0.06 0.32}
    via4 {via4 m4 0.12 m5 0.12 1.18}
}
set metal_order {li m1 m2 m3 m4 m5}
set least_metal {li 0.17 m1 0.26 m2 0.26 m3 0.5 m4 0.5 m5 1.6}

proc via {kind x y {width 0} {height 0}} {
    global cut least_metal
    lassign $cut($kind) type lower lower_enclosure upper upper_enclosure least
    if {$width < $least} {set width $least}
    if {$height < $least} {set height $least}
    foreach {metal enclosure} [list $lower $lower_enclosure $upper $upper_enclosure] {
        set least_pad [dict get $least_metal $metal]
        set pad_width [expr {max($width + 2 * $enclosure, $least_pad)}]
        set pad_height [expr {max($height + 2 * $enclosure, $least_pad)}]
        rect $metal [expr {$x - $pad_width / 2}] [expr {$y - $pad_height / 2}] \
            [expr {$x + $pad_width / 2}] [expr {$y + $pad_height / 2}]
    }
    rect $type [expr {$x - $width / 2}] [expr {$y - $height / 2}] \
        [expr {$x + $width / 2}] [expr {$y + $height / 2}]
}

# vias from one metal up to another, at one place
proc stack {from to x y {width 0} {height 0}} {
    global metal_order
    set kinds {mcon via1 via2 via3 via4}
    set first [lsearch $metal_order $from]
    set last [lsearch $metal_order $to]
    for {set level $first} {$level < $last} {incr level} {
        via [lindex $kinds $level] $x $y $width $height
    }
}

proc device {generator name parameters x y {flip 0} {turn 0}} {
    box values 0 0 0 0
    set defaults [sky130::${generator}_defaults]
    magic::gencell sky130::$generator $name {*}[dict merge $defaults $parameters]
    select cell $name
    if {$flip} {sideways}
    if {$turn != 0} {clockwise $turn}
    lassign [box values] x1 y1 x2 y2
    move to [q [expr {$x - ($x2 - $x1) / 2.0}]] [q [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [q $x1] [q $y1] [q $x2] [q $y2]
    label $name c $layer
    port make
}

# tap strips with li and metal1 over them and contacts along each centre line,
# p+ to vss or n+ to vdd in an nwell. Every strip is painted before any contact,
# because a strip painted over a contact where two strips meet would erase it
proc tap_strips {kind boxes} {
    set diffusion [dict get {p psd n nsd} $kind]
    set contact [dict get {p psc n nsc} $kind]
    foreach {x1 y1 x2 y2} $boxes {
        foreach layer [list $diffusion li m1] {
            rect $layer $x1 $y1 $x2 $y2
        }
    }
    foreach {x1 y1 x2 y2} $boxes {
        set half [expr {min($x2 - $x1, $y2 - $y1) / 2.0}]
        foreach layer [list $contact mcon] {
            rect $layer [expr {$x1 + $half - 0.085}] [expr {$y1 + $half - 0.085}] \
                [expr {$x2 - $half + 0.085}] [expr {$y2 - $half + 0.085}]
        }
    }
}

proc tap_ring {x1 y1 x2 y2 {width 0.5} {kind p}} {
    tap_strips $kind [list \
        $x1 $y1 $x2 [expr {$y1 + $width}] \
        $x1 [expr {$y2 - $width}] $x2 $y2 \
        $x1 $y1 [expr {$x1 + $width}] $y2 \
        [expr {$x2 - $width}] $y1 $x2 $y2]
}

# via1 on one source or drain strip
proc strip_via {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# mim geometry from the generator, with the bottom plate contact strip facing east, west or north
proc mim {name x y {facing east}} {
    set size [mim_size $name]
    set long [expr {$size + 1.86}]
    set short [expr {$size + 0.4}]
    switch $facing {
        east {set flip 0; set turn 0; set width $long; set height $short}
        west {set flip 1; set turn 0; set width $long; set height $short}
        north {set flip 0; set turn 270; set width $short; set height $long}
    }
    device sky130_fd_pr__cap_mim_m3_1 $name [list w $size l $size] $x $y $flip $turn
    set x1 [expr {$x - $width / 2.0}]
    set y1 [expr {$y - $height / 2.0}]
    set x2 [expr {$x + $width / 2.0}]
    set y2 [expr {$y + $height / 2.0}]
    switch $facing {
        east {
            set capm [list [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x1 + 0.2 + $size}] [expr {$y2 - 0.2}]]
            set strip [list [expr {$x2 - 0.5}] [expr {$y1 + 0.06}] [expr {$x2 - 0.02}] [expr {$y2 - 0.06}]]
        }
        west {
            set capm [list [expr {$x2 - 0.2 - $size}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]]
            set strip [list [expr {$x1 + 0.02}] [expr {$y1 + 0.06}] [expr {$x1 + 0.5}] [expr {$y2 - 0.06}]]
        }
        north {
            set capm [list [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y1 + 0.2 + $size}]]
            set strip [list [expr {$x1 + 0.06}] [expr {$y2 - 0.5}] [expr {$x2 - 0.06}] [expr {$y2 - 0.02}]]
        }
    }
    lassign $capm cx1 cy1 cx2 cy2
    set top [list [expr {$cx1 + 0.2}] [expr {$cy1 + 0.2}] [expr {$cx2 - 0.2}] [expr {$cy2 - 0.2}]]
    return [dict create plate [list $x1 $y1 $x2 $y2] capm $capm strip $strip top $top]
}

# the kit's res_high_po generator for each of its widths, which Magic extracts
# as the generic res_high_po of the schematic
proc poly_resistor {width} {
    return [dict get {0.35 sky130_fd_pr__res_high_po_0p35 0.69 sky130_fd_pr__res_high_po_0p69
        1.41 sky130_fd_pr__res_high_po_1p41 2.85 sky130_fd_pr__res_high_po_2p85
        5.73 sky130_fd_pr__res_high_po_5p73} $width]
}

# res_high_po segments side by side, every resistor folded into an even count so that
# both of its ends are at the bottom, over one metal2 track for each net
set resistor_pitch_gap 0.48
proc bank {names edge y0 direction segment_max} {
    global resistor_pitch_gap
    set cursor $edge
    set terminals {}
    set nets {}
    foreach name $names {
        lassign [resistor $name] name net_a net_b width length
        set count [expr {2 * int(ceil($length / (2.0 * $segment_max)))}]
        set segment [expr {round(double($length) / $count * 1000.0) / 1000.0}]
        set pitch [expr {$width + $resistor_pitch_gap}]
        set span [expr {($count - 1) * $pitch + $width}]
        set height [expr {$segment + 4.16}]
        set cx [expr {$cursor + $direction * $span / 2.0}]
        device [poly_resistor $width] $name \
            [list w $width l $segment nx $count guard 0] $cx [expr {$y0 + $height / 2.0}]
        set half [expr {$width / 2.0 - 0.05}]
        for {set i 0} {$i < $count - 1} {incr i} {
            set xa [expr {$cx + ($i - ($count - 1) / 2.0) * $pitch}]
            set xb [expr {$xa + $pitch}]
            if {$i % 2 == 0} {
                set ya [expr {$y0 + $height - 0.5}]
            } else {
                set ya [expr {$y0 + 0.05}]
            }
            rect m1 [expr {$xa - $half}] $ya [expr {$xb + $half}] [expr {$ya + 0.45}]
        }
        set first [expr {$cx - ($count - 1) / 2.0 * $pitch}]
        set last [expr {$cx + ($count - 1) / 2.0 * $pitch}]
        if {$direction < 0} {lassign [list $last $first] first last}
        lappend terminals $net_a $first $net_b $last
        foreach net [list $net_a $net_b] {
            if {[lsearch $nets $net] < 0} {lappend nets $net}
        }
        set cursor [expr {$cursor + $direction * ($span + $resistor_pitch_gap)}]
    }
    set x1 [expr {min($edge, $cursor) - 0.2}]
    set x2 [expr {max($edge, $cursor) + 0.2}]
    set tracks {}
    set i 0
    foreach net $nets {
        set y [expr {$y0 - 0.7 - 0.7 * $i}]
        rect m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
        dict set tracks $net $y
        incr i
    }
    foreach {net x} $terminals {
        set y [dict get $tracks $net]
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y0 + 1.0}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
    return [dict create tracks $tracks x1 $x1 x2 $x2 bottom [expr {$y0 - 0.7 * [llength $nets] - 0.3}]]
}

