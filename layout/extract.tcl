# Merged extraction of a drawn cell

# Magic extracts every finger as its own transistor, so the preamplifier
# OTA alone comes out as about 790 devices and makes every channel bench
# several times slower. This extraction merges parallel fingers into one
# device with a multiplier and keeps every parasitic capacitor. Run it
# inside build/pex with CELL set to the cell's name.
set cell $env(CELL)

# Read the schematic's port order
proc schematic_ports {path cell} {
    set channel [open $path r]
    set text [string map [list "\n+" " "] [read $channel]]
    close $channel
    foreach line [split $text \n] {
        if {[lindex $line 0] eq ".subckt" && [lindex $line 1] eq $cell} {
            return [lrange $line 2 end]
        }
    }
    error "extract: no subcircuit $cell in $path"
}
set ports [schematic_ports ../$cell.spice $cell]

# Flatten the drawn cell
puts "extract: reading $cell"
drc off
gds read ../layout/$cell.gds
load $cell
flatten ${cell}_flat
load ${cell}_flat
box values 0 0 0 0

# Number the port labels in the schematic's order
set index 1
foreach port $ports {
    box values -7 -7 -7 -7
    findlabel $port
    if {[box values] eq {-7 -7 -7 -7}} {
        error "extract: no label $port in $cell"
    }
    port make $index
    incr index
}

# Extract with parallel fingers merged and every capacitor kept
puts "extract: extracting $cell"
extract all
ext2spice hierarchy off
ext2spice format ngspice
ext2spice merge conservative
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o ${cell}_magic.spice

# Give the subcircuit the cell's name. A merged device's multiplier becomes
# both m, which multiplies it, and the kit's mult, which scales its
# mismatch as one device of that total width.
set channel [open ${cell}_magic.spice r]
set text [read $channel]
close $channel
set text [string map [list "${cell}_flat" $cell] $text]
regsub -all {\sM=([0-9]+)\M} $text { mult=\1 m=\1} text
regsub -all {\s\$ \*\*FLOATING} $text {} text
set channel [open $cell.spice w]
puts -nonewline $channel "* $cell, extracted by Magic with parallel fingers merged (layout/extract.tcl)\n$text"
close $channel
puts "extract: wrote build/pex/$cell.spice"
quit -noprompt
