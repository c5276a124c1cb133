# Preamplifier feedback network layout

drc off
units internal
snap internal
cellname rename (UNNAMED) preamp_feedback
load preamp_feedback
box values 0 0 0 0

# Load the drawing helpers
source [file join [file dirname [info script]] shapes.tcl]

# Set the capacitor array grid. Every unit is 24.07 x 22.61 um of metal3
# with its bottom plate brought up to a metal4 strip on its east side. The
# column gap keeps unrelated metal3 1.34 um from each plate (capm.11), and
# the row gaps carry the metal4 buses.
set unit_w 24.07
set unit_h 22.61
set gap_x 1.4
set gap_y 2.4
set pitch_x [expr {$unit_w + $gap_x}]
set pitch_y [expr {$unit_h + $gap_y}]
set array_x 40.3
set array_y 0.0
set columns 5
set rows 9
set hg_column 2
set hg_row 4
set bus_half 0.3

# Describe the generated unit around its centre. The top plate contact
# covers only 2 % of the plate width, a 0.45 um metal4 strip down the
# middle, because Magic counts metal4 over the bottom plate as wiring
# capacitance on top of the MIM device: full cover adds 48 fF to each unit.
set top_cover 2
set m3_half_x 12.035
set m3_half_y 11.305
set top_left -0.955
set top_right -0.505
set top_half_y 10.91
set strip_left 11.535
set strip_right 12.015
set strip_half_y 11.245

proc column_x {column} {
    global array_x m3_half_x pitch_x
    return [expr {$array_x + $m3_half_x + $column * $pitch_x}]
}

proc row_y {row} {
    global array_y m3_half_y pitch_y
    return [expr {$array_y + $m3_half_y + $row * $pitch_y}]
}

proc gap_row_y {gap} {
    global pitch_y
    return [expr {[row_y $gap] + $pitch_y / 2.0}]
}

proc is_dummy {column row} {
    global columns rows
    return [expr {$column == 0 || $row == 0 || $column == $columns - 1 || $row == $rows - 1}]
}

proc is_high_gain {column row} {
    global hg_column hg_row
    return [expr {$column == $hg_column && $row == $hg_row}]
}

# Tell which net a unit's bottom plate is on
proc plate_net {column row} {
    if {[is_dummy $column $row]} { return dummy }
    if {[is_high_gain $column $row]} { return hg }
    return clg
}

# Fill the column gap between two units whose bottom plates share a net.
proc join_columns {column row} {
    global m3_half_x m3_half_y
    set y [row_y $row]
    rect metal3 [expr {[column_x $column] + $m3_half_x}] [expr {$y - $m3_half_y}] \
        [expr {[column_x [expr {$column + 1}]] - $m3_half_x}] [expr {$y + $m3_half_y}]
}

# Join two units across a row gap with a 3 um bridge east of the top
# plate tap, which keeps the bridge clear of the tap and short under the
# bus in that gap.
proc join_rows {column row} {
    global m3_half_y
    set x [column_x $column]
    rect metal3 [expr {$x + 5.0}] [expr {[row_y $row] + $m3_half_y}] \
        [expr {$x + 8.0}] [expr {[row_y [expr {$row + 1}]] - $m3_half_y}]
}

# Run a metal4 tap from a top plate into the bus in the gap above or below.
proc plate_tap {column row gap} {
    global top_half_y top_left top_right bus_half
    set x [column_x $column]
    set y [row_y $row]
    set bus [gap_row_y $gap]
    if {$bus > $y} {
        rect metal4 [expr {$x + $top_left}] [expr {$y + $top_half_y - 0.2}] \
            [expr {$x + $top_right}] [expr {$bus + $bus_half}]
    } else {
        rect metal4 [expr {$x + $top_left}] [expr {$bus - $bus_half}] \
            [expr {$x + $top_right}] [expr {$y - $top_half_y + 0.2}]
    }
}

# Describe the generated MOSFET geometry. Minimum-length devices with more
# than one finger keep gate pads on both sides at a 0.48 um pitch; every
# other device gets top pads only, which shifts it down in its ring.
proc mos {name device x y w l nf} {
    global dev
    set p [string match *pfet* $device]
    set two_sided [expr {$l < 0.2 && $nf > 1}]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name w $w l $l nf $nf \
        topc 1 botc $two_sided guard 1 viagt 100 viagb 100
    place $name $x $y
    set pitch [expr {$two_sided ? 0.48 : $l + 0.29}]
    set shift [expr {$two_sided ? 0 : ($p ? -0.18 : -0.155)}]
    set pad [expr {$p ? 0.205 : 0.16}]
    set ring [expr {$w / 2.0 + ($two_sided ? ($p ? 0.83 : 0.785) : ($p ? 0.655 : 0.63))}]
    set dev($name,x) $x
    set dev($name,nf) $nf
    set dev($name,pitch) $pitch
    set dev($name,pad_half) [expr {max(0.145, ($l - 0.02) / 2.0)}]
    set dev($name,bottom) [expr {$y + $shift - $w / 2.0}]
    set dev($name,top) [expr {$y + $shift + $w / 2.0}]
    set dev($name,middle) [expr {$y + $shift}]
    set dev($name,pad_low) [expr {$dev($name,top) + $pad}]
    set dev($name,pad_high) [expr {$dev($name,pad_low) + 0.23}]
    set dev($name,bar) [expr {$dev($name,pad_low) + 0.115}]
    set dev($name,bottom_pad_high) [expr {$dev($name,bottom) - $pad}]
    set dev($name,bottom_pad_low) [expr {$dev($name,bottom_pad_high) - 0.23}]
    set dev($name,bottom_bar) [expr {$dev($name,bottom_pad_high) - 0.115}]
    set dev($name,ring_top) [expr {$y + $ring}]
    set dev($name,ring_bottom) [expr {$y - $ring}]
    set dev($name,ring_half_x) [expr {$nf * $pitch / 2.0 + 0.57}]
}

# Join the gate pads of fingers first..last on one side into a bar. Two
# sided devices have top pads on even fingers and bottom pads on odd ones.
proc gate_bar {name first last {side top}} {
    global dev
    set half $dev($name,pad_half)
    if {$side eq "top"} {
        set y1 $dev($name,pad_low)
        set y2 $dev($name,pad_high)
    } else {
        set y1 $dev($name,bottom_pad_low)
        set y2 $dev($name,bottom_pad_high)
    }
    rect metal1 [expr {[gate $name $first] - $half}] $y1 [expr {[gate $name $last] + $half}] $y2
}

# Draw a metal2 track at height y from x1 to x2 and drop via1 onto stripes.
proc track {name y x1 x2 stripes} {
    hwire metal2 $y $x1 $x2
    foreach index $stripes {
        via1 [stripe $name $index] $y
    }
}

proc hwire {layer y x1 x2 {half 0.15}} {
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {half 0.15}} {
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Stack vias from metal2 up to metal3 or metal4 with landing pads.
proc up2 {x y} {
    square metal2 $x $y 0.4
    via2 $x $y
    square metal3 $x $y 0.6
}

proc up3 {x y} {
    up2 $x $y
    via3 $x $y
    square metal4 $x $y 0.6
}

# Tie a ring bar at (x, y) to a supply trunk along a metal2 line.
proc supply_tie {x y trunk_x} {
    via1 $x $y h
    hwire metal2 $y $trunk_x $x
    up2 $trunk_x $y
}

proc ring_tie {name side trunk_x} {
    global dev
    set y [expr {$side eq "top" ? $dev($name,ring_top) : $dev($name,ring_bottom)}]
    supply_tie [expr {$dev($name,x) - $dev($name,ring_half_x) + 0.35}] $y $trunk_x
}

# Describe the generated high-resistance poly resistor: segments on a
# 1.17 um pitch, each head 2.1 um of metal1, ring 0.595 um past the heads.
proc resistor {name x y l segments} {
    global res
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 $name l $l nx $segments \
        guard 1 viagt 100 viagb 100
    place $name $x $y
    set body [expr {($l - 0.16) / 2.0}]
    set res($name,x) $x
    set res($name,n) $segments
    set res($name,top_inner) [expr {$y + $body + 0.025}]
    set res($name,top_outer) [expr {$y + $body + 2.13}]
    set res($name,bottom_inner) [expr {$y - $body - 0.025}]
    set res($name,bottom_outer) [expr {$y - $body - 2.13}]
    set res($name,ring_top) [expr {$y + $body + 2.725}]
    set res($name,ring_bottom) [expr {$y - $body - 2.725}]
    set res($name,ring_half_x) [expr {($segments - 1) * 1.17 / 2.0 + 0.91}]
}

proc segment {name index} {
    global res
    return [expr {$res($name,x) + ($index - ($res($name,n) - 1) / 2.0) * 1.17}]
}

# Link two heads on one side with metal1, at their height.
proc head_link {name first last side} {
    global res
    if {$side eq "top"} {
        set y1 [expr {$res($name,top_inner) + 0.4}]
        set y2 [expr {$res($name,top_outer) - 0.4}]
    } else {
        set y1 [expr {$res($name,bottom_outer) + 0.4}]
        set y2 [expr {$res($name,bottom_inner) - 0.4}]
    }
    rect metal1 [segment $name $first] $y1 [segment $name $last] $y2
}

# Tie a head to the ring beyond it.
proc head_to_ring {name index side} {
    global res
    set x [segment $name $index]
    if {$side eq "top"} {
        rect metal1 [expr {$x - 0.295}] $res($name,top_outer) [expr {$x + 0.295}] \
            [expr {$res($name,ring_top) + 0.1}]
    } else {
        rect metal1 [expr {$x - 0.295}] [expr {$res($name,ring_bottom) - 0.1}] \
            [expr {$x + 0.295}] $res($name,bottom_outer)
    }
}

# Generate the array: Cf_HG in the centre, the twenty Cf_LG units around
# it and a ring of dummies
puts "preamp_feedback: placing the capacitor array"
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        switch [plate_net $column $row] {
            dummy { set name XD_${row}_$column }
            hg { set name XC1 }
            clg { set name XC2_${row}_$column }
        }
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 22.21 l 22.21 \
            ccov $top_cover
        place $name [column_x $column] [row_y $row]
    }
}

# Join the bottom plates that share a net: the Cf_LG units into clg and
# the dummies into one ring. The gaps under the PA bus are left open.
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set net [plate_net $column $row]
        if {$net eq "hg"} continue
        if {$column + 1 < $columns && [plate_net [expr {$column + 1}] $row] eq $net} {
            join_columns $column $row
        }
        if {$row + 1 < $rows && [plate_net $column [expr {$row + 1}]] eq $net} {
            if {$row == $hg_row && $column < $hg_column} continue
            join_rows $column $row
        }
    }
}

# Short each dummy's top plate to its bottom plate strip
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        if {![is_dummy $column $row]} continue
        set x [column_x $column]
        set y [row_y $row]
        rect metal4 [expr {$x + $top_right - 0.1}] [expr {$y - 0.5}] \
            [expr {$x + $strip_left + 0.1}] [expr {$y + 0.5}]
    }
}

# Tap the Cf_LG top plates onto the IN buses. Rows 1 and 2 share the bus
# in gap 1, rows 3 and 4 the bus in gap 3, rows 5 and 6 gap 5 and row 7
# gap 7. Gap 4 carries PA and gap 6 carries clg out of the array.
puts "preamp_feedback: wiring the capacitor array"
set in_gaps {1 3 5 7}
set spine_x [expr {$array_x - 1.5}]
array set tap_gap {1 1 2 1 3 3 4 3 5 5 6 5 7 7}
for {set row 1} {$row < $rows - 1} {incr row} {
    for {set column 1} {$column < $columns - 1} {incr column} {
        if {[is_high_gain $column $row]} continue
        plate_tap $column $row $tap_gap($row)
    }
}
set bus_end [expr {[column_x [expr {$columns - 2}]] + $top_right}]
foreach gap $in_gaps {
    set y [gap_row_y $gap]
    rect metal4 [expr {$spine_x - 0.3}] [expr {$y - $bus_half}] $bus_end [expr {$y + $bus_half}]
    via3 $spine_x $y
}
rect metal3 [expr {$spine_x - 0.3}] [expr {[gap_row_y 1] - $bus_half}] \
    [expr {$spine_x + 0.3}] [expr {[gap_row_y 7] + $bus_half}]

# Tie the Cf_HG bottom plate to IN through its own strip, and its top plate
# to the PA bus
set hg_x [column_x $hg_column]
set hg_y [row_y $hg_row]
set y_in [gap_row_y [expr {$hg_row - 1}]]
set y_pa [gap_row_y $hg_row]
set y_clg [gap_row_y 6]
rect metal4 [expr {$hg_x + $strip_left}] [expr {$y_in - $bus_half}] \
    [expr {$hg_x + $strip_right}] [expr {$hg_y - $strip_half_y + 0.1}]
plate_tap $hg_column $hg_row $hg_row

# Run PA and IN out to the west edge, PA along the gap above Cf_HG so that
# it crosses no bottom plate on its way
rect metal4 0 [expr {$y_pa - $bus_half}] [expr {$hg_x + $top_right}] [expr {$y_pa + $bus_half}]
rect metal4 0 [expr {$y_in - $bus_half}] $spine_x [expr {$y_in + $bus_half}]

# Set the metal3 trunks of the west strip
set vss_x 0.9
set vdd_x 2.5
set gain_trunk 4.6
set clg_trunk 12.2
set vs_trunk 15.9
set vx_trunk 17.0
set gain_n_trunk 17.6
set vp_trunk 22.35
set drive_trunk 25.5
set ls_trunk 28.7

# Place R_LS and Rf beside the array, below the PA bus: two segments each,
# interleaved ABBA between two dummies. Every segment carries its own two
# heads, so each is 105.04 um long for the 211.2 um of the schematic.
puts "preamp_feedback: placing R_LS and Rf"
resistor XR12 33.6 67.4 105.04 6
foreach index {0 5} {
    head_to_ring XR12 $index top
    head_to_ring XR12 $index bottom
}
head_link XR12 2 3 bottom
head_link XR12 3 4 top
set y_link [expr {$res(XR12,bottom_outer) + 0.95}]
via1 [segment XR12 1] $y_link
via1 [segment XR12 4] $y_link
hwire metal2 $y_link [expr {[segment XR12 1] - 0.15}] [expr {[segment XR12 4] + 0.15}]

# Take PA up to its bus, IN east to the spine and ls west to its trunk
set y_pa_via [expr {$res(XR12,top_outer) - 0.25}]
set y_in_via [expr {$res(XR12,top_outer) - 1.0}]
set y_ls_via [expr {$res(XR12,top_inner) + 0.3}]
via1 [segment XR12 1] $y_pa_via
vwire metal2 [segment XR12 1] $y_pa_via $y_pa
up3 [segment XR12 1] $y_pa
via1 [segment XR12 2] $y_in_via
hwire metal2 $y_in_via [segment XR12 2] $spine_x
up2 $spine_x $y_in_via
via1 [segment XR12 3] $y_ls_via
via1 [segment XR12 4] $y_ls_via
hwire metal2 $y_ls_via $ls_trunk [segment XR12 4]
up2 $ls_trunk $y_ls_via

# Place R_ref in the west column: eight segments of 113.53 um in one chain
# between two dummies, with vx and VSS both at the bottom
puts "preamp_feedback: placing the level-shift reference"
resistor XR4 10.1 60.2 113.53 10
foreach index {0 9} {
    head_to_ring XR4 $index top
    head_to_ring XR4 $index bottom
}
head_to_ring XR4 8 bottom
for {set index 1} {$index < 8} {incr index} {
    head_link XR4 $index [expr {$index + 1}] [expr {$index % 2 ? "top" : "bottom"}]
}
supply_tie [segment XR4 0] $res(XR4,ring_bottom) $vss_x
set y_vx_head 3.0
via1 [segment XR4 1] $y_vx_head
hwire metal2 $y_vx_head [segment XR4 1] $vx_trunk
up2 $vx_trunk $y_vx_head

# Stack the sink mirror between the resistors as three rows of two
# fingers: M10, M6, M10, so that the 2:1 ratio shares one centroid
foreach {name y trunk} {XM10A 4.2 ls XM6 10.6 drive XM10B 17.0 ls} {
    mos $name nfet_01v8 22.75 $y 4 4 2
    source_to_ring $name 0
    source_to_ring $name 2
    gate_bar $name 1 2
    via1 19.2 $dev($name,bar) h
    hwire metal2 $dev($name,bar) $vx_trunk 19.2
    up2 $vx_trunk $dev($name,bar)
    set y_drain [expr {$dev($name,middle) - 0.8}]
    set x_trunk [set ${trunk}_trunk]
    via1 [stripe $name 1] $y_drain
    hwire metal2 $y_drain [stripe $name 1] $x_trunk
    up2 $x_trunk $y_drain
}

# Tie the mirror rings together, to R_ref's ring and to the R_LS ring
rect metal1 16.0 [expr {$res(XR4,ring_bottom) - 0.115}] 18.3 \
    [expr {$dev(XM10A,ring_bottom) + 0.115}]
rect metal1 18.1 [expr {$dev(XM10A,ring_top) - 0.1}] 18.4 [expr {$dev(XM6,ring_bottom) + 0.1}]
rect metal1 18.1 [expr {$dev(XM6,ring_top) - 0.1}] 18.4 [expr {$dev(XM10B,ring_bottom) + 0.1}]
rect metal1 27.45 [expr {$dev(XM6,ring_top) - 0.115}] 30.1 [expr {$dev(XM6,ring_top) + 0.115}]
rect metal1 29.8 [expr {$res(XR12,ring_bottom) - 0.115}] 30.1 [expr {$dev(XM6,ring_top) + 0.115}]

# Place the follower M7 and the start-up sink M14 in one row
mos XM7 nfet_01v8 20.0 24.0 5 1 2
mos XM14 nfet_01v8 24.2 24.0 5 0.5 2
set y_vx 22.6
track XM7 $y_vx $vx_trunk [expr {[stripe XM7 2] + 0.15}] {0 2}
up2 $vx_trunk $y_vx
set y_vp 24.0
via1 [stripe XM7 1] $y_vp
hwire metal2 $y_vp [stripe XM7 1] $vp_trunk
up2 $vp_trunk $y_vp
gate_bar XM7 1 2
via1 19.0 $dev(XM7,bar) h
hwire metal2 $dev(XM7,bar) 0 19.0
source_to_ring XM14 0
source_to_ring XM14 2
set y_vs 25.1
via1 [stripe XM14 1] $y_vs
hwire metal2 $y_vs $vs_trunk [stripe XM14 1]
up2 $vs_trunk $y_vs
gate_bar XM14 1 2
set y_vx_gate 28.0
via1 [stripe XM14 1] $dev(XM14,bar) h
vwire metal2 [stripe XM14 1] $dev(XM14,bar) $y_vx_gate
hwire metal2 $y_vx_gate $vx_trunk [stripe XM14 1]
up2 $vx_trunk $y_vx_gate
rect metal1 18.1 [expr {$dev(XM10B,ring_top) - 0.1}] 18.4 [expr {$dev(XM7,ring_bottom) + 0.1}]
rect metal1 24.05 [expr {$dev(XM10B,ring_top) - 0.1}] 24.35 [expr {$dev(XM14,ring_bottom) + 0.1}]

# Place the kick device M15 above them: vx on its west stripe, vp leaving
# its east stripe on metal1, vs on its gate
mos XM15 nfet_01v8 20.0 30.0 0.42 1 1
set y_m15 $dev(XM15,middle)
via1 [stripe XM15 0] $y_m15
hwire metal2 $y_m15 $vx_trunk [stripe XM15 0]
up2 $vx_trunk $y_m15
vwire metal3 $vx_trunk $y_vx_head [expr {$y_m15 + 0.2}] 0.2
rect metal1 [stripe XM15 1] [expr {$y_m15 - 0.115}] 21.8 [expr {$y_m15 + 0.115}]
via1 21.8 $y_m15 h
hwire metal2 $y_m15 21.8 $vp_trunk
up2 $vp_trunk $y_m15
set y_vs_gate 30.65
via1 [gate XM15 1] $dev(XM15,bar) h
vwire metal2 [gate XM15 1] $dev(XM15,bar) $y_vs_gate 0.16
hwire metal2 $y_vs_gate $vs_trunk [gate XM15 1]
up2 $vs_trunk $y_vs_gate
rect metal1 18.85 [expr {$dev(XM7,ring_top) - 0.1}] 19.15 [expr {$dev(XM15,ring_bottom) + 0.1}]

# Place the mirror M8/M9 with its shared source in the middle, and the
# weak pull-up M12 and M13 in series above it
mos XM89 pfet_01v8_lvt 21.5 33.8 2 2 2
source_to_ring XM89 1
gate_bar XM89 1 2
rect metal1 [expr {[stripe XM89 0] - 0.115}] [expr {$dev(XM89,top) - 0.1}] \
    [expr {[gate XM89 1] - 0.89}] $dev(XM89,pad_high)
via1 $vp_trunk $dev(XM89,bar) h
up2 $vp_trunk $dev(XM89,bar)
vwire metal3 $vp_trunk $y_vp $dev(XM89,bar) 0.2
set y_drive [expr {$dev(XM89,bottom) + 0.4}]
via1 [stripe XM89 2] $y_drive
hwire metal2 $y_drive [stripe XM89 2] $drive_trunk
up2 $drive_trunk $y_drive
ring_tie XM89 top $vdd_x
mos XM12 pfet_01v8 22.0 38.2 0.42 8 1
mos XM13 pfet_01v8 22.0 41.8 0.42 8 1
source_to_ring XM12 0
foreach name {XM12 XM13} {
    via1 [gate $name 1] $dev($name,bar) h
    hwire metal2 $dev($name,bar) $vss_x [gate $name 1]
    up2 $vss_x $dev($name,bar)
    ring_tie $name top $vdd_x
    via1 [stripe $name 1] $dev($name,middle)
}
vwire metal2 [stripe XM12 1] $dev(XM12,middle) $dev(XM13,middle)
via1 [stripe XM13 0] $dev(XM13,middle)
hwire metal2 $dev(XM13,middle) $vs_trunk [stripe XM13 0]
up2 $vs_trunk $dev(XM13,middle)
vwire metal3 $vs_trunk $y_vs $dev(XM13,middle) 0.2

# Bring LS_DRIVE out to the west edge
set y_drive_port 46.0
hwire metal2 $y_drive_port 0 $drive_trunk
up2 $drive_trunk $y_drive_port

# Place the Cf_LG switch just above the PA bus: M16 with twelve fingers and
# M3 with six, both low Vt. PA takes the inner stripes, which keeps its
# junction small. M16 is longer than minimum, so its gate pads are on top
# only.
puts "preamp_feedback: placing the switches"
set y_switch 131.5
mos XM16 pfet_01v8_lvt 7.6 $y_switch 10 0.35 12
mos XM3 nfet_01v8_lvt 15.5 $y_switch 10 0.15 6
set y_pa_track [expr {$y_switch - 2.5}]
set y_clg_track [expr {$y_switch + 2.5}]
hwire metal2 $y_pa_track [expr {[stripe XM16 1] - 0.15}] [expr {[stripe XM3 5] + 0.15}]
hwire metal2 $y_clg_track [expr {[stripe XM16 0] - 0.15}] [expr {[stripe XM3 6] + 0.15}]
foreach index {1 3 5 7 9 11} { via1 [stripe XM16 $index] $y_pa_track }
foreach index {0 2 4 6 8 10 12} { via1 [stripe XM16 $index] $y_clg_track }
foreach index {1 3 5} { via1 [stripe XM3 $index] $y_pa_track }
foreach index {0 2 4 6} { via1 [stripe XM3 $index] $y_clg_track }

# Take PA down to its bus and clg up to its line on one metal3 column
up2 $clg_trunk $y_pa_track
vwire metal3 $clg_trunk $y_pa $y_pa_track 0.3
up3 $clg_trunk $y_pa
up2 $clg_trunk $y_clg_track
vwire metal3 $clg_trunk $y_clg_track $y_clg 0.3
up3 $clg_trunk $y_clg

# Strap the gate pads of each switch half to its gate trunk
gate_bar XM16 1 12 top
via1 [gate XM16 1] $dev(XM16,bar) h
hwire metal2 $dev(XM16,bar) $gain_trunk [gate XM16 1]
up2 $gain_trunk $dev(XM16,bar)
gate_bar XM3 2 6 top
gate_bar XM3 1 5 bottom
via1 [gate XM3 6] $dev(XM3,bar) h
hwire metal2 $dev(XM3,bar) [gate XM3 6] $gain_n_trunk
up2 $gain_n_trunk $dev(XM3,bar)
via1 [gate XM3 5] $dev(XM3,bottom_bar) h
hwire metal2 $dev(XM3,bottom_bar) [gate XM3 5] $gain_n_trunk
up2 $gain_n_trunk $dev(XM3,bottom_bar)

# Tie M16's ring to VDD. The NMOS rings of this region reach VSS through a
# metal1 rail under the switches, joined to the R_LS ring.
ring_tie XM16 top $vdd_x
set y_rail 124.6
hwire metal1 $y_rail 13.6 36.675
rect metal1 13.85 [expr {$y_rail - 0.15}] 14.15 [expr {$dev(XM3,ring_bottom) + 0.1}]
rect metal1 36.375 [expr {$res(XR12,ring_top) - 0.1}] 36.675 [expr {$y_rail + 0.15}]

# Place Rf_LG and its switch M5 east of the Cf_LG switch. M5 takes IN on
# its east stripe and rlg on its west one, and Rf_LG's bottom head faces
# the rlg via.
set y_m5 133.0
mos XM5 nfet_01v8 22.5 [expr {$y_m5 + 0.155}] 4 0.15 1
set y_rlg [expr {$y_m5 - 1.4}]
set y_m5_in [expr {$y_m5 + 1.2}]
resistor XR3 27.0 [expr {$y_rlg + 5.6}] 9.2 1
via1 [stripe XM5 0] $y_rlg
via1 27.0 $y_rlg
hwire metal2 $y_rlg [stripe XM5 0] 27.0
via1 [stripe XM5 1] $y_m5_in
hwire metal2 $y_m5_in [stripe XM5 1] $spine_x
up2 $spine_x $y_m5_in
via1 [gate XM5 1] $dev(XM5,bar) h
hwire metal2 $dev(XM5,bar) $gain_n_trunk [gate XM5 1]
up2 $gain_n_trunk $dev(XM5,bar)
set y_ls_head [expr {$res(XR3,top_outer) - 1.0}]
via1 27.0 $y_ls_head
hwire metal2 $y_ls_head 27.0 $ls_trunk
up2 $ls_trunk $y_ls_head
vwire metal3 $ls_trunk [expr {$dev(XM10A,middle) - 0.8}] $y_ls_head 0.2
rect metal1 22.35 [expr {$y_rail - 0.15}] 22.65 [expr {$dev(XM5,ring_bottom) + 0.1}]
rect metal1 26.85 [expr {$y_rail - 0.15}] 27.15 [expr {$res(XR3,ring_bottom) + 0.1}]

# Place the keeper M4 above the Cf_LG switch, between the clg trunk and IN
set y_m4 142.0
mos XM4 nfet_01v8 14.5 [expr {$y_m4 + 0.155}] 0.42 0.15 1
via1 [stripe XM4 0] $y_m4
hwire metal2 $y_m4 $clg_trunk [stripe XM4 0]
up2 $clg_trunk $y_m4
rect metal1 [stripe XM4 1] [expr {$y_m4 - 0.115}] 15.8 [expr {$y_m4 + 0.115}]
via1 15.8 $y_m4 h
hwire metal2 $y_m4 15.8 $spine_x
up2 $spine_x $y_m4
set y_m4_gain 146.0
via1 [gate XM4 1] $dev(XM4,bar) h
vwire metal2 [gate XM4 1] $dev(XM4,bar) $y_m4_gain
hwire metal2 $y_m4_gain $gain_trunk [gate XM4 1]
up2 $gain_trunk $y_m4_gain
rect metal1 14.35 [expr {$dev(XM3,ring_top) - 0.1}] 14.65 [expr {$dev(XM4,ring_bottom) + 0.1}]

# Place the gain inverter above the keeper: M2 below, M1 above. The
# outputs leave their rings on metal1 to clear the gate vias.
mos XM2 nfet_01v8 8.0 151.0 0.5 0.15 1
mos XM1 pfet_01v8 8.0 156.0 1 0.15 1
source_to_ring XM2 0
source_to_ring XM1 0
set x_out 9.3
foreach name {XM2 XM1} {
    rect metal1 [stripe $name 1] [expr {$dev($name,middle) - 0.115}] $x_out \
        [expr {$dev($name,middle) + 0.115}]
    via1 $x_out $dev($name,middle) h
    via1 [gate $name 1] $dev($name,bar) h
    hwire metal2 $dev($name,bar) $gain_trunk [gate $name 1]
    up2 $gain_trunk $dev($name,bar)
}
vwire metal2 $x_out $dev(XM2,middle) $dev(XM1,middle)
set y_gain_n 153.4
hwire metal2 $y_gain_n $x_out $gain_n_trunk
up2 $gain_n_trunk $y_gain_n
vwire metal3 $gain_n_trunk $dev(XM3,bottom_bar) $y_gain_n 0.2
ring_tie XM2 bottom $vss_x
ring_tie XM1 top $vdd_x

# Bring GAIN in from the west edge
set y_gain_port 160.0
hwire metal2 $y_gain_port 0 $gain_trunk
up2 $gain_trunk $y_gain_port
vwire metal3 $gain_trunk $dev(XM16,bottom_bar) $y_gain_port 0.2

# Place the LS_DRIVE capacitor M11 above the clg exit, as two halves of
# two fingers each. Drains and sources all go to the ring.
mos XM11A nfet_01v8 19.5 183.0 15 15 2
mos XM11B nfet_01v8 19.5 200.5 15 15 2
foreach name {XM11A XM11B} {
    foreach index {0 1 2} { source_to_ring $name $index }
    gate_bar $name 1 2
    via1 $drive_trunk $dev($name,bar) h
    up2 $drive_trunk $dev($name,bar)
}
vwire metal3 $drive_trunk [expr {$dev(XM6,middle) - 0.8}] $dev(XM11B,bar) 0.2
ring_tie XM11A bottom $vss_x
rect metal1 5.0 [expr {$dev(XM11A,ring_top) - 0.1}] 5.3 [expr {$dev(XM11B,ring_bottom) + 0.1}]

# Bring clg out of the array along gap 6 from the strip of the unit below
set clg_x [expr {[column_x 1] + ($strip_left + $strip_right) / 2.0}]
rect metal4 [expr {$clg_x - 0.24}] [expr {[row_y 6] + $strip_half_y - 0.1}] \
    [expr {$clg_x + 0.24}] [expr {$y_clg + $bus_half}]
rect metal4 [expr {$clg_trunk - 0.3}] [expr {$y_clg - $bus_half}] \
    [expr {$clg_x + 0.24}] [expr {$y_clg + $bus_half}]

# Run the supply trunks along the west edge and tie the dummy ring to VSS
set top_y [expr {[row_y [expr {$rows - 1}]] + $m3_half_y}]
rect metal3 [expr {$vss_x - 0.6}] 0 [expr {$vss_x + 0.6}] $top_y
rect metal3 [expr {$vdd_x - 0.6}] 0 [expr {$vdd_x + 0.6}] $top_y
set y_dummy_tie [expr {$top_y - 6.5}]
rect metal3 [expr {$array_x - 1.0}] [expr {$y_dummy_tie - 0.5}] [expr {$array_x + 1.0}] \
    [expr {$y_dummy_tie + 0.5}]
hwire metal2 $y_dummy_tie $vss_x [expr {$array_x - 0.1}] 0.5
via2 [expr {$array_x - 0.5}] $y_dummy_tie
up2 $vss_x $y_dummy_tie

# Label ports
port VDD metal3 [expr {$vdd_x - 0.6}] 0 [expr {$vdd_x + 0.6}] 1.0
port VSS metal3 [expr {$vss_x - 0.6}] 0 [expr {$vss_x + 0.6}] 1.0
port PA metal4 0 [expr {$y_pa - $bus_half}] 0.6 [expr {$y_pa + $bus_half}]
port IN metal4 0 [expr {$y_in - $bus_half}] 0.6 [expr {$y_in + $bus_half}]
port GAIN metal2 0 [expr {$y_gain_port - 0.15}] 0.6 [expr {$y_gain_port + 0.15}]
port LS_DRIVE metal2 0 [expr {$y_drive_port - 0.15}] 0.6 [expr {$y_drive_port + 0.15}]
port LS_GATE metal2 0 [expr {$dev(XM7,bar) - 0.15}] 0.6 [expr {$dev(XM7,bar) + 0.15}]

# Report, check and write the cell
finish preamp_feedback
