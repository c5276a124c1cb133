# Preamplifier OTA layout

drc off
units internal
snap internal
cellname rename (UNNAMED) preamp_ota
load preamp_ota
box values 0 0 0 0

# Load the drawing helpers
source [file join [file dirname [info script]] shapes.tcl]

# Describe the generated MOSFET geometry. Fingers sit on a pitch of l + 0.29.
# Gate pads start a fixed distance past the diffusion, and the guard ring
# centre line lies a fixed distance past the diffusion on a side with pads
# and a shorter one on a side without. A device with pads on one side only
# is drawn shifted away from them.
array set kit {
    nfet,pad 0.16  nfet,both 0.785 nfet,one 0.63  nfet,shift 0.155
    pfet,pad 0.205 pfet,both 0.83  pfet,one 0.655 pfet,shift 0.18
}
set ring_side 0.57

# Generate a MOSFET, place its origin on (x, y) and record its geometry.
# The pads argument is both, top or bottom.
proc device {name model l w nf pads x y} {
    global dev kit ring_side
    set kind [string range $model 0 3]
    set topc [expr {$pads ne "bottom"}]
    set botc [expr {$pads ne "top"}]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf \
        topc $topc botc $botc guard 1 viagt 100 viagb 100
    place $name $x $y

    set shift 0.0
    if {$pads eq "top"} { set shift [expr {-$kit($kind,shift)}] }
    if {$pads eq "bottom"} { set shift $kit($kind,shift) }
    set ring [expr {$w / 2.0 + ($pads eq "both" ? $kit($kind,both) : $kit($kind,one))}]
    set pitch [expr {$l + 0.29}]
    set dev($name,x) $x
    set dev($name,nf) $nf
    set dev($name,l) $l
    set dev($name,pitch) $pitch
    set dev($name,pads) $pads
    set dev($name,top) [expr {$y + $shift + $w / 2.0}]
    set dev($name,bottom) [expr {$y + $shift - $w / 2.0}]
    set dev($name,middle) [expr {$y + $shift}]
    set dev($name,pad,top) [expr {$dev($name,top) + $kit($kind,pad) + 0.115}]
    set dev($name,pad,bottom) [expr {$dev($name,bottom) - $kit($kind,pad) - 0.115}]
    set dev($name,ring,top) [expr {$y + $ring}]
    set dev($name,ring,bottom) [expr {$y - $ring}]
    set dev($name,ring,left) [expr {$x - $nf * $pitch / 2.0 - $ring_side}]
    set dev($name,ring,right) [expr {$x + $nf * $pitch / 2.0 + $ring_side}]
}

# Find the half width of a device's guard ring, centre line to centre line.
proc ring_width {l nf} {
    global ring_side
    return [expr {$nf * ($l + 0.29) / 2.0 + $ring_side}]
}

# Find the half height of a device's guard ring.
proc ring_height {kind w pads} {
    global kit
    return [expr {$w / 2.0 + ($pads eq "both" ? $kit($kind,both) : $kit($kind,one))}]
}

# Join the gate pads of fingers first..last on one side into a bar.
proc bar {name first last side} {
    global dev
    set half [expr {$dev($name,l) / 2.0 - 0.02}]
    set y $dev($name,pad,$side)
    rect metal1 [expr {[gate $name $first] - $half}] [expr {$y - 0.115}] \
        [expr {[gate $name $last] + $half}] [expr {$y + 0.115}]
}

# Tie an end gate to the outer stripe beside it through its pad on one side.
# The dummy then has drain, gate and source on one net, so LVS drops it.
proc tie_outer {name index side} {
    global dev
    set x [gate $name $index]
    if {$index == 1} {
        set edge [expr {[stripe $name 0] - 0.115}]
    } else {
        set edge [expr {[stripe $name $dev($name,nf)] + 0.115}]
    }
    if {$side eq "top"} {
        rect metal1 $edge [expr {$dev($name,top) - 0.3}] $x [expr {$dev($name,pad,top) + 0.015}]
    } else {
        rect metal1 $edge [expr {$dev($name,pad,bottom) - 0.015}] $x [expr {$dev($name,bottom) + 0.3}]
    }
}

# Run a stripe into the guard ring on the side without pads.
proc to_ring {name index} {
    global dev
    set x [stripe $name $index]
    if {$dev($name,pads) eq "top"} {
        rect metal1 [expr {$x - 0.115}] [expr {$dev($name,ring,bottom) - 0.1}] \
            [expr {$x + 0.115}] $dev($name,bottom)
    } else {
        rect metal1 [expr {$x - 0.115}] $dev($name,top) \
            [expr {$x + 0.115}] [expr {$dev($name,ring,top) + 0.1}]
    }
}

# Put a via1 on a gate pad.
proc pad_via {name index side} {
    global dev
    via1 [gate $name $index] $dev($name,pad,$side) h
}

# Draw a metal2 track from x1 to x2 and drop via1 onto the listed stripes.
proc track {name y width stripes x1 x2} {
    set half [expr {$width / 2.0}]
    rect metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    foreach index $stripes {
        via1 [stripe $name $index] $y
    }
}

# Draw a straight wire on one layer.
proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Step up from metal2 to metal3, and from metal3 to metal4, with landing
# pads large enough for the minimum area of metal3 and metal4.
proc up2 {x y} {
    square metal2 $x $y 0.4
    via2 $x $y
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

proc up3 {x y} {
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via3 $x $y
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# List the stripes of a device from first to last in steps.
proc stripes {first last {step 2}} {
    set result {}
    for {set index $first} {$index <= $last} {incr index $step} {
        lappend result $index
    }
    return $result
}

# Set the floorplan. The pair, the cascodes and the sinks share a left ring
# line. Rows of one kind share their guard rings with the row above. Devices
# side by side keep 0.6 um between ring centre lines, because the contact
# rows of two rings that meet end to end come closer than mcon spacing.
puts "preamp_ota: placing devices"
set x_left 2.0
set tail_w 23.5
set sink_w 21.88
set well_gap 1.0
set side_gap 0.6
set sink_pitch [expr {2 * [ring_height nfet $sink_w top]}]
set y_bias_top 10.2
set y_sink_bottom [expr {$y_bias_top + $side_gap}]
set y_sink_top [expr {$y_sink_bottom + 4 * $sink_pitch}]
set y_cascode [expr {$y_sink_top + $side_gap + [ring_height nfet 25 top]}]
set y_upper_ring [expr {$y_cascode + [ring_height nfet 25 top] + $well_gap}]
set y_load [expr {$y_upper_ring - $side_gap - [ring_height pfet 25 bottom]}]
set y2 [expr {$y_upper_ring + [ring_height pfet 25 both]}]
set y1 [expr {$y2 + 2 * [ring_height pfet 25 both]}]
set y_top_ring [expr {$y1 + [ring_height pfet 25 both]}]

set xp [expr {$x_left + [ring_width 0.5 122]}]
set xt [expr {$xp + [ring_width 0.5 122] + $side_gap + [ring_width 2 50]}]
set x_right [expr {$xt + [ring_width 2 50]}]
set x_vdd [expr {$x_right - 1.3}]

# Generate the input pair and the tail, two rows each side by side
device P1 pfet_01v8_lvt 0.5 25 122 both $xp $y1
device P2 pfet_01v8_lvt 0.5 25 122 both $xp $y2
device T1 pfet_01v8_lvt 2 $tail_w 50 both $xt $y1
device T2 pfet_01v8_lvt 2 $tail_w 50 both $xt $y2

# Strap the input pair. Each unit is two fingers around one drain, and
# the rows hold ABBA and BAAB so that both sides share one centroid. INN is
# taken from the pads that face the channel between the rows, and INP from
# the outer pads.
puts "preamp_ota: strapping the input pair"
set pattern(P1) {A B B A}
set pattern(P2) {B A A B}
set inn_side(P1) bottom
set inn_side(P2) top
set inp_side(P1) top
set inp_side(P2) bottom
set x_pair_end [expr {[stripe P1 122] + 0.3}]
foreach row {P1 P2} {
    tie_outer $row 1 top
    tie_outer $row 122 top
    set drains(A) {}
    set drains(B) {}
    for {set unit 0} {$unit < 60} {incr unit} {
        set side [lindex $pattern($row) [expr {$unit % 4}]]
        set drain [expr {2 + 2 * $unit}]
        lappend drains($side) $drain
        set pad_side [expr {$side eq "A" ? $inp_side($row) : $inn_side($row)}]
        bar $row $drain [expr {$drain + 1}] $pad_side
        via1 [stripe $row $drain] $dev($row,pad,$pad_side) h
    }
    set y $dev($row,middle)
    track $row $y 1.2 [concat 0 [stripes 1 121] 122] [expr {[stripe $row 0] - 0.3}] $xt
    set y_f1($row) [expr {$y + ($row eq "P1" ? 6.0 : -6.0)}]
    set y_f2($row) [expr {$y + ($row eq "P1" ? -6.0 : 6.0)}]
    track $row $y_f1($row) 0.8 $drains(A) [expr {[stripe $row 0] - 0.3}] $x_pair_end
    track $row $y_f2($row) 0.8 $drains(B) [expr {[stripe $row 0] - 0.3}] $x_pair_end
}

# Lay INN as one strip over the channel between the rows, from the left
# edge. The strip covers the VDD ring, which shields it from below.
set y_inn_low [expr {$dev(P2,pad,top) - 0.2}]
set y_inn_high [expr {$dev(P1,pad,bottom) + 0.2}]
set x_inn_end [expr {[stripe P2 121] + 0.3}]
rect metal2 0 $y_inn_low $x_inn_end $y_inn_high

# Run INP along the outer pads of both rows and join the two lines past the
# right end of the pair
set x_inp_join [expr {$dev(P1,ring,right) + 0.3}]
hwire metal2 $dev(P1,pad,top) 0 [expr {$x_inp_join + 0.3}] 0.4
hwire metal2 $dev(P2,pad,bottom) [expr {[stripe P2 0] - 0.3}] [expr {$x_inp_join + 0.3}] 0.4
up2 $x_inp_join $dev(P1,pad,top)
up2 $x_inp_join $dev(P2,pad,bottom)
vwire metal3 $x_inp_join $dev(P2,pad,bottom) $dev(P1,pad,top) 0.6

# Strap the tail
puts "preamp_ota: strapping the tail"
foreach row {T1 T2} {
    tie_outer $row 1 top
    tie_outer $row 50 top
    bar $row 2 49 top
    set y $dev($row,middle)
    foreach offset {-6.0 6.0} {
        track $row [expr {$y + $offset}] 0.8 [concat 0 [stripes 1 49] 50] \
            [expr {[stripe $row 0] - 0.3}] $x_right
    }
    track $row $y 1.2 [stripes 2 48] $xt [expr {[stripe $row 50] + 0.3}]
}

# Join the tail tracks of both rows
foreach x [list [expr {$xt - 45.0}] $xt [expr {$xt + 45.0}]] {
    up2 $x $y1
    up2 $x $y2
    vwire metal3 $x $y2 $y1 1.2
}

# Merge the wells of PMOS devices placed side by side
rect nwell [expr {$dev(P1,ring,right)}] [expr {$dev(P2,ring,bottom) - 0.265}] \
    [expr {$dev(T1,ring,left)}] [expr {$dev(P1,ring,top) + 0.265}]

# Fill the well across the tail rows. Their fingers are shorter than the
# pair's, so their rings stop short of the shared ring lines.
rect nwell [expr {$dev(T1,ring,left) - 0.265}] [expr {$dev(P2,ring,bottom) - 0.265}] \
    [expr {$dev(T1,ring,right) + 0.265}] [expr {$dev(P1,ring,top) + 0.265}]

# Place the cascode row: M24, M25, M24, then M28, M29, M28, the mirror, and
# M34, M2 and M4 of the bias section
puts "preamp_ota: placing the cascode row"
set x [expr {$x_left + [ring_width 1.5 14]}]
device CA1 nfet_01v8 1.5 25 14 top $x $y_cascode
set x [expr {$dev(CA1,ring,right) + $side_gap + [ring_width 1.5 26]}]
device CB nfet_01v8 1.5 25 26 top $x $y_cascode
set x [expr {$dev(CB,ring,right) + $side_gap + [ring_width 1.5 14]}]
device CA2 nfet_01v8 1.5 25 14 top $x $y_cascode

set x [expr {$dev(CA2,ring,right) + 2 * $side_gap + [ring_width 0.5 6]}]
device QA1 pfet_01v8 0.5 25 6 bottom $x $y_load
set x [expr {$dev(QA1,ring,right) + $side_gap + [ring_width 0.5 10]}]
device QB pfet_01v8 0.5 25 10 bottom $x $y_load
set x [expr {$dev(QB,ring,right) + $side_gap + [ring_width 0.5 6]}]
device QA2 pfet_01v8 0.5 25 6 bottom $x $y_load
set x [expr {$dev(QA2,ring,right) + $side_gap + [ring_width 1 34]}]
device MM pfet_01v8 1 25 34 bottom $x $y_load

set y_bias_ring [expr {$y_upper_ring - $well_gap}]
set x [expr {$dev(MM,ring,right) + 2 * $side_gap + [ring_width 1 6]}]
device M34 nfet_01v8_lvt 1 24 6 bottom $x [expr {$y_bias_ring - [ring_height nfet 24 bottom]}]
set x [expr {$dev(M34,ring,right) + $side_gap + [ring_width 1.5 8]}]
device M2 nfet_01v8_lvt 1.5 20 8 top $x [expr {$y_bias_ring - [ring_height nfet 20 top]}]
set x [expr {$dev(M2,ring,right) + $side_gap + [ring_width 1.5 8]}]
device M4 nfet_01v8_lvt 1.5 20 8 top $x [expr {$y_bias_ring - [ring_height nfet 20 top]}]

# Fill the PMOS well and tie the rings to their neighbours
rect nwell [expr {$dev(QA1,ring,left) - 0.265}] [expr {$dev(MM,ring,bottom) - 0.265}] \
    [expr {$dev(MM,ring,right) + 0.265}] [expr {$y_upper_ring + 0.265}]
rect metal1 [expr {$dev(QA1,ring,left)}] [expr {$dev(MM,ring,top) - 0.115}] \
    [expr {$dev(MM,ring,right)}] [expr {$y_upper_ring + 0.115}]
rect metal1 [expr {$dev(CA1,ring,left)}] [expr {$y_sink_top - 0.115}] \
    [expr {$dev(CA2,ring,right)}] [expr {$y_sink_top + $side_gap + 0.115}]
rect metal1 [expr {$dev(M34,ring,left)}] [expr {$y_sink_top - 0.115}] \
    [expr {$dev(M34,ring,right)}] [expr {$dev(M34,ring,bottom) + 0.115}]
foreach name {M2 M4} {
    foreach x [list [expr {$dev($name,ring,left) + 1.0}] [expr {$dev($name,ring,right) - 1.0}]] {
        rect metal1 [expr {$x - 0.5}] [expr {$y_sink_top - 0.115}] \
            [expr {$x + 0.5}] [expr {$dev($name,ring,bottom) + 0.115}]
    }
}

# Set the cascode row tracks inside both diffusions
set y_out [expr {$y_sink_top + 4.0}]
set y_d1 [expr {$y_sink_top + 8.5}]
set y_b [expr {$y_sink_top + 14.0}]
set y_a [expr {$y_sink_top + 19.5}]

# Strap the NMOS cascodes
puts "preamp_ota: strapping the cascode row"
foreach name {CA1 CB CA2} {
    set nf $dev($name,nf)
    tie_outer $name 1 top
    tie_outer $name $nf top
    bar $name 2 [expr {$nf - 1}] top
    foreach index [stripes 2 [expr {$nf - 1}] 4] {
        pad_via $name $index top
    }
}
set x1 [expr {[stripe CA1 0] - 0.3}]
set x2 [expr {[stripe CA2 14] + 0.3}]
foreach name {CA1 CA2} {
    track $name $y_a 0.8 [concat 0 [stripes 1 13] 14] $x1 $x2
    track $name $y_d1 0.6 [stripes 2 12] $x1 [expr {[stripe MM 3] + 0.3}]
}
track CB $y_b 0.8 [concat 0 [stripes 1 25] 26] $x1 $x2
track CB $y_out 0.6 [stripes 2 24] 0 [expr {[stripe QB 10] + 0.3}]
set y_vcn_line $dev(CA1,pad,top)
set x_vcn [expr {$dev(CA2,ring,right) - 0.3}]
hwire metal2 $y_vcn_line $x1 [expr {$x_vcn + 0.2}] 0.4

# Strap the PMOS cascodes
foreach name {QA1 QB QA2} {
    set nf $dev($name,nf)
    tie_outer $name 1 bottom
    tie_outer $name $nf bottom
    bar $name 2 [expr {$nf - 1}] bottom
    pad_via $name 2 bottom
    pad_via $name [expr {$nf - 1}] bottom
}
set x_load_left [expr {[stripe QA1 0] - 0.3}]
set x_load_right [expr {[stripe MM 34] + 0.3}]
foreach name {QA1 QA2} {
    track $name $y_a 0.8 {0 1 3 5 6} $x_load_left $x_load_right
    track $name $y_d1 0.6 {2 4} $x_load_left [expr {[stripe QA2 6] + 0.3}]
}
track QB $y_b 0.8 [concat 0 [stripes 1 9] 10] $x_load_left $x_load_right
track QB $y_out 0.6 {2 4 6 8} $x_load_left [expr {[stripe QB 10] + 0.3}]
set y_vcp_line $dev(QA1,pad,bottom)
hwire metal2 $y_vcp_line [expr {[gate QA1 2] - 0.3}] [expr {[gate QA2 5] + 0.3}] 0.4

# Strap the mirror in ABBA units
set pattern(MM) {A B B A}
set drains(A) {}
set drains(B) {}
for {set unit 0} {$unit < 16} {incr unit} {
    lappend drains([lindex $pattern(MM) [expr {$unit % 4}]]) [expr {2 + 2 * $unit}]
}
foreach index [concat 0 [stripes 1 33] 34] {
    to_ring MM $index
}
tie_outer MM 1 bottom
tie_outer MM 34 bottom
bar MM 2 33 bottom
track MM $y_a 0.8 $drains(A) $x_load_left $x_load_right
track MM $y_b 0.8 $drains(B) $x_load_left $x_load_right
set x_d1_jog [gate MM 3]
pad_via MM 3 bottom
up2 $x_d1_jog $dev(MM,pad,bottom)
up2 $x_d1_jog $y_d1
vwire metal3 $x_d1_jog $dev(MM,pad,bottom) $y_d1 0.6

# Strap M34, M2 and M4
set x_ib [expr {[stripe M4 0] + 0.6}]
set x_ref [expr {$dev(M34,ring,right) - 2.2}]
set x_nb [expr {([stripe M2 2] + [stripe M2 3]) / 2.0}]
set x_pt [expr {$x_right - 6.5}]
set x_nt [expr {$x_pt - 1.3}]
tie_outer M34 1 bottom
tie_outer M34 6 bottom
bar M34 2 5 bottom
pad_via M34 2 bottom
pad_via M34 5 bottom
hwire metal2 $dev(M34,pad,bottom) [expr {[gate M34 2] - 0.3}] [expr {$x_ib + 0.3}] 0.4
set y_m34_source [expr {$y_sink_top + 8.0}]
set y_m34_drain [expr {$y_sink_top + 12.0}]
track M34 $y_m34_source 0.4 {0 1 3 5 6} [expr {[stripe M34 0] - 0.3}] [expr {[stripe M34 6] + 0.3}]
track M34 $y_m34_drain 0.4 {2 4} [expr {[stripe M34 0] - 0.3}] [expr {[stripe M34 6] + 0.3}]
set y_m2_source [expr {$y_sink_top + 10.0}]
set y_m2_drain [expr {$y_sink_top + 14.0}]
set y_m4_source [expr {$y_sink_top + 18.0}]
set y_m4_drain [expr {$y_sink_top + 22.0}]
foreach {name y_source y_drain} [list M2 $y_m2_source $y_m2_drain M4 $y_m4_source $y_m4_drain] {
    tie_outer $name 1 top
    tie_outer $name 8 top
    bar $name 2 7 top
    pad_via $name 2 top
    pad_via $name 7 top
    track $name $y_source 0.4 {0 1 3 5 7 8} [expr {[stripe $name 0] - 0.3}] [expr {[stripe $name 8] + 0.3}]
    track $name $y_drain 0.4 {2 4 6} [expr {[stripe $name 0] - 0.3}] [expr {[stripe $name 8] + 0.3}]
}
hwire metal2 $y_m2_drain [stripe M2 8] [expr {$x_ib + 0.3}] 0.4
set y_ref_line $dev(M2,pad,top)
hwire metal2 $y_ref_line [expr {$x_ref - 0.3}] [expr {[gate M4 7] + 0.8}] 0.4

# Place the folding sinks in four rows on a shared ring line. Units of two
# fingers alternate between f1 and f2, and the middle rows start with the
# other side, so that both sides share one centroid.
puts "preamp_ota: placing the folding sinks"
set xs [expr {$x_left + [ring_width 3 62]}]
set pattern(S1) {A B}
set pattern(S2) {B A}
set pattern(S3) {B A}
set pattern(S4) {A B}
for {set row 1} {$row <= 4} {incr row} {
    set name S$row
    set y [expr {$y_sink_top - ($row - 0.5) * $sink_pitch}]
    device $name nfet_01v8 3 $sink_w 62 top $xs $y
    foreach index [concat 0 [stripes 1 61] 62] {
        to_ring $name $index
    }
    tie_outer $name 1 top
    tie_outer $name 62 top
    bar $name 2 61 top
    set drains(A) {}
    set drains(B) {}
    for {set unit 0} {$unit < 30} {incr unit} {
        lappend drains([lindex $pattern($name) [expr {$unit % 2}]]) [expr {2 + 2 * $unit}]
    }
    set middle $dev($name,middle)
    set x1 [expr {[stripe $name 0] - 0.3}]
    set x2 [expr {[stripe $name 62] + 0.3}]
    set y_sink_a($name) [expr {$middle + 2.75}]
    set y_sink_b($name) [expr {$middle - 2.75}]
    track $name $y_sink_a($name) 0.8 $drains(A) $x1 $x2
    track $name $y_sink_b($name) 0.8 $drains(B) $x1 $x2
    foreach offset {-8.0 8.0} {
        track $name [expr {$middle + $offset}] 1.0 [concat 0 [stripes 1 61] 62] 0 $x2
    }
}

# Join the sink gate bars up to M34
set x_sink_gate [gate S1 53]
for {set row 1} {$row <= 4} {incr row} {
    pad_via S$row 53 top
    up2 $x_sink_gate $dev(S$row,pad,top)
}
up2 $x_sink_gate $y_m34_source
vwire metal3 $x_sink_gate [expr {$dev(S4,pad,top) - 0.3}] [expr {$y_m34_source + 0.3}] 0.6

# Run the f1 and f2 trunks down to the sinks
puts "preamp_ota: running trunks"
set net_order {b a b a a b a b}
for {set index 0} {$index < 8} {incr index} {
    set x [expr {$xp - 42.0 + 12.0 * $index}]
    set net [lindex $net_order $index]
    set ys {}
    if {$net eq "a"} {
        lappend ys $y_f1(P1) $y_f1(P2) $y_a
    } else {
        lappend ys $y_f2(P1) $y_f2(P2) $y_b
    }
    for {set row 1} {$row <= 4} {incr row} {
        lappend ys [expr {$net eq "a" ? $y_sink_a(S$row) : $y_sink_b(S$row)}]
    }
    foreach y $ys {
        up2 $x $y
    }
    vwire metal3 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}] 1.2
}

# Place the bias strip under the sinks
puts "preamp_ota: placing the bias strip"
set x [expr {$x_left + [ring_width 3 44]}]
device R nfet_01v8 3 5 44 both $x [expr {$y_bias_top - [ring_height nfet 5 both]}]
set x [expr {$dev(R,ring,right) + $side_gap + [ring_width 1.5 4]}]
device M7 nfet_01v8 1.5 1.8 4 top $x [expr {$y_bias_top - [ring_height nfet 1.8 top]}]
set x [expr {$dev(M7,ring,right) + 2 * $side_gap + [ring_width 2 10]}]
device PB pfet_01v8_lvt 2 8 10 bottom $x \
    [expr {$y_sink_bottom - $well_gap - [ring_height pfet 8 bottom]}]
set x [expr {$dev(PB,ring,right) + $side_gap + [ring_width 0.5 1]}]
device M9 pfet_01v8 0.5 0.6 1 top $x 3.0
set x [expr {$dev(M9,ring,right) + 2 * $side_gap + [ring_width 1 6]}]
device M33 nfet_01v8_lvt 1 6 6 bottom $x [expr {$y_bias_top - [ring_height nfet 6 bottom]}]
rect nwell [expr {$dev(PB,ring,right)}] [expr {$dev(PB,ring,bottom) - 0.265}] \
    [expr {$dev(M9,ring,left)}] [expr {$dev(PB,ring,top) + 0.265}]

# Set the strip tracks
set y_strip_vss [expr {$y_bias_top - 1.285}]
set y_nb [expr {$y_bias_top - 2.285}]
set y_nt [expr {$y_bias_top - 3.285}]
set y_ref [expr {$y_bias_top - 4.285}]
set y_vcp_strip [expr {$y_bias_top - 5.285}]
set y_vcn_strip [expr {$y_bias_top - 6.9}]
set y_pt_strip [expr {$y_bias_top - 7.9}]
set y_vdd_strip [expr {$y_bias_top - 1.7}]
set x_strip_end [expr {$dev(R,ring,right) - 0.4}]

# Strap the reference row: M35, M1 and M3 in ABBA units, M35, M8. The end
# stripes reach the ring through the dummy pads, which carry VSS, because
# pads on both sides leave the sources no other way to the ring.
set units(R) {M35 M35 M35 M1 M3 M3 M1 M1 M3 M3 M1 M1 M3 M3 M1 M35 M35 M35 M8 M8 M8}
array set unit_net {M35 ref M1 nb M3 nt M8 vcp}
array set unit_side {M35 bottom M1 bottom M3 top M8 top}
foreach net {ref nb nt vcp} {
    set drains($net) {}
}
for {set unit 0} {$unit < 21} {incr unit} {
    set name [lindex $units(R) $unit]
    set drain [expr {2 + 2 * $unit}]
    lappend drains($unit_net($name)) $drain
    bar R $drain [expr {$drain + 1}] $unit_side($name)
    via1 [stripe R $drain] $dev(R,pad,$unit_side($name)) h
}
foreach {index edge} [list 1 [expr {[stripe R 0] - 0.115}] 44 [expr {[stripe R 44] + 0.115}]] {
    rect metal1 $edge [expr {$dev(R,top) - 0.7}] [gate R $index] [expr {$dev(R,ring,top) + 0.1}]
}
set x1 [expr {[stripe R 0] - 0.3}]
track R $y_strip_vss 0.4 [concat 0 [stripes 1 43] 44] $x1 [expr {[stripe R 44] + 0.3}]
foreach {net y} [list nb $y_nb nt $y_nt ref $y_ref vcp $y_vcp_strip] {
    track R $y 0.4 $drains($net) $x1 [expr {$x_strip_end + 0.3}]
    up2 $x_strip_end $y
}
hwire metal2 $dev(R,pad,top) $x1 [expr {[stripe R 44] + 0.3}] 0.4
hwire metal2 $dev(R,pad,bottom) $x1 [expr {[stripe R 44] + 0.3}] 0.4

# Close the M35 diode
set x_ref_jog [stripe R 4]
up2 $x_ref_jog $y_ref
up2 $x_ref_jog $dev(R,pad,bottom)
vwire metal3 $x_ref_jog $dev(R,pad,bottom) $y_ref 0.6

# Bring sink_gate down to the reference row
set x_sink_drop [gate S4 42]
pad_via S4 42 top
up2 $x_sink_drop $dev(S4,pad,top)
up2 $x_sink_drop $dev(R,pad,top)
vwire metal3 $x_sink_drop $dev(R,pad,top) $dev(S4,pad,top) 0.6

# Close the vcn diode
foreach index {0 1 3 4} {
    to_ring M7 $index
}
tie_outer M7 1 top
tie_outer M7 4 top
bar M7 2 3 top
set x_m7 [stripe M7 2]
rect metal1 [expr {$x_m7 - 0.115}] [expr {$dev(M7,top) - 0.1}] \
    [expr {$x_m7 + 0.115}] $dev(M7,pad,top)
via1 $x_m7 $dev(M7,middle)
vwire metal2 $x_m7 $y_vcn_strip $dev(M7,middle) 0.4
up2 $x_m7 $y_vcn_strip

# Strap M5 and M6 in ABBA units
foreach index {0 1 3 5 7 9 10} {
    to_ring PB $index
}
tie_outer PB 1 bottom
tie_outer PB 10 bottom
bar PB 2 9 bottom
track PB $y_pt_strip 0.4 {2 8} [expr {[stripe PB 0] - 0.3}] [expr {[stripe PB 10] + 0.3}]
track PB $y_vcn_strip 0.4 {4 6} [expr {[stripe PB 0] - 0.3}] [expr {[stripe PB 10] + 0.3}]
pad_via PB 2 bottom
vwire metal2 [gate PB 2] $dev(PB,pad,bottom) $y_pt_strip 0.3
set x_pb_vcn [gate PB 4]
up2 $x_pb_vcn $y_vcn_strip
set x_pb_pt [gate PB 9]
up2 $x_pb_pt $y_pt_strip

# Close the vcp diode and tie its ring to M5 and M6
to_ring M9 0
rect metal1 [gate M9 1] [expr {$dev(M9,top) - 0.3}] \
    [expr {[stripe M9 1] + 0.115}] [expr {$dev(M9,pad,top) + 0.015}]
set x_m9 [stripe M9 1]
via1 $x_m9 $dev(M9,middle)
vwire metal2 $x_m9 $dev(M9,middle) $y_vcp_strip 0.4
up2 $x_m9 $y_vcp_strip
set x_link [expr {$dev(M9,ring,left) + 0.15}]
rect metal1 [expr {$dev(PB,ring,right) - 0.2}] [expr {$dev(PB,ring,bottom) - 0.115}] \
    [expr {$x_link + 0.15}] [expr {$dev(PB,ring,bottom) + 0.115}]
rect metal1 [expr {$x_link - 0.15}] [expr {$dev(PB,ring,bottom) - 0.115}] \
    [expr {$x_link + 0.15}] [expr {$dev(M9,ring,bottom) + 0.115}]

# Strap M33
tie_outer M33 1 bottom
tie_outer M33 6 bottom
bar M33 2 5 bottom
pad_via M33 2 bottom
pad_via M33 5 bottom
track M33 $y_ref 0.4 {0 1 3 5 6} [expr {[stripe M33 0] - 0.3}] [expr {[stripe M33 6] + 0.3}]
track M33 $y_vdd_strip 0.4 {2 4} [expr {[stripe M33 0] - 0.3}] [expr {$x_vdd + 0.3}]
set y_ib_strip $dev(M33,pad,bottom)
hwire metal2 $y_ib_strip [expr {[gate M33 2] - 0.3}] [expr {$x_ib + 0.3}] 0.4

# Route the bias nets over the sinks
puts "preamp_ota: routing the bias nets"
hwire metal3 $y_nb [expr {$x_strip_end - 0.3}] [expr {$x_nb + 0.3}] 0.4
hwire metal3 $y_nt [expr {$x_strip_end - 0.3}] [expr {$x_nt + 0.3}] 0.4
hwire metal3 $y_ref [expr {$x_strip_end - 0.3}] [expr {[stripe M33 3] + 0.3}] 0.4
up2 [stripe M33 3] $y_ref
hwire metal3 $y_vcp_strip [expr {$x_strip_end - 0.3}] [expr {$x_m9 + 0.3}] 0.4
foreach {x y1 y2} [list \
    $x_nb $y_nb $y_m2_source \
    $x_nt $y_nt $y_m4_source \
    $x_ref $y_ref $y_ref_line \
    $x_ib $y_ib_strip $y_m2_drain] {
    up3 $x $y1
    up2 $x $y2
    up3 $x $y2
    vwire metal4 $x [expr {$y1 - 0.3}] [expr {$y2 + 0.3}] 0.6
}
up2 $x_ib $y_ib_strip
up2 $x_ib $dev(M34,pad,bottom)
up3 $x_ib $dev(M34,pad,bottom)
up2 $x_ref $y_m34_drain
up3 $x_ref $y_m34_drain

# Run vcn and vcp up to the cascode gates
hwire metal3 $y_vcn_strip [expr {$x_vcn - 0.3}] [expr {$x_pb_vcn + 0.3}] 0.4
up3 $x_vcn $y_vcn_strip
up2 $x_vcn $y_vcn_line
up3 $x_vcn $y_vcn_line
vwire metal4 $x_vcn [expr {$y_vcn_strip - 0.3}] [expr {$y_vcn_line + 0.3}] 0.6
set x_vcp [gate QB 4]
pad_via QB 4 bottom
up2 $x_vcp $y_vcp_strip
up3 $x_vcp $y_vcp_strip
up2 $x_vcp $y_vcp_line
up3 $x_vcp $y_vcp_line
vwire metal4 $x_vcp [expr {$y_vcp_strip - 0.3}] [expr {$y_vcp_line + 0.3}] 0.6

# Run pt up past M4 to the tail gates
hwire metal3 $y_pt_strip [expr {$x_pb_pt - 0.3}] [expr {$x_pt + 0.3}] 0.4
foreach row {T1 T2} {
    via1 $x_pt $dev($row,pad,top) h
    up2 $x_pt $dev($row,pad,top)
    up3 $x_pt $dev($row,pad,top)
}
foreach y [list $y_pt_strip $y_m4_drain] {
    up2 $x_pt $y
    up3 $x_pt $y
}
vwire metal4 $x_pt [expr {$y_pt_strip - 0.3}] [expr {$dev(T1,pad,top) + 0.3}] 0.6

# Put the IB capacitor over the fourth sink row, where the IB line crosses
# its top plate. The bottom plate reaches VSS through via2 beside the plate.
set x_cap [expr {$x_ib - 2.0}]
set y_cap [expr {$y_sink_bottom + 8.5}]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C1 w 15 l 15
place C1 $x_cap $y_cap
set y_cap_vss [expr {$dev(S4,middle) - 8.0}]
for {set dy -0.6} {$dy < 0.7} {set dy [expr {$dy + 0.6}]} {
    square metal2 [expr {$x_cap + 7.3}] [expr {$y_cap_vss + $dy}] 0.4
    via2 [expr {$x_cap + 7.3}] [expr {$y_cap_vss + $dy}]
}
vwire metal2 $x_ib 0 $y_ib_strip 0.4

# Tie the strip to VDD and VSS
set y_pb_ring $dev(PB,ring,top)
foreach index {2 4 6 8 10} {
    via1 [gate PB $index] $y_pb_ring h
}
hwire metal2 $y_pb_ring [expr {[stripe PB 0]}] [expr {$x_vdd + 0.3}] 0.4
up2 $x_vdd $y_pb_ring
up2 $x_vdd $y_vdd_strip
rect metal1 0 [expr {$y_bias_top - 0.115}] $x_right [expr {$y_sink_bottom + 0.115}]

# Tie the upper ring to the VDD trunk
puts "preamp_ota: drawing supplies"
hwire metal1 $y_upper_ring $dev(P2,ring,left) $x_right 0.23
set y_upper_strap [expr {$y_upper_ring - 0.3}]
hwire metal2 $y_upper_strap [expr {$dev(QA1,ring,left)}] [expr {$x_vdd + 1.0}] 1.0
for {set x [expr {$dev(QA1,ring,left) + 1.0}]} {$x < $dev(MM,ring,right) - 0.5} {set x [expr {$x + 2.0}]} {
    via1 $x $y_upper_strap h
}
foreach row {T1 T2} {
    foreach offset {-6.0 6.0} {
        up2 $x_vdd [expr {$dev($row,middle) + $offset}]
    }
}
up2 $x_vdd $y_upper_strap

# Run a VSS trunk down the left edge on metal2
vwire metal2 0.85 [expr {$y_bias_top - 0.1}] [expr {$dev(S1,middle) + 8.5}] 1.7
for {set x 0.4} {$x < 1.5} {set x [expr {$x + 0.45}]} {
    via1 $x [expr {($y_bias_top + $y_sink_bottom) / 2.0}] h
}

# Draw the VDD rail along the top ring
puts "preamp_ota: drawing rails"
set y_rail_top [expr {$y_top_ring + 1.2}]
rect metal1 0 [expr {$y_top_ring - 0.115}] $x_right $y_rail_top
rect metal2 0 [expr {$y_top_ring + 0.1}] $x_right $y_rail_top
rect metal3 0 [expr {$y_top_ring + 0.1}] $x_right $y_rail_top
for {set x 1.0} {$x < $x_right - 0.5} {set x [expr {$x + 2.0}]} {
    via1 $x [expr {$y_rail_top - 0.45}] h
    via2 $x [expr {$y_rail_top - 0.45}]
}
vwire metal3 $x_vdd [expr {$y_vdd_strip - 0.3}] $y_rail_top 2.0

# Label ports
port VDD metal2 0 [expr {$y_top_ring + 0.1}] 1.0 $y_rail_top
port INP metal2 0 [expr {$dev(P1,pad,top) - 0.2}] 0.3 [expr {$dev(P1,pad,top) + 0.2}]
port INN metal2 0 $y_inn_low 0.3 $y_inn_high
port OUT metal2 0 [expr {$y_out - 0.3}] 0.3 [expr {$y_out + 0.3}]
port VSS metal1 0 [expr {$y_bias_top}] 1.0 [expr {$y_sink_bottom}]
port IB metal2 [expr {$x_ib - 0.2}] 0 [expr {$x_ib + 0.2}] 0.3

# Report, check and write the cell
finish preamp_ota
