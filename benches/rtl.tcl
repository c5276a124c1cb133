# Search logic benches in Icarus: the bench around the fast-path model, or the reset test
# run: make logic reset (or signoff sim signoff/channel.toml logic)

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl rtl.tcl]

set benches [dict create \
    logic [dict create top thr_search_bench figure failures \
        end "thr_search bench: end" sources {thr_search_bench.sv fast_path_model.sv}] \
    reset [dict create top thr_search_reset figure unknowns \
        end "thr_search reset test: end" sources {thr_search_reset.sv}]]

set name [lindex $argv 0]
if {![dict exists $benches $name]} {
    puts "rtl: usage: tclsh benches/rtl.tcl logic|reset"
    exit 2
}
set bench [dict get $benches $name]

if {[info exists env(SIGNOFF_DIR)]} {
    set dir $env(SIGNOFF_DIR)
} else {
    set dir [file join $root build $name]
}
set sources {}
foreach source [dict get $bench sources] {
    lappend sources [file join $root benches logic $source]
}
lappend sources [file join $root rtl thr_search.sv]

# compile, run and read the count
set top [dict get $bench top]
puts "$name: compiling and running $top in $dir"
if {[catch {
    set output [rtl::run $dir $top $sources]
    puts $output
    rtl::figure $output [dict get $bench figure] [dict get $bench end]
} message]} {
    puts "$name: $message"
    exit 1
}
