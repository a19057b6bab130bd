set out_dir [file normalize build/layout]
file mkdir $out_dir

load rasband_core
units microns
drc off
source layout/draw.tcl

# device sizes, the same as the schematic

# mims: instance, top plate, bottom plate, side in um
# the schematic gives every mim its top plate first, as drawn here
set mim_table {
    xcbp      fbp     inp     30
    xcbn      fbn     inn     30
    xcbias    iref_a  vss     30
    xccas     vcas    vss     30
    xcsw      vsw     vss     20
    xfixedp   tankp   vss     8.3
    xfixedn   tankn   vss     8.3
    xcap0p    tankp   unit0p  11.45
    xcap0n    tankn   unit0n  11.45
    xcap1p    tankp   unit1p  8.73
    xcap1n    tankn   unit1n  8.73
    xcompp    tankp   compp   12.3
    xcompn    tankn   compn   12.3
    xseriesp  tankp   outp    15.65
    xseriesn  tankn   outn    15.65
    xshuntp   outp    shuntp  28.99
    xshuntn   outn    shuntn  28.99
}

# res_high_po: instance, near end, far end, width and length in um
set resistor_table {
    xrfp        tankp     fbp       1.41  3.96
    xrfn        tankn     fbn       1.41  3.96
    xrbp        inp       iref_a    0.35  9
    xrbn        inn       iref_a    0.35  9
    xrcas       vcasd     iref_b    0.35  3
    xrcasf      vcas      iref_b    0.35  9
    xrswt       vsw       vdd       0.35  140
    xrswb       vsw       vss       0.35  52
    xload       tankp     tankn     1.41  11.86
    xbias0p     unit0p    vsw       0.35  49.3
    xbias0n     unit0n    vsw       0.35  49.3
    xgate0      gate0     band0     0.35  49.3
    xbias1p     unit1p    vsw       0.35  49.3
    xbias1n     unit1n    vsw       0.35  49.3
    xgate1      gate1     band1     0.35  49.3
    xpull0      band0     vss       0.35  200
    xpull1      band1     vss       0.35  200
    xholdp      outp      vss       0.35  98
    xholdn      outn      vss       0.35  98
    xbiaslgp    shuntp    gatecomp  0.35  49.3
    xbiaslgn    shuntn    gatecomp  0.35  49.3
    xgatelg     gatelg    lowgain   0.35  24.6
    xgatelgb    gatelg    vss       0.35  172.5
    xgatecompt  gatecomp  vdd       0.35  81
    xgatecompb  gatecomp  vss       0.35  209
    xbiascompp  compp     lowgain   0.35  49.3
    xbiascompn  compn     lowgain   0.35  49.3
}

# nfet_01v8 fingers of 4 um at l = 0.15 um, the schematic's w being their sum
set finger_table {
    xcascodep    35
    xcascoden    35
    xcascoder    2
    xmcas        1
    xswitch0     38
    xswitch1     24
    xswitchcomp  28
}

# each low-gain shunt switch is six fingers of 8 um, so that both fit in one row
# between the shunt mims
set shunt_fingers 6
set shunt_finger_width 8

# input pair and replica, one row with a dummy finger at each end
# each unit is two fingers around its own drain, written as gate side then drain side
# p is inp into dp, n is inn into dn, r is the replica, iref_a into rd, d a dummy
# the two replica units sit 3.5 units either side of a dummy unit at the centre,
# because 35 units of each input can share a centre only with an odd unit count
set pair_units {
    pp nn nn pp pp nn nn pp pp nn nn pp pp nn nn pp pp nn nn pp pp nn nn pp pp nn nn pp pp nn nn pp rr pp nn nn
    dd
    pp pp nn rr nn pp pp nn nn pp pp nn nn pp pp nn nn pp pp nn nn pp pp nn nn pp pp nn nn pp pp nn nn pp pp nn
}

proc fingers {name} {
    global finger_table
    return [dict get $finger_table $name]
}

# nfet geometry from the generator, w = 4 um, l = 0.15 um
set finger_pitch 0.48
set finger_width 4
set pad_inner [expr {$finger_width / 2.0 + 0.16}]
set pad_outer [expr {$finger_width / 2.0 + 0.39}]

# gate contacts alternate, bottom on even fingers, because l is under the generator's min_allc
proc finger_x {cx nf i} {
    global finger_pitch
    return [expr {$cx + ($i - ($nf - 1) / 2.0) * $finger_pitch}]
}

proc strip_x {cx nf j} {
    global finger_pitch
    if {$nf == 1} {return [expr {$cx + ($j == 0 ? -0.22 : 0.22)}]}
    return [expr {$cx + ($j - $nf / 2.0) * $finger_pitch}]
}

proc nfet {name nf x y {flip 0} {extra {}}} {
    global finger_width
    device sky130_fd_pr__nfet_01v8 $name [concat [list w $finger_width l 0.15 nf $nf guard 0] $extra] $x $y $flip
}

# m1 bars over every gate contact and m1 ends that join them
proc gate_ring {cx cy nf {width 4}} {
    set pad_inner [expr {$width / 2.0 + 0.16}]
    set pad_outer [expr {$width / 2.0 + 0.39}]
    set half [expr {($nf - 1) * 0.24 + 0.385}]
    set left [expr {$cx - $half - 0.4}]
    set right [expr {$cx + $half + 0.4}]
    rect m1 [expr {$left - 0.15}] [expr {$cy + $pad_inner}] [expr {$right + 0.15}] [expr {$cy + $pad_outer}]
    rect m1 [expr {$left - 0.15}] [expr {$cy - $pad_outer}] [expr {$right + 0.15}] [expr {$cy - $pad_inner}]
    rect m1 [expr {$left - 0.15}] [expr {$cy - $pad_outer}] [expr {$left + 0.15}] [expr {$cy + $pad_outer}]
    rect m1 [expr {$right - 0.15}] [expr {$cy - $pad_outer}] [expr {$right + 0.15}] [expr {$cy + $pad_outer}]
    return [list $left $right]
}

# one switch on the centre line between its two mims, bottom plates facing the switch
# the west half of the strips is p, the east half n, and the gate leaves to the west
proc switch_row {switch y mims p_net n_net} {
    set nf [fingers $switch]
    lassign $mims west_name east_name
    set size [mim_size $west_name]
    nfet $switch $nf 0 $y
    set first [strip_x 0 $nf 0]
    set last [strip_x 0 $nf $nf]
    lassign [gate_ring 0 $y $nf] left right
    set exit [expr {$right + 1.45}]
    rect m2 [expr {-$exit - 0.2}] [expr {$y + 0.3}] [expr {$last + 0.2}] [expr {$y + 1.9}]
    rect m2 [expr {$first - 0.2}] [expr {$y - 1.9}] [expr {$exit + 0.2}] [expr {$y - 0.3}]
    for {set j 0} {$j <= $nf} {incr j} {
        strip_via [strip_x 0 $nf $j] [expr {$j % 2 == 0 ? $y + 1.1 : $y - 1.1}]
    }
    via via2 -$exit [expr {$y + 1.1}] 0.28 1.2
    via via2 $exit [expr {$y - 1.1}] 0.28 1.2
    tap_ring [expr {$left - 1.1}] [expr {$y - 3.3}] [expr {$right + 1.1}] [expr {$y + 3.3}]
    stack m1 m4 0 [expr {$y + 3.05}]

    set inner [expr {$exit + 0.9}]
    set long [expr {$size + 1.86}]
    set west [mim $west_name [expr {-$inner - $long / 2.0}] $y east]
    set east [mim $east_name [expr {$inner + $long / 2.0}] $y west]
    rect m3 [expr {-$inner - 0.1}] [expr {$y + 0.5}] [expr {-$exit}] [expr {$y + 1.7}]
    rect m3 $exit [expr {$y - 1.7}] [expr {$inner + 0.1}] [expr {$y - 0.5}]
    return [dict create left $left right $right west $west east $east]
}

# spine drop onto a tank mim top plate
proc spine_drop {x mim_geometry} {
    lassign [dict get $mim_geometry top] x1 y1 x2 y2
    rect via4 [expr {$x - 0.59}] [expr {$y1 + 0.3}] [expr {$x + 0.59}] [expr {$y2 - 0.3}]
}

# local net of a row bank into its mim plate ledge, under the mim body
proc ledge_tap {y mim_geometry side} {
    lassign [dict get $mim_geometry plate] x1 y1 x2 y2
    set x [expr {$side < 0 ? $x2 - 0.26 : $x1 + 0.26}]
    via via2 $x $y 0.28 0.28
    return $x
}

# a via onto one of the vertical metal2 tracks of a net, edge or trunk, on either side
proc tap {group side net y} {
    upvar #0 ${group}_left left ${group}_right right ${group}_taps taps
    set x [dict get [expr {$side < 0 ? $left : $right}] $net]
    via via2 $x $y
    dict lappend taps $net,$side $y
    return $x
}

proc column_mim {name side facing y1} {
    global column_edge
    set size [mim_size $name]
    set long [expr {$size + 1.86}]
    set x [expr {$side * ($column_edge + $long / 2.0)}]
    return [mim $name $x [expr {$y1 + ($size + 0.4) / 2.0}] $facing]
}

proc gate_stub {x side net} {
    global pair_y pad_inner strap_y
    set y $strap_y($net,$side)
    rect m1 [expr {$x - 0.13}] [expr {$pair_y + $side * $pad_inner}] \
        [expr {$x + 0.13}] [expr {$y + $side * 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# input pair and replica
array set gate_net {p inp n inn r iref_a d vss}
array set drain_net {p dp n dn r rd d vss}

set pair_y 11.5
set iref_bus_y 3.8
set pair_nf [expr {2 * [llength $pair_units] + 2}]
nfet xpair $pair_nf 0 $pair_y
set pair_half [expr {($pair_nf - 1) * 0.24 + 0.385}]

# gate straps, two on each side of the row
# the gap between them keeps the inp to inn coupling down
set strap_near 2.95
set strap_far 4.35
set escape_y [expr {$strap_far + 0.6}]
set ring_half 6.0
array set strap_y [list \
    inp,1 [expr {$pair_y + $strap_near}] inn,1 [expr {$pair_y + $strap_far}] \
    inn,-1 [expr {$pair_y - $strap_near}] inp,-1 [expr {$pair_y - $strap_far}]]
set join_x 36.4
set strap_end [expr {$pair_half - 0.5}]
foreach {net side x1 x2} [list \
        inp 1 -$join_x $strap_end inp -1 -$join_x $strap_end \
        inn 1 -$strap_end $join_x inn -1 -$strap_end $join_x] {
    set y $strap_y($net,$side)
    rect m2 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}

# source and drain bands over the row
set band_y(vss) [expr {$pair_y - 1.4}]
set band_y(dp) $pair_y
set band_y(dn) [expr {$pair_y + 1.4}]
set ring_x 38.0
set replica_strips [lmap k [lsearch -all $pair_units rr] {expr {$k * 2 + 2}}]
set replica_xs [lmap j $replica_strips {strip_x 0 $pair_nf $j}]
foreach net {dp dn} {
    rect m2 [expr {-$pair_half}] [expr {$band_y($net) - 0.5}] $pair_half [expr {$band_y($net) + 0.5}]
}

# the vss band in pieces, with a gap at each replica drain
set band_start [expr {-$ring_x + 0.1}]
foreach x $replica_xs {
    rect m2 $band_start [expr {$band_y(vss) - 0.5}] [expr {$x - $finger_pitch + 0.16}] [expr {$band_y(vss) + 0.5}]
    set band_start [expr {$x + $finger_pitch - 0.16}]
}
rect m2 $band_start [expr {$band_y(vss) - 0.5}] [expr {$ring_x - 0.1}] [expr {$band_y(vss) + 0.5}]

for {set j 0} {$j <= $pair_nf} {incr j} {
    set x [strip_x 0 $pair_nf $j]
    if {$j % 2 == 1 || $j == 0 || $j == $pair_nf} {
        strip_via $x $band_y(vss)
    } else {
        set unit [lindex $pair_units [expr {$j / 2 - 1}]]
        set net $drain_net([string index $unit 1])
        if {$net eq "rd"} {
            # rd takes the level of the vss band, which has a gap for it
            strip_via $x $band_y(vss)
        } else {
            strip_via $x $band_y($net)
        }
    }
}

for {set k 0} {$k < [llength $pair_units]} {incr k} {
    set net $gate_net([string index [lindex $pair_units $k] 0])
    if {$net eq "iref_a" || $net eq "vss"} continue
    gate_stub [finger_x 0 $pair_nf [expr {2 * $k + 1}]] 1 $net
    gate_stub [finger_x 0 $pair_nf [expr {2 * $k + 2}]] -1 $net
}

# the straps of each input meet at its own end of the row
foreach {net x} [list inp -$join_x inn $join_x] {
    set y1 $strap_y($net,1)
    set y2 $strap_y($net,-1)
    via via2 $x $y1 0.28 0.28
    via via2 $x $y2 0.28 0.28
    rect m3 [expr {$x - 0.3}] $y2 [expr {$x + 0.3}] $y1
}

# guard ring, vss band ends and vss drops to the bottom side
set ring_bottom [expr {$pair_y - $ring_half}]
set ring_top [expr {$pair_y + $ring_half}]
tap_ring -$ring_x $ring_bottom $ring_x $ring_top
foreach x [list [expr {-$ring_x + 0.25}] [expr {$ring_x - 0.25}]] {
    via via1 $x $band_y(vss) 0.26 0.6
}
foreach x {-33 -27 -21 -15 -9 -2.2 2.2 9 15 21 27 33} {
    via via2 $x $band_y(vss) 0.28 0.6
    rect m3 [expr {$x - 0.3}] [expr {$ring_bottom + 0.1}] [expr {$x + 0.3}] $band_y(vss)
    via via2 $x [expr {$ring_bottom + 0.25}] 0.28 0.28
    via via1 $x [expr {$ring_bottom + 0.25}] 0.26 0.26
}

# dummy fingers at the row ends and the centre unit, gate to vss through the ring
set dummy_fingers [list 0 -1 [expr {$pair_nf - 1}] 1]
foreach k [lsearch -all $pair_units dd] {
    lappend dummy_fingers [expr {2 * $k + 1}] 1 [expr {2 * $k + 2}] -1
}
foreach {i side} $dummy_fingers {
    set x [finger_x 0 $pair_nf $i]
    rect m1 [expr {$x - 0.13}] [expr {$pair_y + $side * $pad_inner}] \
        [expr {$x + 0.13}] [expr {$pair_y + $side * ($ring_half - 0.2)}]
}

# replica: rd and iref_a leave the row on metal3, and the two drains meet on
# metal4 over the centre, where rd rises to its cascode
set rd_x 0
set iref_up_x -1.0
set iref_down_x 1.0
foreach replica_x $replica_xs replica_strip $replica_strips {
    rect m2 [expr {$replica_x - 0.14}] [expr {$band_y(vss) - 0.5}] [expr {$replica_x + 0.14}] [expr {$band_y(vss) + 0.5}]
    rect via2 [expr {$replica_x - 0.14}] [expr {$band_y(vss) - 0.14}] [expr {$replica_x + 0.14}] [expr {$band_y(vss) + 0.14}]
    rect m3 [expr {$replica_x - 0.18}] [expr {$band_y(vss) - 0.3}] [expr {$replica_x + 0.18}] $pair_y
    via via3 $replica_x $pair_y
    set gate_top [finger_x 0 $pair_nf [expr {$replica_strip - 1}]]
    set gate_bottom [finger_x 0 $pair_nf $replica_strip]
    foreach {x side escape_x} [list $gate_top 1 $iref_up_x $gate_bottom -1 $iref_down_x] {
        set y [expr {$pair_y + $side * $escape_y}]
        rect m1 [expr {$x - 0.13}] [expr {$pair_y + $side * $pad_inner}] [expr {$x + 0.13}] [expr {$y + $side * 0.19}]
        via via1 $x $y
        wire m2 0.26 $x $y $escape_x $y
        via via2 $escape_x $y
    }
}
wire m4 0.5 [lindex $replica_xs 0] $pair_y [lindex $replica_xs end] $pair_y
via via3 $rd_x $pair_y

# cascodes over the pair, each side mirrored, and the replica cascode between them
set cascode_y [expr {$pair_y + $ring_half + 3.2}]
set cascode_x 17.0
set cascode_nf [fingers xcascodep]
set cascode_source_y [expr {$cascode_y - 1.1}]
set cascode_drain_y [expr {$cascode_y + 1.1}]
set vcas_y [expr {$cascode_y + 2.95}]
# metal1 only over the half of each strip that its band needs, to keep drain to source coupling low
set cascode_strips {viadrn +45 viasrc -45}
# a cascode's gate ring, joined to the vcas strap at both ends
proc vcas_gate {cx nf} {
    global cascode_y vcas_y
    lassign [gate_ring $cx $cascode_y $nf] left right
    foreach x [list $left $right] {
        rect m1 [expr {$x - 0.15}] $cascode_y [expr {$x + 0.15}] [expr {$vcas_y + 0.19}]
        via via1 $x $vcas_y
    }
}

nfet xcascodep $cascode_nf -$cascode_x $cascode_y 0 $cascode_strips
nfet xcascoden $cascode_nf $cascode_x $cascode_y 1 $cascode_strips

foreach {side source drain} {-1 dp tankp 1 dn tankn} {
    set cx [expr {$side * $cascode_x}]
    set first [strip_x $cx $cascode_nf 0]
    set last [strip_x $cx $cascode_nf $cascode_nf]
    rect m2 [expr {min($first, $last) - 0.2}] [expr {$cascode_y - 1.9}] \
        [expr {max($first, $last) + 0.2}] [expr {$cascode_y - 0.3}]
    rect m2 [expr {min($first, $last) - 0.2}] [expr {$cascode_y + 0.3}] \
        [expr {max($first, $last) + 0.2}] [expr {$cascode_y + 1.9}]
    for {set j 0} {$j <= $cascode_nf} {incr j} {
        set x [strip_x $cx $cascode_nf $j]
        set is_source [expr {($j % 2 == 0) == ($side < 0)}]
        strip_via $x [expr {$is_source ? $cascode_source_y : $cascode_drain_y}]
    }
    vcas_gate $cx $cascode_nf

    # pair drains up to the cascode sources
    foreach offset {-7 -3 1 5} {
        set x [expr {$cx + $side * $offset}]
        via via2 $x $band_y($source) 0.28 0.6
        via via2 $x $cascode_source_y 0.28 0.6
        rect m3 [expr {$x - 0.5}] $band_y($source) [expr {$x + 0.5}] $cascode_source_y
    }

    # cascode drains up to the tank spine
    rect m3 [expr {$cx - 8.3}] [expr {$cascode_y + 0.4}] [expr {$cx + 8.3}] [expr {$cascode_y + 1.8}]
    rect m4 [expr {$cx - 8.3}] [expr {$cascode_y + 0.35}] [expr {$cx + 8.3}] [expr {$cascode_y + 1.85}]
    rect m5 [expr {$cx - 8.3}] [expr {$cascode_y + 0.3}] [expr {$cx + 8.3}] [expr {$cascode_y + 1.9}]
    foreach offset {-7.2 -4.8 -2.4 0 2.4 4.8 7.2} {
        set x [expr {$cx + $offset}]
        rect via2 [expr {$x - 0.14}] [expr {$cascode_drain_y - 0.14}] [expr {$x + 0.14}] [expr {$cascode_drain_y + 0.14}]
        rect via3 [expr {$x - 0.16}] [expr {$cascode_drain_y - 0.16}] [expr {$x + 0.16}] [expr {$cascode_drain_y + 0.16}]
        rect via4 [expr {$x - 0.59}] [expr {$cascode_drain_y - 0.59}] [expr {$x + 0.59}] [expr {$cascode_drain_y + 0.59}]
    }
}

# the replica cascode: iref_a on the outer strips, rd on the middle one
nfet xcascoder [fingers xcascoder] 0 $cascode_y
set iref_strips [list [strip_x 0 2 0] [strip_x 0 2 2]]
set rd_strip [strip_x 0 2 1]
foreach x $iref_strips {
    strip_via $x [expr {$cascode_y + 1.0}]
}
wire m2 0.26 [lindex $iref_strips end] [expr {$cascode_y + 1.0}] $iref_up_x [expr {$cascode_y + 1.0}]
via via2 $iref_up_x [expr {$cascode_y + 1.0}]
wire m3 0.4 $iref_up_x $iref_bus_y $iref_up_x [expr {$cascode_y + 1.0}]
strip_via $rd_strip [expr {$cascode_y - 1.0}]
rect m2 [expr {$rd_x - 0.19}] [expr {$cascode_y - 1.13}] [expr {$rd_strip + 0.16}] [expr {$cascode_y - 0.87}]
rect m2 [expr {$rd_x - 0.19}] [expr {$cascode_y - 1.19}] [expr {$rd_x + 0.19}] [expr {$cascode_y - 0.81}]
rect via2 [expr {$rd_x - 0.14}] [expr {$cascode_y - 1.14}] [expr {$rd_x + 0.14}] [expr {$cascode_y - 0.86}]
rect m3 [expr {$rd_x - 0.18}] $pair_y [expr {$rd_x + 0.18}] [expr {$cascode_y - 0.8}]
vcas_gate 0 [fingers xcascoder]
rect m2 [expr {-$cascode_x - 9.2}] [expr {$vcas_y - 0.2}] [expr {$cascode_x + 9.2}] [expr {$vcas_y + 0.2}]

set cascode_ring_top [expr {$cascode_y + 4.1}]
tap_ring -28.0 [expr {$ring_top - 0.5}] 28.0 $cascode_ring_top

# tank spines, bias trunks beside the tank rows and the row banks between them
set spine_x 17.0
set spine_width 2.0
set trunk_left {vsw -38.5 band0 -39.5 band1 -40.5 lowgain -41.5 gatecomp -42.5}
set trunk_right {vsw 38.5 lowgain 39.5 gatecomp 40.5}
set bank_edge 27.2
set trunk_taps {}
set edge_taps {}

# tank rows, lowest first
# switch, mims, p net, n net, gate net, west bank, east bank
set tank_rows {
    {xswitchcomp {xcompp xcompn} compp compn gatecomp {xbiascompp} {xbiascompn}}
    {xswitch1 {xcap1p xcap1n} unit1p unit1n gate1 {xbias1p xgate1} {xbias1n}}
    {xswitch0 {xcap0p xcap0n} unit0p unit0n gate0 {xbias0p xgate0} {xbias0n}}
}
set row_segment 12.5
set cursor [expr {$cascode_ring_top + 0.6}]
foreach row $tank_rows {
    lassign $row switch mims p_net n_net row_gate west_bank east_bank
    set size [mim_size [lindex $mims 0]]
    set plate_half [expr {($size + 0.4) / 2.0}]
    set tracks [expr {max([llength $west_bank], [llength $east_bank]) * 2}]
    set below [expr {max($plate_half, $plate_half - 1.0 + 0.7 * $tracks + 0.3, 3.3)}]
    set y [expr {$cursor + $below}]
    set geometry [switch_row $switch $y $mims $p_net $n_net]
    set y0 [expr {$y - $plate_half + 1.0}]
    foreach {side resistors trunks} [list -1 $west_bank $trunk_left 1 $east_bank $trunk_right] {
        set mim_geometry [dict get $geometry [expr {$side < 0 ? "west" : "east"}]]
        set local [expr {$side < 0 ? $p_net : $n_net}]
        set result [bank $resistors [expr {$side * $bank_edge}] $y0 $side $row_segment]
        set x_bank [dict get $result [expr {$side < 0 ? "x2" : "x1"}]]
        dict for {net track_y} [dict get $result tracks] {
            if {$net eq $local} {
                set x [ledge_tap $track_y $mim_geometry $side]
                wire m2 0.4 $x_bank $track_y $x $track_y
            } elseif {$net eq $row_gate} {
                set x [dict get $geometry left]
                wire m2 0.4 $x_bank $track_y $x $track_y $x [expr {$y - 1.1}]
                via via1 $x [expr {$y - 1.1}]
            } else {
                set x [tap trunk $side $net $track_y]
                wire m2 0.4 [dict get $result [expr {$side < 0 ? "x1" : "x2"}]] $track_y $x $track_y
            }
        }
        spine_drop [expr {$side * $spine_x}] $mim_geometry
        set row_tracks($side) [dict get $result tracks]
    }
    if {![dict exists $row_tracks(-1) $row_gate]} {
        set x [dict get $geometry left]
        set trunk [tap trunk -1 $row_gate [expr {$y - 1.1}]]
        via via1 $x [expr {$y - 1.1}]
        wire m2 0.4 $x [expr {$y - 1.1}] $trunk [expr {$y - 1.1}]
    }
    set top [expr {max($y + $plate_half, $y0 + $row_segment + 4.16, $y + 3.3)}]
    lappend row_y $y
    set cursor [expr {$top + 1.0}]
}

# fixed tank capacitance, bottom plates to the vss rail on the centre line
set rail_half 1.5
set fixed_size [mim_size xfixedp]
set fixed_y [expr {$cursor + ($fixed_size + 0.4) / 2.0}]
foreach {side name facing} {-1 xfixedp east 1 xfixedn west} {
    set geometry [mim $name [expr {$side * $spine_x}] $fixed_y $facing]
    spine_drop [expr {$side * $spine_x}] $geometry
    lassign [dict get $geometry strip] x1 y1 x2 y2
    rect m4 [expr {$side < 0 ? $x1 : $x2}] [expr {$fixed_y - 1.0}] [expr {$side * $rail_half}] [expr {$fixed_y + 1.0}]
}
set cursor [expr {$fixed_y + ($fixed_size + 0.4) / 2.0 + 1.6}]

# series coupling to the outputs, bottom plates facing north towards the shunt mims
# the tank load crosses the centre line between them
set series_size [mim_size xseriesp]
set series_y [expr {$cursor + ($series_size + 1.86) / 2.0}]
foreach {side name} {-1 xseriesp 1 xseriesn} {
    set series($side) [mim $name [expr {$side * $spine_x}] $series_y north]
    spine_drop [expr {$side * $spine_x}] $series($side)
}
lassign [resistor xload] name near far load_width load_length
device [poly_resistor $load_width] xload [list w $load_width l $load_length nx 1 guard 0] 0 $series_y 0 90
foreach side {-1 1} {
    set x [expr {$side * ($load_length / 2.0 + 1.0)}]
    stack m1 m5 $x $series_y 0 0
    rect via4 [expr {$x - 0.59}] [expr {$series_y - 0.59}] [expr {$x + 0.59}] [expr {$series_y + 0.59}]
    rect m5 $x [expr {$series_y - 0.8}] [expr {$side * $spine_x}] [expr {$series_y + 0.8}]
}
set cursor [expr {$series_y + ($series_size + 1.86) / 2.0 + 1.5}]

# low-gain shunt, one row on the centre line between the two shunt mims
# the p switch takes the fingers west of the centre strip and the n switch those
# east of it. Sources rise from the upper band to the vss rail, and each
# switch's drains leave on its own piece of the lower band to its mim
set shunt_size [mim_size xshuntp]
set shunt_y [expr {$cursor + ($shunt_size + 0.4) / 2.0}]
set shunt_nf [expr {2 * $shunt_fingers}]
device sky130_fd_pr__nfet_01v8 xswitchlg [list w $shunt_finger_width l 0.15 nf $shunt_nf guard 0] 0 $shunt_y
set first [strip_x 0 $shunt_nf 0]
set last [strip_x 0 $shunt_nf $shunt_nf]
lassign [gate_ring 0 $shunt_y $shunt_nf $shunt_finger_width] lg_left lg_right
set exit [expr {$lg_right + 1.45}]
set split [expr {[strip_x 0 $shunt_nf [expr {$shunt_fingers - 1}]] + 0.2}]
rect m2 [expr {$first - 0.2}] [expr {$shunt_y + 0.3}] [expr {$last + 0.2}] [expr {$shunt_y + 1.9}]
rect m2 [expr {-$exit - 0.2}] [expr {$shunt_y - 1.9}] $split [expr {$shunt_y - 0.3}]
rect m2 [expr {-$split}] [expr {$shunt_y - 1.9}] [expr {$exit + 0.2}] [expr {$shunt_y - 0.3}]
for {set j 0} {$j <= $shunt_nf} {incr j} {
    strip_via [strip_x 0 $shunt_nf $j] [expr {$j % 2 == 0 ? $shunt_y + 1.1 : $shunt_y - 1.1}]
}
stack m2 m4 0 [expr {$shunt_y + 1.1}]
set ring_reach [expr {$shunt_finger_width / 2.0 + 1.3}]
tap_ring [expr {$lg_left - 1.1}] [expr {$shunt_y - $ring_reach}] [expr {$lg_right + 1.1}] [expr {$shunt_y + $ring_reach}]
stack m1 m4 0 [expr {$shunt_y + $ring_reach - 0.25}]
set inner [expr {$exit + 0.9}]
set long [expr {$shunt_size + 1.86}]
set shunt [dict create \
    west [mim xshuntp [expr {-$inner - $long / 2.0}] $shunt_y east] \
    east [mim xshuntn [expr {$inner + $long / 2.0}] $shunt_y west]]
foreach side {-1 1} {
    via via2 [expr {$side * $exit}] [expr {$shunt_y - 1.1}] 0.28 1.2
    rect m3 [expr {$side * $exit}] [expr {$shunt_y - 1.7}] [expr {$side * ($inner + 0.1)}] [expr {$shunt_y - 0.5}]
}
foreach side {-1 1} {
    set geometry [dict get $shunt [expr {$side < 0 ? "west" : "east"}]]
    lassign [dict get $geometry top] tx1 ty1 tx2 ty2
    lassign [dict get $series($side) strip] sx1 sy1 sx2 sy2
    rect m4 [expr {$side * $spine_x - 5.0}] $sy1 [expr {$side * $spine_x + 5.0}] [expr {$ty1 + 0.5}]
}
set core_top [expr {$shunt_y + ($shunt_size + 0.4) / 2.0 + 4.0}]

# tank spines and the vss rail on the centre line
foreach side {-1 1} {
    set x [expr {$side * $spine_x}]
    rect m5 [expr {$x - $spine_width / 2.0}] [expr {$cascode_y + 0.3}] [expr {$x + $spine_width / 2.0}] $core_top
}
rect m4 -$rail_half [expr {$cascode_ring_top - 0.5}] $rail_half [expr {$shunt_y + $ring_reach}]
stack m1 m4 0 [expr {$cascode_ring_top - 0.25}]

# side columns: feedback, decoupling and the switch bias, outside the tank rows
set column_edge 44.3
set edge_left {vss -78.0 vdd -79.0}
set edge_right {vss 78.0 band0 79.0 band1 80.0 lowgain 81.0 iref_b 82.0}
set core_left -82.5
set core_right 82.5

set input(-1) [column_mim xcbp -1 east 6.0]
set input(1) [column_mim xcbn 1 west 6.0]
set cbias [column_mim xcbias -1 west 38.6]
set ccas [column_mim xccas 1 east 52.5]
set csw [column_mim xcsw -1 west 70.6]

# input nets: pair straps, Cb bottom plate, Rb and the pin, on metal4
foreach {side net} {-1 inp 1 inn} {
    set x [expr {$side * $join_x}]
    via via3 $x $pair_y 0.32 0.32
    lassign [dict get $input($side) strip] sx1 sy1 sx2 sy2
    rect m4 $x [expr {$pair_y - 0.6}] [expr {($sx1 + $sx2) / 2.0}] [expr {$pair_y + 0.6}]
    set rb [bank [list xrb[string index $net 2]] [expr {$side * 38.9}] 5.2 $side 5]
    set track [dict get $rb tracks $net]
    set xs [expr {$side < 0 ? [dict get $rb x1] + 0.3 : [dict get $rb x2] - 0.3}]
    wire m2 0.4 $xs $track $xs [expr {$track + 1.0}]
    stack m2 m4 $xs [expr {$track + 1.0}]
    wire m4 0.6 $xs [expr {$track + 1.0}] $xs $pair_y
    set xi [expr {$side < 0 ? [dict get $rb x2] - 0.3 : [dict get $rb x1] + 0.3}]
    via via2 $xi [dict get $rb tracks iref_a]
    pin $net m4 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] $pair_y
}

# feedback resistors, tank at the top end and Cb at the bottom end, both on metal5
lassign [resistor xrfp] name near far feedback_width feedback_length
set feedback_x 42.3
set feedback_y [expr {$cascode_drain_y + 1.08 - $feedback_length - 4.16}]
foreach {side net} {-1 tankp 1 tankn} {
    set x [expr {$side * $feedback_x}]
    set height [expr {$feedback_length + 4.16}]
    device [poly_resistor $feedback_width] xrf[string index $net 4] \
        [list w $feedback_width l $feedback_length nx 1 guard 0] $x [expr {$feedback_y + $height / 2.0}]
    set top_y [expr {$feedback_y + $height - 1.08}]
    set bottom_y [expr {$feedback_y + 1.08}]
    foreach y [list $top_y $bottom_y] {
        stack m1 m5 $x $y
    }
    rect m5 $x [expr {$cascode_y + 0.3}] [expr {$side * $spine_x}] [expr {$cascode_y + 1.9}]
    lassign [dict get $input($side) top] tx1 ty1 tx2 ty2
    set drop [expr {$side < 0 ? $tx2 - 3.0 : $tx1 + 3.0}]
    rect m5 $x [expr {$bottom_y - 0.8}] [expr {$drop - $side * 0.8}] [expr {$bottom_y + 0.8}]
    via via4 $drop $bottom_y
}

# replica gate and Rb bias bus below the pair, and the iref_a pin
rect m3 -43.85 [expr {$iref_bus_y - 0.25}] 43.0 [expr {$iref_bus_y + 0.25}]
wire m3 0.4 $iref_down_x [expr {$pair_y - $escape_y}] $iref_down_x 0
pin iref_a m3 [expr {$iref_down_x - 0.2}] 0 [expr {$iref_down_x + 0.2}] 1.0
set iref_riser_x -43.6
lassign [dict get $cbias top] tx1 ty1 tx2 ty2
set riser_top [expr {[lindex [dict get $cbias plate] 1] - 1.4}]
wire m3 0.5 $iref_riser_x $iref_bus_y $iref_riser_x $riser_top
via via3 $iref_riser_x $riser_top 0.32 0.32
wire m4 0.5 $iref_riser_x $riser_top [expr {$tx2 - 4.0}] $riser_top [expr {$tx2 - 4.0}] [expr {$ty1 + 1.0}]

# vcas leg: diode, its resistors and the decoupling mim, beside the cascode row
set vcas_riser_x 36.0
set leg [bank {xrcas xrcasf} 46.0 41.5 1 6]
set mcas_x 53.0
set mcas_y 45.0
nfet xmcas [fingers xmcas] $mcas_x $mcas_y
tap_ring [expr {$mcas_x - 1.6}] [expr {$mcas_y - 3.75}] [expr {$mcas_x + 1.6}] [expr {$mcas_y + 3.75}]
set mcas_drain [strip_x $mcas_x 1 0]
set mcas_source [strip_x $mcas_x 1 1]
strip_via $mcas_drain [expr {$mcas_y + 1.0}]
rect m1 [expr {$mcas_x - 0.13}] [expr {$mcas_y + $pad_inner}] [expr {$mcas_x + 0.13}] [expr {$mcas_y + 2.95}]
rect m1 [expr {$mcas_x - 0.145}] [expr {$mcas_y - $pad_outer - 0.2}] [expr {$mcas_x + 0.145}] [expr {$mcas_y - $pad_inner}]
via via1 $mcas_x [expr {$mcas_y + 2.76}]
wire m2 0.26 $mcas_drain [expr {$mcas_y + 1.0}] $mcas_drain [expr {$mcas_y + 2.76}] $mcas_x [expr {$mcas_y + 2.76}]
strip_via $mcas_source [expr {$mcas_y - 1.0}]
wire m2 0.26 $mcas_source [expr {$mcas_y - 1.0}] [expr {$mcas_x + 1.35}] [expr {$mcas_y - 1.0}]
via via1 [expr {$mcas_x + 1.35}] [expr {$mcas_y - 1.0}]
set vcasd_track [dict get $leg tracks vcasd]
wire m2 0.4 [dict get $leg x2] $vcasd_track [expr {$mcas_drain - 0.6}] $vcasd_track \
    [expr {$mcas_drain - 0.6}] [expr {$mcas_y + 1.0}] $mcas_drain [expr {$mcas_y + 1.0}]
set vcas_track [dict get $leg tracks vcas]
wire m2 0.4 $vcas_riser_x $vcas_track [dict get $leg x1] $vcas_track
via via2 $vcas_riser_x $vcas_track
wire m2 0.4 [expr {$cascode_x + 9.0}] $vcas_y $vcas_riser_x $vcas_y
via via2 $vcas_riser_x $vcas_y
lassign [dict get $ccas top] tx1 ty1 tx2 ty2
set ccas_y [expr {($ty1 + $ty2) / 2.0}]
wire m3 0.5 $vcas_riser_x $vcas_y $vcas_riser_x $ccas_y
via via3 $vcas_riser_x $ccas_y 0.32 0.32
rect m4 $vcas_riser_x [expr {$ccas_y - 0.5}] [expr {$tx1 + 1.0}] [expr {$ccas_y + 0.5}]
set iref_b_track [dict get $leg tracks iref_b]
wire m2 0.4 [dict get $leg x2] $iref_b_track [tap edge 1 iref_b $iref_b_track] $iref_b_track
wire m2 0.4 [expr {$mcas_x + 1.35}] [expr {$mcas_y - 1.0}] [tap edge 1 vss [expr {$mcas_y - 1.0}]] [expr {$mcas_y - 1.0}]

# switch bias, pull-downs, holds and the compensation gate divider, over the side columns
set dc_y0 [expr {[lindex [dict get $csw plate] 3] + 7.6}]
set dc_bank(-1) [bank {xbiaslgp xholdp xrswt xrswb xgatecompt xgatecompb} -44.0 $dc_y0 -1 25]
set dc_bank(1) [bank {xbiaslgn xholdn xpull0 xpull1 xgatelg xgatelgb} 44.0 $dc_y0 1 25]
set trunk_top [expr {$core_top - 0.6}]
set crossing {band0 band1 lowgain vsw gatecomp}
foreach {side trunks edges} [list -1 $trunk_left $edge_left 1 $trunk_right $edge_right] {
    set result $dc_bank($side)
    set inner_end [dict get $result [expr {$side < 0 ? "x2" : "x1"}]]
    set outer_end [dict get $result [expr {$side < 0 ? "x1" : "x2"}]]
    dict for {net y} [dict get $result tracks] {
        if {[dict exists $trunks $net]} {
            wire m2 0.4 $inner_end $y [tap trunk $side $net $y] $y
        }
        if {[dict exists $edges $net]} {
            wire m2 0.4 $outer_end $y [tap edge $side $net $y] $y
        }
    }

    # shunt node under its mim to the bank, and the output hold up to the output wire
    set shunt_net [expr {$side < 0 ? "shuntp" : "shuntn"}]
    set out_net [expr {$side < 0 ? "outp" : "outn"}]
    set geometry [dict get $shunt [expr {$side < 0 ? "west" : "east"}]]
    lassign [dict get $geometry plate] px1 py1 px2 py2
    set y [expr {$py1 + 0.35}]
    set x [ledge_tap $y $geometry $side]
    set turn [expr {$side * 43.5}]
    wire m2 0.4 $x $y $turn $y $turn [dict get $result tracks $shunt_net] [expr {$side * 44.2}] [dict get $result tracks $shunt_net]
    set hold_x [expr {$side * 45.6}]
    set hold_y [dict get $result tracks $out_net]
    stack m2 m4 $hold_x $hold_y
    lassign [dict get $geometry top] tx1 ty1 tx2 ty2
    set edge [expr {$side < 0 ? $core_left : $core_right}]
    wire m4 0.6 $hold_x $hold_y $hold_x $shunt_y
    rect m4 $edge [expr {$shunt_y - 0.5}] [expr {$side < 0 ? $tx1 + 1.0 : $tx2 - 1.0}] [expr {$shunt_y + 0.5}]
    pin $out_net m4 [expr {$side < 0 ? $edge : $edge - 0.6}] [expr {$shunt_y - 0.5}] [expr {$side < 0 ? $edge + 0.6 : $edge}] [expr {$shunt_y + 0.5}]
}

# low-gain switch gate to its divider, on metal2 east of the sources' band and
# down on metal3 past the shunt node
set gatelg_y [dict get $dc_bank(1) tracks gatelg]
via via1 $lg_right [expr {$shunt_y + 1.1}]
wire m2 0.4 $lg_right [expr {$shunt_y + 1.1}] 44.6 [expr {$shunt_y + 1.1}]
via via2 44.6 [expr {$shunt_y + 1.1}]
wire m3 0.4 44.6 [expr {$shunt_y + 1.1}] 44.6 $gatelg_y
via via2 44.6 $gatelg_y

# decoupling bottom plates to the vss edges, and the switch bias decoupling top plate
foreach {side geometry} [list -1 $cbias -1 $csw 1 $ccas] {
    lassign [dict get $geometry plate] px1 py1 px2 py2
    set y [expr {($py1 + $py2) / 2.0}]
    set x [dict get [expr {$side < 0 ? $edge_left : $edge_right}] vss]
    rect m3 [expr {$side < 0 ? $x : $px2 - 0.2}] [expr {$y - 1.0}] [expr {$side < 0 ? $px1 + 0.2 : $x}] [expr {$y + 1.0}]
    dict lappend edge_taps vss,$side $y
}
lassign [dict get $csw top] tx1 ty1 tx2 ty2
set csw_y [expr {($ty1 + $ty2) / 2.0}]
set x [dict get $trunk_left vsw]
via via3 $x $csw_y 0.32 0.32
rect m4 [expr {$tx2 - 1.0}] [expr {$csw_y - 0.5}] $x [expr {$csw_y + 0.5}]
dict lappend trunk_taps vsw,-1 $csw_y

# control lines from the right edge and the switch bias cross over the top
set bus_y {}
set i 0
foreach net $crossing {
    set y [expr {$trunk_top - 0.7 * $i}]
    dict set bus_y $net $y
    set west [dict get $trunk_left $net]
    if {[dict exists $edge_right $net]} {
        set east [dict get $edge_right $net]
        dict lappend edge_taps $net,1 $y
        via via2 $east $y
    } else {
        set east [dict get $trunk_right $net]
    }
    rect m2 [expr {$west - 0.25}] [expr {$y - 0.2}] [expr {$east + 0.25}] [expr {$y + 0.2}]
    via via2 $west $y
    if {[dict exists $trunk_right $net]} {
        via via2 [dict get $trunk_right $net] $y
        dict lappend trunk_taps $net,1 $y
    }
    dict lappend trunk_taps $net,-1 $y
    incr i
}

# control and bias trunks beside the tank rows, joined across the top
foreach {side trunks} [list -1 $trunk_left 1 $trunk_right] {
    dict for {net x} $trunks {
        set taps [lsort -real [dict get $trunk_taps $net,$side]]
        set high [lindex $taps end]
        wire m3 0.5 $x [lindex $taps 0] $x $high
    }
}

# edges: vss, vdd and the control pins run up from the bottom
foreach {side edges} [list -1 $edge_left 1 $edge_right] {
    dict for {net x} $edges {
        set taps [lsort -real [dict get $edge_taps $net,$side]]
        wire m3 0.5 $x 0 $x [lindex $taps end]
        if {$net ne "vss"} {
            pin $net m3 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 1.0
        }
    }
}

# vss along the bottom edge, tied to the pair's ring
set vss_x [dict get $edge_right vss]
rect m2 -$vss_x 0 $vss_x 0.8
foreach side {-1 1} {
    via via2 [expr {$side * $vss_x}] 0.4 0.28 0.4
}
foreach x {-30 -20 -10 10 20 30} {
    wire m1 0.5 $x 0.4 $x [expr {$ring_bottom + 0.25}]
    via via1 $x 0.4 0.26 0.4
}
pin vss m2 -5.0 0 5.0 0.8

# tank pins at the top of the spines
foreach {side net} {-1 tankp 1 tankn} {
    set x [expr {$side * $spine_x}]
    pin $net m5 [expr {$x - $spine_width / 2.0}] [expr {$core_top - 1.6}] [expr {$x + $spine_width / 2.0}] $core_top
}

# written under a draft name, which make renames once it is complete
select top cell
gds write $out_dir/rasband_core.draft.gds
quit -noprompt
