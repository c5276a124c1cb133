# Trim span and DNL

source [file join [file dirname [info script]] .. .. tcl measure.tcl]

puts "trim: reading the code sweep"
lassign [measure::read_table [file join $env(SIGNOFF_DIR) trim.txt] 2] codes levels
if {[llength $codes] != 256} {
    error "trim: [llength $codes] codes instead of 256"
}
set expected 0
foreach code $codes {
    if {$code != $expected} {
        error "trim: code $code where $expected was expected"
    }
    incr expected
}

puts "span_v = [format %.5f [expr {[lindex $levels end] - [lindex $levels 0]}]]"
puts "dnl_lsb = [format %.5f [measure::dnl_lsb $levels]]"
puts "ref_min_v = [format %.5f [lindex $levels 0]]"
puts "ref_max_v = [format %.5f [lindex $levels end]]"
