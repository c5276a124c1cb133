# Slow-path noise by block and device

source [file join [file dirname [info script]] .. .. tcl measure.tcl]

set path [file join $env(SIGNOFF_DIR) noise_sources.txt]
if {![file exists $path]} {
    error "noise_sources: no $path"
}
set channel [open $path r]
set lines [split [string trim [read $channel]] \n]
close $channel

# cell of each channel instance
set cells [dict create]
set channel [open [file join [file dirname [info script]] .. .. spice channel.spice] r]
foreach line [split [read $channel] \n] {
    if {[regexp {^(x\S+)\s.*\s(\S+)$} $line - instance cell]} {
        dict set cells $instance $cell
    }
}
close $channel

# Each device's integrated output noise, in V rms at SLOW. A transistor's
# total ends in its model name and a resistor's has no _thermal or _1overf
# suffix; a poly resistor's head and body add as one device.
set total ""
set power [dict create]
foreach line $lines {
    if {![regexp {^(\S+) = (\S+)$} $line - name value] || ![string is double -strict $value]} {
        error "noise_sources: unparsed line '$line'"
    }
    if {$name eq "onoise_total"} {
        set total $value
        continue
    }
    if {[regexp {^onoise_total\.m\.(.+)\.m?sky130_fd_pr__[a-z0-9_]+$} $name - device]} {
    } elseif {[regexp {^onoise_total_r\.(.+)$} $name - device] && ![regexp {_(thermal|1overf)$} $device]} {
        regsub {\.(rhead|rbody)$} $device {} device
    } else {
        continue
    }
    if {![dict exists $power $device]} {
        dict set power $device 0.0
    }
    dict set power $device [expr {[dict get $power $device] + $value * $value}]
}
if {$total eq "" || $total <= 0} {
    error "noise_sources: no onoise_total"
}

# shares of the noise power by block, and the largest devices of each
set blocks [dict create]
set sum 0.0
dict for {device share} $power {
    set parts [split $device .]
    if {[lrange $parts 0 1] eq {xfix xchan} && [llength $parts] >= 4} {
        set instance [lindex $parts 2]
        if {![dict exists $cells $instance]} {
            error "noise_sources: no cell for instance $instance"
        }
        set block [dict get $cells $instance]
        set name [lindex $parts 3]
    } else {
        set block bench
        set name [join [lrange $parts 1 end] .]
    }
    dict lappend blocks $block [list $name $share]
    set sum [expr {$sum + $share}]
}
set squared [expr {$total * $total}]
if {abs($sum - $squared) > 0.02 * $squared} {
    error "noise_sources: the devices sum to [format %.4g [expr {sqrt($sum)}]] V against a total of $total V"
}

puts "noise_sources: [format %.1f [expr {1e6 * $total}]] uV rms at SLOW, [dict size $power] devices (estimate from .noise)"
set order {}
dict for {block devices} $blocks {
    set block_sum 0.0
    foreach item $devices {
        set block_sum [expr {$block_sum + [lindex $item 1]}]
    }
    lappend order [list $block $block_sum $devices]
}
foreach item [lsort -real -decreasing -index 1 $order] {
    lassign $item block block_sum devices
    set top {}
    foreach device [lrange [lsort -real -decreasing -index 1 $devices] 0 3] {
        lappend top "[lindex $device 0] [format %.1f [expr {100 * [lindex $device 1] / $squared}]]"
    }
    puts "noise_sources: $block [format %.1f [expr {100 * $block_sum / $squared}]] % ([join $top {, }] %)"
    puts "${block}_pct = [format %.2f [expr {100 * $block_sum / $squared}]]"
}
puts "slow_noise_uv = [format %.2f [expr {1e6 * $total}]]"
