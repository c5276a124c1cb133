# Drawing helpers for the core cells

# Give every coordinate in microns, on the 5 nm internal grid

proc um {value} {
    return [format "%.3fum" $value]
}

proc grid {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Give via1 its extra metal1 along the shape it lands on (vertical for
# stripes, horizontal for gate pads) and extra metal2 all round.
proc via1 {x y {along v}} {
    if {$along eq "v"} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    square metal2 $x $y 0.32
    square via1 $x $y 0.26
}
proc via2 {x y} { square via2 $x $y 0.28 }
proc via3 {x y} { square via3 $x $y 0.32 }

proc port {name layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name center $layer
}

# Move an instance so that its origin lands on (x, y).
proc place {name x y} {
    select cell $name
    set bounds [box values]
    set width [expr {([lindex $bounds 2] - [lindex $bounds 0]) * 0.005}]
    set height [expr {([lindex $bounds 3] - [lindex $bounds 1]) * 0.005}]
    move to [um [expr {$x - $width / 2.0}]] [um [expr {$y - $height / 2.0}]]
    select clear
}

# Find a generated MOSFET's source or drain stripe and its gate fingers by
# index. Each script records the device's centre x, fingers nf and finger
# pitch in dev(NAME,x), dev(NAME,nf) and dev(NAME,pitch).
proc stripe {name index} {
    global dev
    return [expr {$dev($name,x) + ($index - $dev($name,nf) / 2.0) * $dev($name,pitch)}]
}

proc gate {name index} {
    global dev
    return [expr {$dev($name,x) + ($index - ($dev($name,nf) + 1) / 2.0) * $dev($name,pitch)}]
}

# Run a stripe down into the guard ring below it, for devices that record
# dev(NAME,bottom) and dev(NAME,ring_bottom).
proc source_to_ring {name index} {
    global dev
    set x [stripe $name $index]
    rect metal1 [expr {$x - 0.115}] [expr {$dev($name,ring_bottom) - 0.1}] \
        [expr {$x + 0.115}] $dev($name,bottom)
}

# Report the cell's size, check DRC and write the GDS. DRC is checked in the
# default style, because a check in the drc(full) style before gds write
# drops the RPM implant from the resistors. signoff runs the full rules on
# the GDS.
proc finish {cell} {
    select top cell
    set bounds [box values]
    puts [format "$cell: %.3f x %.3f um" \
        [expr {([lindex $bounds 2] - [lindex $bounds 0]) * 0.005}] \
        [expr {([lindex $bounds 3] - [lindex $bounds 1]) * 0.005}]]
    drc on
    drc check
    drc catchup
    units microns
    puts "$cell: Magic DRC errors [drc list count total]"
    foreach {why boxes} [drc listall why] {
        puts "  $why: [llength $boxes] at [lrange $boxes 0 1]"
    }
    puts "$cell: writing $cell.gds"
    gds write $cell
    quit -noprompt
}
