set work_dir [file normalize build/layout/extract]
set tech_file [file normalize build/layout/sky130A_mim.tech]
set gds_file [file normalize build/layout/rasband_core.gds]
set netlist [file normalize build/layout/rasband_core.draft.spice]
set schematic [file normalize spice/rasband_core.spice]

# the derived deck replaces the kit's one that the rc file loaded
tech load $tech_file
if {[tech file] ne $tech_file} {
    error "Magic did not load $tech_file"
}

file delete -force $work_dir
file mkdir $work_dir
cd $work_dir
drc off

# flat, as the sign-off extracts it, under the schematic's name
gds read $gds_file
if {[cellname list exists rasband_core] eq 0} {
    error "$gds_file holds no rasband_core"
}
cellname rename rasband_core rasband_drawn
load rasband_drawn
select top cell
flatten rasband_core
load rasband_core
select top cell

# capacitance only
extract do local
extract do capacitance
extract do coupling
extract no resistance
extract no length
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice scale off
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o rasband_core.spice

# ports in the schematic's order
proc subckt_ports {lines} {
    set words {}
    set inside 0
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+rasband_core\s} $line]} {
            set inside 1
            set words [lrange $line 2 end]
        } elseif {$inside && [string match +* $line]} {
            lappend words {*}[string range $line 1 end]
        } elseif {$inside} {
            break
        }
    }
    return $words
}

set handle [open $schematic]
set order [subckt_ports [split [read $handle] \n]]
close $handle
set handle [open rasband_core.spice]
set lines [split [read $handle] \n]
close $handle
set found [subckt_ports $lines]
if {[lsort $found] ne [lsort $order]} {
    error "extracted ports ($found) are not the schematic's ($order)"
}

set text {}
set inside 0
foreach line $lines {
    if {[regexp -nocase {^\.subckt\s+rasband_core\s} $line]} {
        set inside 1
        lappend text ".subckt rasband_core $order"
    } elseif {$inside && [string match +* $line]} {
        continue
    } else {
        set inside 0
        lappend text $line
    }
}

# a draft, which make renames once it is complete
set handle [open $netlist w]
puts -nonewline $handle [join $text \n]
close $handle
quit -noprompt
