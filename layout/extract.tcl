# the cell comes from the environment, because Magic passes a script no arguments
set cell $env(CELL)
set work_dir [file normalize build/layout/extract_$cell]
set tech_file [file normalize build/layout/sky130A_mim.tech]
set gds_file [file normalize build/layout/$cell.gds]
set netlist [file normalize build/layout/$cell.draft.spice]
set schematic [file normalize spice/$cell.spice]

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
if {[cellname list exists $cell] eq 0} {
    error "$gds_file holds no $cell"
}
cellname rename $cell ${cell}_drawn
load ${cell}_drawn
select top cell
flatten $cell
load $cell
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
ext2spice -o $cell.spice

# ports in the schematic's order
proc subckt_ports {cell lines} {
    set words {}
    set inside 0
    foreach line $lines {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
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
set order [subckt_ports $cell [split [read $handle] \n]]
close $handle
set handle [open $cell.spice]
set lines [split [read $handle] \n]
close $handle
set found [subckt_ports $cell $lines]
if {[lsort $found] ne [lsort $order]} {
    error "extracted ports ($found) are not the schematic's ($order)"
}

set text {}
set inside 0
foreach line $lines {
    if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
        set inside 1
        lappend text ".subckt $cell $order"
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
