# Search logic bench around the fast-path model

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl rtl.tcl]

if {[info exists env(SIGNOFF_DIR)]} {
    set dir $env(SIGNOFF_DIR)
} else {
    set dir [file join $root build logic]
}
set sources [list \
    [file join $root benches logic thr_search_bench.sv] \
    [file join $root benches logic fast_path_model.sv] \
    [file join $root rtl thr_search.sv]]

puts "logic: compiling and running thr_search_bench in $dir"
if {[catch {
    set output [rtl::run $dir thr_search_bench $sources]
    puts $output
    rtl::figure $output failures "thr_search bench: end"
} message]} {
    puts "logic: $message"
    exit 1
}
