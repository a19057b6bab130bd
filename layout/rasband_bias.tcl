set out_dir [file normalize build/layout]
file mkdir $out_dir

load rasband_bias
units microns
drc off
source layout/draw.tcl

# mims: instance, top plate, bottom plate, side in um
set mim_table {
    xc1  vp  vdd  30
}

# res_high_po: instance, near end, far end, width and length in um
# each is drawn as an even count of kit segments in series, as the schematic lists them
set resistor_table {
    xrs  g   g1   0.69  64.6
    xr2  g1  vss  0.35  280
    xr4  g   g2   0.69  12.3
    xr3  g2  vss  0.35  600
}

# transistor units: kind, finger width, length, fingers, gate net, then the nets
# of the source and drain strips from left to right. A dummy's gate is "-", tied
# to its tap ring
set unit_table {
    m1    {n 10   2  2 vn  {vss vn vss}}
    m2    {n 10   2  2 vn  {ns vp ns}}
    dk    {n 10   2  2 -   {vss vss vss}}
    m9    {n 12.5 1  2 g   {vss g vss}}
    m10   {n 12.5 1  2 g1  {vss d1c vss}}
    m14   {n 19   1  2 g   {vss g2c vss}}
    m16   {n 12.5 1  2 g2  {vss doc vss}}
    ds    {n 12.5 1  2 -   {vss vss vss}}
    m11   {n 10   1  2 vn  {d1c d1 d1c}}
    m15   {n 10   1  2 vn  {g2c g2 g2c}}
    m17   {n 10   1  2 vn  {doc do doc}}
    ms2   {n 2    1  1 vn  {vss st}}
    ms3   {n 1    1  1 st  {vss vp}}
    m3    {p 10   2  2 vp  {vdd vn vdd}}
    m4    {p 10   2  2 vp  {vdd vp vdd}}
    m6    {p 10   2  2 vp  {vdd iref_b vdd}}
    m7    {p 10   4  2 vp  {vdd g vdd}}
    dm    {p 10   2  2 -   {vdd vdd vdd}}
    m12   {p 8    8  1 d1  {vdd d1}}
    m13   {p 8    8  1 d1  {vdd g2}}
    m18   {p 5.18 4  1 do  {vdd do}}
    m5    {p 6    4  2 do  {vdd iref_a vdd}}
    do    {p 6    4  1 -   {vdd vdd}}
    ms1   {p 0.42 10 1 vn  {vdd st}}
}

# rows of units, left to right, each cluster inside its own tap ring
# "over" puts the source and drain bands across the strips, "below" under the row
# with the strips carried down to them, for units too short to hold a band each

# beta-multiplier, the diode units at the centre of the k = 4 units
set multiplier_rows {
    over {dk m2 m2 m1 m2 m2 dk}
    over {dk m2 m2 m1 m2 m2 dk}
}

# servo groups that set the law, each row symmetric about m14 at the centre
set servo_rows {
    over {ds m9 m10 m16 m9 m10 m16 m14 m16 m10 m9 m16 m10 m9 ds}
    over {ds m10 m16 m9 m10 m16 m9 m14 m9 m16 m10 m9 m16 m10 ds}
}

# cascodes at vn and the start-up leg's nfets
set cascode_rows {
    below {ms2 ms3}
    over {m11 m15 m17}
}

# pfets: start-up pull-up, the servo mirrors, and the mirror from vp interdigitated,
# its second row the first reversed
set mirror_row {dm m3 m4 m6 m3 m7 m4 m6 m3 m4 m6 m3 m4 m7 m6 m3 m4 m6 dm}
set pfet_rows [list \
    below {ms1} \
    over {do m12 m13 m13 m12 do} \
    over {do m5 m5 m5 m5 m18 m5 m5 m5 m5 do} \
    over $mirror_row \
    over [lreverse $mirror_row]]

# vertical metal3 trunks on the west edge, one a net, and a corridor of metal2
# along the bottom for the resistors and the mim
set trunk_nets {vss vdd iref_a iref_b vn vp ns st g g1 g2 d1 d1c g2c doc do}
set trunk_pitch 1.2
set trunk_x {}
set i 0
foreach net $trunk_nets {
    dict set trunk_x $net [expr {0.8 + $trunk_pitch * $i}]
    incr i
}
set channel_edge [expr {0.8 + $trunk_pitch * ([llength $trunk_nets] - 1) + 1.2}]
set trunk_taps {}
set corridor_nets {vss ns g g1 g2 vp vdd}
set corridor_y {}
set i 0
foreach net $corridor_nets {
    dict set corridor_y $net [expr {1.2 + 0.8 * $i}]
    incr i
}
set corridor_top [expr {1.2 + 0.8 * [llength $corridor_nets]}]

# a metal2 line from x at height y west to its net's trunk
proc to_trunk {net x y} {
    global trunk_x trunk_taps
    set tx [dict get $trunk_x $net]
    rect m2 [expr {$tx - 0.3}] [expr {$y - 0.2}] $x [expr {$y + 0.2}]
    via via2 $tx $y
    dict lappend trunk_taps $net $y
}

# unit counts, so that a group drawn once keeps its schematic name
set unit_count {}
foreach rows [list $multiplier_rows $servo_rows $cascode_rows $pfet_rows] {
    foreach {mode sequence} $rows {
        foreach type $sequence {dict incr unit_count $type}
    }
}
set unit_index {}

proc unit_name {type} {
    global unit_count unit_index
    dict incr unit_index $type
    set k [expr {[dict get $unit_index $type] - 1}]
    if {[dict get $unit_count $type] == 1} {return x$type}
    return x${type}_$k
}

# one unit from the kit's generator, its bounding box's west edge at x and its centre at y
proc unit {type x y below} {
    global unit_table
    lassign [dict get $unit_table $type] kind w l nf gate strips
    set generator sky130_fd_pr__[dict get {n nfet p pfet} $kind]_01v8
    set parameters [list w $w l $l nf $nf guard 0]
    if {$below} {lappend parameters botc 0}
    set name [unit_name $type]
    box values 0 0 0 0
    magic::gencell sky130::$generator $name {*}[dict merge [sky130::${generator}_defaults] $parameters]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [q $x] [q [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
    return [expr {$x2 - $x1}]
}

proc unit_half_height {type} {
    global unit_table
    lassign [dict get $unit_table $type] kind w
    return [expr {$w / 2.0 + ($kind eq "n" ? 0.46 : 0.505)}]
}

# one row of units from its bottom edge y; returns its top edge and east end
# and the west ends of the dummies' gate bars
proc unit_row {mode sequence x0 y} {
    global unit_table
    set gap 0.6
    set band_pitch 0.8

    set sd_nets {}
    set gate_nets {}
    set half 0
    foreach type $sequence {
        lassign [dict get $unit_table $type] kind w l nf gate strips
        foreach net $strips {
            if {[lsearch $sd_nets $net] < 0} {lappend sd_nets $net}
        }
        if {$gate ne "-" && [lsearch $gate_nets $gate] < 0} {lappend gate_nets $gate}
        set half [expr {max($half, [unit_half_height $type])}]
    }

    set below [expr {$mode eq "below"}]
    set bands {}
    set count [llength $sd_nets]
    if {$below} {
        for {set k 0} {$k < $count} {incr k} {
            dict set bands [lindex $sd_nets $k] [expr {$y + 0.3 + $band_pitch * $k}]
        }
        set yc [q [expr {$y + 0.3 + $band_pitch * $count + 0.2 + $half}]]
    } else {
        set yc [q [expr {$y + $half}]]
        for {set k 0} {$k < $count} {incr k} {
            dict set bands [lindex $sd_nets $k] [expr {$yc + ($k - ($count - 1) / 2.0) * $band_pitch}]
        }
    }
    set gate_bands {}
    for {set k 0} {$k < [llength $gate_nets]} {incr k} {
        dict set gate_bands [lindex $gate_nets $k] [expr {$yc + $half + 0.6 + $band_pitch * $k}]
    }

    set x $x0
    set dummy_bars {}
    set position 0
    foreach type $sequence {
        lassign [dict get $unit_table $type] kind w l nf gate strips
        set width [unit $type $x $yc $below]
        set cx [expr {$x + $width / 2.0}]
        set pitch [expr {$l + 0.29}]

        # source and drain strips onto their bands
        for {set j 0} {$j <= $nf} {incr j} {
            set sx [expr {$cx + ($j - $nf / 2.0) * $pitch}]
            set by [dict get $bands [lindex $strips $j]]
            if {$below} {
                rect m1 [expr {$sx - 0.13}] [expr {$by - 0.19}] [expr {$sx + 0.13}] [expr {$yc - $w / 2.0 + 0.1}]
            }
            strip_via $sx $by
        }

        # gate contacts on top joined by a metal1 bar
        set inner [expr {$w / 2.0 + ($kind eq "n" ? 0.16 : 0.205)}]
        set bar_half [expr {($nf - 1) / 2.0 * $pitch + $l / 2.0 - 0.02}]
        rect m1 [expr {$cx - $bar_half}] [expr {$yc + $inner}] [expr {$cx + $bar_half}] [expr {$yc + $inner + 0.23}]
        if {$gate eq "-"} {
            set side [expr {$position == 0 ? -1 : 1}]
            lappend dummy_bars [list [expr {$cx - $bar_half}] [expr {$cx + $bar_half}] [expr {$yc + $inner}] $side]
        } else {
            set gy [dict get $gate_bands $gate]
            rect m1 [expr {$cx - 0.13}] [expr {$yc + $inner}] [expr {$cx + 0.13}] $gy
            via via1 $cx $gy
        }
        set x [expr {$x + $width + $gap}]
        incr position
    }
    set x_end [expr {$x - $gap}]

    dict for {net by} $bands {
        to_trunk $net [expr {$x_end + 0.2}] $by
    }
    dict for {net gy} $gate_bands {
        to_trunk $net [expr {$x_end + 0.2}] $gy
    }
    if {[llength $gate_nets] > 0} {
        set top [expr {[lindex [dict values $gate_bands] end] + 0.2}]
    } else {
        set top [expr {$yc + $half}]
    }
    return [dict create top $top x_end $x_end bands $bands dummy_bars $dummy_bars]
}

# rows stacked from y inside one tap ring, p for nfets and n for pfets; returns the ring's box
proc cluster {rows kind y} {
    global channel_edge
    set ring_x1 [expr {$channel_edge + 1.0}]
    set x0 [expr {$ring_x1 + 1.6}]
    set cursor [expr {$y + 1.6}]
    set x_end $x0
    set results {}
    set taps {}
    foreach {mode sequence} $rows {
        if {[llength $results] > 0} {
            lappend taps [expr {$cursor + 0.25}]
            set cursor [expr {$cursor + 1.3}]
        }
        set result [unit_row $mode $sequence $x0 $cursor]
        lappend results $result
        set x_end [expr {max($x_end, [dict get $result x_end])}]
        set cursor [expr {[dict get $result top] + 0.8}]
    }
    set ring_x2 [expr {$x_end + 1.6}]
    set ring_y2 [expr {$cursor + 0.8}]
    tap_ring $ring_x1 $y $ring_x2 $ring_y2 0.5 $kind

    # a tap line between rows as well, so that no diffusion lies 15 um from a tap
    foreach tap_y $taps {
        tap_strips $kind [list $ring_x1 [expr {$tap_y - 0.25}] $ring_x2 [expr {$tap_y + 0.25}]]
    }
    if {$kind eq "n"} {
        rect nwell [expr {$ring_x1 - 0.4}] [expr {$y - 0.4}] [expr {$ring_x2 + 0.4}] [expr {$ring_y2 + 0.4}]
    }

    # dummies' gates to the ring on their own end of the row, and the ring to its supply band
    set supply [dict get {p vss n vdd} $kind]
    foreach result $results {
        foreach bar [dict get $result dummy_bars] {
            lassign $bar bx1 bx2 by side
            if {$side < 0} {
                rect m1 [expr {$ring_x1 + 0.3}] $by $bx1 [expr {$by + 0.23}]
            } else {
                rect m1 $bx2 $by [expr {$ring_x2 - 0.3}] [expr {$by + 0.23}]
            }
        }
        if {[dict exists $result bands $supply]} {
            via via1 [expr {$ring_x1 + 0.25}] [dict get $result bands $supply]
        }
    }
    return [list $ring_x1 $y $ring_x2 $ring_y2]
}

# clusters from the corridor up
set multiplier [cluster $multiplier_rows p [expr {$corridor_top + 1.0}]]
set servo [cluster $servo_rows p [expr {[lindex $multiplier 3] + 2.0}]]
set cascode [cluster $cascode_rows p [expr {[lindex $servo 3] + 2.0}]]
set pfets [cluster $pfet_rows n [expr {[lindex $cascode 3] + 2.5}]]
set nfet_east [expr {max([lindex $multiplier 2], [lindex $servo 2], [lindex $cascode 2])}]

# resistors east of the nfets, their tracks dropped to the corridor on metal3
set column_x [expr {$nfet_east + 2.0}]
set drop_x [expr {$column_x + 0.5}]
set bank_y [expr {[lindex $multiplier 1] + 4.0}]
set bank [bank {xrs xr2 xr4 xr3} [expr {$column_x + 6.0}] $bank_y 1 40]
proc drop {net x y} {
    global corridor_y
    set cy [dict get $corridor_y $net]
    via via2 $x $y
    wire m3 0.5 $x $y $x $cy
    via via2 $x $cy
    return $x
}
set drops {}
dict for {net track_y} [dict get $bank tracks] {
    rect m2 $drop_x [expr {$track_y - 0.2}] [dict get $bank x1] [expr {$track_y + 0.2}]
    drop $net $drop_x $track_y
    dict lappend drops $net $drop_x
    set drop_x [expr {$drop_x + 1.0}]
}

# r1 alone, its length kept whole because its value sets the reference current
set r1_x [expr {[dict get $bank x2] + 4.0}]
set r1_height [expr {13.7 + 4.16}]
device [poly_resistor 5.73] xr1 [list w 5.73 l 13.7 nx 1 guard 0] $r1_x [expr {$bank_y + $r1_height / 2.0}]
set r1_bottom [expr {$bank_y + 1.0}]
set r1_top [expr {$bank_y + $r1_height - 1.0}]
set r1_west [expr {$r1_x - 4.0}]
set r1_east [expr {$r1_x + 4.0}]
stack m1 m2 $r1_x $r1_bottom 1.0 0
wire m2 0.5 $r1_x $r1_bottom $r1_west $r1_bottom
dict lappend drops vss [drop vss $r1_west $r1_bottom]
stack m1 m2 $r1_x $r1_top 1.0 0
wire m2 0.5 $r1_x $r1_top $r1_east $r1_top
dict lappend drops ns [drop ns $r1_east $r1_top]

# mim above the resistors, bottom plate strip facing east
# the strip carries metal4, so the top plate leaves to the north
set mim_y [expr {$bank_y + 46.0 + 16.0}]
set mim_x [expr {$column_x + 18.0}]
set cap [mim xc1 $mim_x $mim_y east]
lassign [dict get $cap strip] sx1 sy1 sx2 sy2
lassign [dict get $cap plate] px1 py1 px2 py2
lassign [dict get $cap top] tx1 ty1 tx2 ty2
set vdd_x [expr {max($px2, $r1_east) + 1.5}]
rect m3 [expr {$sx1 + 0.1}] [expr {$sy1 + 0.1}] $vdd_x [expr {$sy1 + 1.1}]
wire m3 0.5 $vdd_x [expr {$sy1 + 0.6}] $vdd_x [dict get $corridor_y vdd]
via via2 $vdd_x [dict get $corridor_y vdd]
dict lappend drops vdd $vdd_x
set vp_x [expr {$vdd_x + 1.2}]
set vp_y [expr {$py2 + 1.5}]
wire m4 1.0 [expr {$tx2 - 2.0}] [expr {$ty2 - 2.0}] [expr {$tx2 - 2.0}] $vp_y $vp_x $vp_y
via via3 $vp_x $vp_y
wire m3 0.5 $vp_x $vp_y $vp_x [dict get $corridor_y vp]
via via2 $vp_x [dict get $corridor_y vp]
dict lappend drops vp $vp_x

# corridor lines west to the trunks
dict for {net xs} $drops {
    set x [tcl::mathfunc::max {*}$xs]
    to_trunk $net [expr {$x + 0.2}] [dict get $corridor_y $net]
}

# trunks, the supplies and outputs down to their pins on the south edge
# inner nets are labelled at their trunk's top, so that the extraction names them
set pins {vdd vss iref_a iref_b}
foreach net $trunk_nets {
    set x [dict get $trunk_x $net]
    set taps [lsort -real [dict get $trunk_taps $net]]
    set low [expr {[lsearch $pins $net] >= 0 ? 0 : [lindex $taps 0] - 0.3}]
    set high [expr {[lindex $taps end] + 0.3}]
    wire m3 0.6 $x $low $x $high
    if {[lsearch $pins $net] >= 0} {
        pin $net m3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 0.8
    } else {
        box values [q [expr {$x - 0.3}]] [q [expr {$high - 0.6}]] [q [expr {$x + 0.3}]] [q $high]
        label $net c m3
    }
}

# written under a draft name, which make renames once it is complete
select top cell
gds write $out_dir/rasband_bias.draft.gds
quit -noprompt
