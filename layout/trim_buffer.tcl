# Trim buffer layout

drc off
units internal
snap internal
cellname rename (UNNAMED) trim_buffer
load trim_buffer
box values 0 0 0 0

# Load the drawing helpers
source [file join [file dirname [info script]] shapes.tcl]

# Describe the generated MOSFET geometry. Every device here has l = 1, so
# fingers are on a 1.29 um pitch. Without bottom gate contacts the generator
# shifts the device down and pulls the bottom of the guard ring in.
set pitch 1.29
set pad_half 0.48
set shape(pfet,pad) 0.205
set shape(nfet,pad) 0.16
set shape(pfet,ring) 0.83
set shape(nfet,ring) 0.785
set shape(pfet,ring_top) 0.655
set shape(nfet,ring_top) 0.63
set shape(pfet,shift) -0.18
set shape(nfet,shift) -0.155

# Find the half height of a device's guard ring, centre line to centre line.
proc ring_half {kind w bottom_pads} {
    global shape
    return [expr {$w / 2.0 + ($bottom_pads ? $shape($kind,ring) : $shape($kind,ring_top))}]
}

# Record where a placed device keeps its stripes, gates and ring.
proc device {name kind x y w nf bottom_pads} {
    global dev shape pitch
    set dev($name,x) $x
    set dev($name,nf) $nf
    set dev($name,pitch) $pitch
    set shift [expr {$bottom_pads ? 0 : $shape($kind,shift)}]
    set ring [ring_half $kind $w $bottom_pads]
    set dev($name,bottom) [expr {$y + $shift - $w / 2.0}]
    set dev($name,top) [expr {$y + $shift + $w / 2.0}]
    set dev($name,middle) [expr {$y + $shift}]
    set dev($name,bar) [expr {$dev($name,top) + $shape($kind,pad) + 0.115}]
    set dev($name,pad_low) [expr {$dev($name,top) + $shape($kind,pad)}]
    set dev($name,pad_high) [expr {$dev($name,pad_low) + 0.23}]
    set dev($name,bottom_pad_high) [expr {$dev($name,bottom) - $shape($kind,pad)}]
    set dev($name,bottom_pad_low) [expr {$dev($name,bottom_pad_high) - 0.23}]
    set dev($name,ring_top) [expr {$y + $ring}]
    set dev($name,ring_bottom) [expr {$y - $ring}]
}

# Join the top gate pads of fingers first..last into one bar.
proc gate_bar {name first last} {
    global dev pad_half
    rect metal1 [expr {[gate $name $first] - $pad_half}] $dev($name,pad_low) \
        [expr {[gate $name $last] + $pad_half}] $dev($name,pad_high)
}

# Tie a dummy gate through its top pad to the guard ring above it.
proc dummy_gate {name index} {
    global dev pad_half
    set x [gate $name $index]
    rect metal1 [expr {$x - $pad_half}] $dev($name,pad_high) \
        [expr {$x + $pad_half}] [expr {$dev($name,ring_top) + 0.1}]
}

# Tie a dummy gate through its top pad to the stripe beside it. Every dummy
# has drain, gate and source on one net, so it stays off and LVS drops it.
proc dummy_to_stripe {name index side} {
    global dev
    set x [gate $name $index]
    set edge [expr {[stripe $name [expr {$index + ($side > 0 ? 0 : -1)}]] + 0.115 * $side}]
    rect metal1 $edge [expr {$dev($name,top) - 0.3}] $x [expr {$dev($name,pad_low) + 0.1}]
}

# Draw a metal2 track at height y from x1 to x2 and drop via1 onto stripes.
proc track {name y x1 x2 stripes} {
    rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    foreach index $stripes {
        via1 [stripe $name $index] $y
    }
}

# Run a metal3 trunk at x between two tracks, with a via2 on each end.
proc trunk {x y1 y2} {
    via2 $x $y1
    via2 $x $y2
    rect metal3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] \
        [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

# Stack the rows in one column beside the Miller capacitor, with 0.6 um
# between guard ring metal and the pair's well
puts "trim_buffer: placing devices"
set xc 7.0
set x_edge [expr {$xc - 7.0}]
set x_left [expr {$xc - 3.5}]
set x_right [expr {$xc + 3.5}]
set y_bias_n [expr {0.3 + [ring_half nfet 2 0]}]
set y_mirror [expr {$y_bias_n + [ring_half nfet 2 0] + 0.83 + [ring_half nfet 8 0]}]
set y_pair [expr {$y_mirror + [ring_half nfet 8 0] + 0.98 + [ring_half pfet 4 1]}]
set y_bias_p [expr {$y_pair + [ring_half pfet 4 1] + 0.83 + [ring_half pfet 2 0]}]

# Put the zero resistor at the end of the mirror row, next to the capacitor.
# Its ring is 5.245 um and its heads 3.6 um from its centre. The resistor
# stays upright because Magic drops its RPM implant from the GDS when the
# instance is rotated.
set res_ring 5.245
set res_head 3.6
set x_res [expr {$x_right + 3.15 + 0.7 + 0.74}]
set capm_left [expr {$x_res + 1.205}]
set y_cap [expr {($y_bias_p + [ring_half pfet 2 0] + 0.4) / 2.0}]

# Set the metal3 trunk positions. Metal3 that is not the bottom plate keeps
# 1.34 um from the capacitor.
set x_tail [expr {$xc - 2.9}]
set x_first [expr {$xc - 2.0}]
set x_mirror [expr {$xc - 0.6}]
set x_pbias [expr {$xc + 4.9}]
set x_out [expr {$x_res - 0.6}]

# Generate devices. The capacitor generator limits w and l to 30 um by
# default, which no DRC rule requires, so the limit is raised for the 31 um
# plate.
set ring {guard 1 viagt 100 viagb 100}
magic::gencell sky130::sky130_fd_pr__pfet_01v8 XPB w 2 l 1 nf 9 botc 0 {*}$ring
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt XPAIR w 4 l 1 nf 6 {*}$ring
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt XMIR w 8 l 1 nf 4 botc 0 {*}$ring
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt XOUT w 8 l 1 nf 4 botc 0 {*}$ring
magic::gencell sky130::sky130_fd_pr__nfet_01v8 XNB w 2 l 1 nf 4 botc 0 {*}$ring
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 XRZ l 5.2 {*}$ring
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCC w 31 l 31 wmax 31 lmax 31

# Place devices
place XPB $xc $y_bias_p
place XPAIR $xc $y_pair
place XMIR $x_left $y_mirror
place XOUT $x_right $y_mirror
place XNB $x_left $y_bias_n
place XRZ $x_res $y_mirror
place XCC [expr {$capm_left + 16.23}] $y_cap

device XPB pfet $xc $y_bias_p 2 9 0
device XPAIR pfet $xc $y_pair 4 6 1
device XMIR nfet $x_left $y_mirror 8 4 0
device XOUT nfet $x_right $y_mirror 8 4 0
device XNB nfet $x_left $y_bias_n 2 4 0

# Strap the PMOS current sources: dummy, MPT x2, MPO x4, MPB, dummy
puts "trim_buffer: strapping devices"
foreach index {0 1 3 5 7} {
    source_to_ring XPB $index
}
dummy_gate XPB 1
gate_bar XPB 2 9
set y_upper [expr {$dev(XPB,middle) + 0.45}]
set y_lower [expr {$dev(XPB,middle) - 0.45}]
track XPB $y_upper [expr {[gate XPB 8] - 0.15}] [expr {[stripe XPB 9] + 0.15}] {8 9}
via1 [gate XPB 8] $dev(XPB,bar) h
rect metal2 [expr {[gate XPB 8] - 0.15}] $y_upper [expr {[gate XPB 8] + 0.15}] $dev(XPB,bar)
track XPB $y_upper [expr {[stripe XPB 2] - 0.15}] [expr {$x_tail + 0.2}] {2}
track XPB $y_lower [expr {[stripe XPB 4] - 0.15}] [expr {$x_out + 0.2}] {4 6}

# Strap the input pair, ABBA with a dummy at each end. INN is taken from the
# top gate pads and INP from the bottom ones.
dummy_to_stripe XPAIR 1 -1
dummy_to_stripe XPAIR 6 1
gate_bar XPAIR 3 4
set y_inn $dev(XPAIR,bar)
set y_inp [expr {$dev(XPAIR,bottom_pad_high) - 0.115}]
via1 [gate XPAIR 3] $y_inn h
rect metal2 $x_edge [expr {$y_inn - 0.15}] [expr {[gate XPAIR 3] + 0.15}] [expr {$y_inn + 0.15}]
via1 [gate XPAIR 2] $y_inp h
via1 [gate XPAIR 5] $y_inp h
rect metal2 $x_edge [expr {$y_inp - 0.15}] [expr {[gate XPAIR 5] + 0.15}] [expr {$y_inp + 0.15}]
track XPAIR [expr {$y_pair + 1.0}] [expr {$x_tail - 0.2}] [expr {[stripe XPAIR 4] + 0.15}] {2 4}
track XPAIR $y_pair [expr {[stripe XPAIR 0] - 0.15}] [expr {[stripe XPAIR 6] + 0.15}] {0 1 5 6}
track XPAIR [expr {$y_pair - 1.0}] [expr {$x_mirror - 0.2}] [expr {[stripe XPAIR 3] + 0.15}] {3}

# Strap the mirror: dummy, MNL, MND, dummy around one shared source
source_to_ring XMIR 2
dummy_to_stripe XMIR 1 -1
gate_bar XMIR 2 4
set y_bar $dev(XMIR,bar)
set y_mirror_track [expr {$y_mirror + 3.0}]
set y_first_track [expr {$y_mirror + 2.0}]
set y_out_track [expr {$y_mirror + 1.0}]
via1 [gate XMIR 3] $y_bar h
rect metal2 [expr {[gate XMIR 3] - 0.15}] $y_mirror_track [expr {[gate XMIR 3] + 0.15}] $y_bar
track XMIR $y_mirror_track [expr {[gate XMIR 3] - 0.15}] [expr {$x_mirror + 0.2}] {3 4}
track XMIR $y_first_track [expr {[stripe XMIR 0] - 0.15}] [expr {[gate XOUT 1] + 0.15}] {0 1}

# Strap the output device, four fingers
foreach index {0 2 4} {
    source_to_ring XOUT $index
}
gate_bar XOUT 1 4
via1 [gate XOUT 1] $y_bar h
rect metal2 [expr {[gate XOUT 1] - 0.15}] $y_first_track [expr {[gate XOUT 1] + 0.15}] $y_bar
track XOUT $y_out_track [expr {[stripe XOUT 1] - 0.15}] [expr {$x_out + 0.2}] {1 3}

# Strap the bias mirror: dummy, MNB, MNM, dummy
source_to_ring XNB 2
dummy_to_stripe XNB 4 1
gate_bar XNB 1 3
set y_ib [expr {$dev(XNB,middle) + 0.45}]
set y_pbias_low [expr {$dev(XNB,middle) - 0.45}]
via1 [gate XNB 2] $dev(XNB,bar) h
rect metal2 [expr {[gate XNB 2] - 0.15}] $y_ib [expr {[gate XNB 2] + 0.15}] $dev(XNB,bar)
track XNB $y_ib $x_edge [expr {[gate XNB 2] + 0.15}] {0 1}
track XNB $y_pbias_low [expr {[stripe XNB 3] - 0.15}] [expr {$x_pbias + 0.2}] {3 4}

# Run trunks between rows
puts "trim_buffer: wiring"
trunk $x_tail $y_upper [expr {$y_pair + 1.0}]
trunk $x_mirror [expr {$y_pair - 1.0}] $y_mirror_track
trunk $x_pbias $y_pbias_low $y_upper
trunk $x_out $y_lower $y_out_track
trunk $x_first $y_pair $y_first_track

# Wire the zero resistor, first from the output gate bar to its top head and
# zero from its bottom head up to the top plate
set y_res_bottom [expr {$y_mirror - $res_head}]
via1 [gate XOUT 4] $y_bar h
via1 $x_res $y_bar
rect metal2 [expr {[gate XOUT 4] - 0.15}] [expr {$y_bar - 0.15}] [expr {$x_res + 0.15}] [expr {$y_bar + 0.15}]
via1 $x_res $y_res_bottom
rect metal2 [expr {$x_res - 0.8}] [expr {$y_res_bottom - 0.15}] [expr {$x_res + 0.15}] [expr {$y_res_bottom + 0.15}]
via2 [expr {$x_res - 0.6}] $y_res_bottom
rect metal3 [expr {$x_res - 1.5}] [expr {$y_res_bottom - 0.2}] [expr {$x_res - 0.4}] [expr {$y_res_bottom + 0.2}]
via3 [expr {$x_res - 1.2}] $y_res_bottom
rect metal4 [expr {$x_res - 1.4}] [expr {$y_res_bottom - 0.25}] [expr {$capm_left + 0.6}] [expr {$y_res_bottom + 0.25}]

# Join the output to the bottom plate
rect metal3 [expr {$x_out - 0.2}] [expr {$y_out_track - 0.2}] [expr {$capm_left - 0.1}] [expr {$y_out_track + 0.2}]

# Draw supply rails and tie the guard rings to them
set rail_left [expr {$xc - 6.65}]
set rail_right [expr {$xc + 6.65}]
set y_res_ring [expr {$y_mirror - $res_ring}]
rect metal1 $rail_left [expr {$dev(XPB,ring_top) - 0.115}] $rail_right [expr {$dev(XPB,ring_top) + 0.4}]
rect metal1 $rail_left [expr {$dev(XNB,ring_bottom) - 0.3}] [expr {$x_res + 0.855}] [expr {$dev(XNB,ring_bottom) + 0.115}]
rect metal1 [expr {$x_res - 0.3}] $dev(XNB,ring_bottom) [expr {$x_res + 0.3}] $y_res_ring
rect metal1 [expr {$xc + 3.6}] $dev(XPAIR,ring_top) [expr {$xc + 4.2}] $dev(XPB,ring_bottom)
rect metal1 [expr {$xc - 4.2}] $dev(XPAIR,ring_top) [expr {$xc - 3.6}] $dev(XPB,ring_bottom)
rect metal1 [expr {$xc - 0.5}] [expr {$dev(XMIR,ring_bottom) - 0.115}] [expr {$xc + 0.5}] [expr {$dev(XMIR,ring_bottom) + 0.115}]
rect metal1 [expr {$xc - 6.0}] $dev(XNB,ring_top) [expr {$xc - 5.4}] $dev(XMIR,ring_bottom)
rect metal1 [expr {$xc - 1.6}] $dev(XNB,ring_top) [expr {$xc - 1.0}] $dev(XMIR,ring_bottom)

# Join the two PMOS wells
rect nwell [expr {$xc - 4.705}] [expr {$dev(XPAIR,ring_top)}] [expr {$xc + 4.705}] [expr {$dev(XPB,ring_bottom)}]

# Label ports
port VDD metal1 $rail_left [expr {$dev(XPB,ring_top)}] [expr {$rail_left + 1.0}] [expr {$dev(XPB,ring_top) + 0.3}]
port VSS metal1 $rail_left [expr {$dev(XNB,ring_bottom) - 0.3}] [expr {$rail_left + 1.0}] [expr {$dev(XNB,ring_bottom)}]
port INP metal2 $x_edge [expr {$y_inp - 0.15}] [expr {$x_edge + 0.3}] [expr {$y_inp + 0.15}]
port INN metal2 $x_edge [expr {$y_inn - 0.15}] [expr {$x_edge + 0.3}] [expr {$y_inn + 0.15}]
port IB metal2 $x_edge [expr {$y_ib - 0.15}] [expr {$x_edge + 0.3}] [expr {$y_ib + 0.15}]
port OUT metal2 [expr {$x_out - 0.1}] [expr {$y_out_track - 0.15}] [expr {$x_out + 0.1}] [expr {$y_out_track + 0.15}]

# Report, check and write the cell
finish trim_buffer
