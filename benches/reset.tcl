# Search logic reset test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl rtl.tcl]

if {[info exists env(SIGNOFF_DIR)]} {
    set dir $env(SIGNOFF_DIR)
} else {
    set dir [file join $root build reset]
}
set sources [list \
    [file join $root benches logic thr_search_reset.sv] \
    [file join $root rtl thr_search.sv]]

puts "reset: compiling and running thr_search_reset in $dir"
if {[catch {
    set output [rtl::run $dir thr_search_reset $sources]
    puts $output
    rtl::figure $output unknowns "thr_search reset test: end"
} message]} {
    puts "reset: $message"
    exit 1
}
