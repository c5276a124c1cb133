# Flow figures: worst slack over the corners and routing violations

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl flow.tcl]

lassign $argv route_log route_report
set corner_logs [lrange $argv 2 end]

if {[catch {
    set setup {}
    set hold {}
    foreach path $corner_logs {
        set slack [flowreport::slacks [flowreport::read_file $path]]
        puts "flow: [file rootname [file tail $path]]: setup slack [dict get $slack setup] ns, hold slack [dict get $slack hold] ns"
        lappend setup [dict get $slack setup]
        lappend hold [dict get $slack hold]
    }
    set violations [flowreport::route_violations \
        [flowreport::read_file $route_log] [flowreport::read_file $route_report]]
    set worst_setup [flowreport::worst $setup]
    set worst_hold [flowreport::worst $hold]
} message]} {
    puts "flow: $message"
    exit 1
}

puts "setup_slack_ns = $worst_setup"
puts "hold_slack_ns = $worst_hold"
puts "route_violations = $violations"
