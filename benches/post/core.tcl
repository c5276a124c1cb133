# Drawn core margins and wiring

source [file join [file dirname [info script]] .. .. tcl measure.tcl]

set run $env(SIGNOFF_DIR)

# margins at both trim ends
foreach {figure loop} {preamp_hg_pm_deg pa buffer_pm_deg buf} {
    set margins {}
    foreach level {0.14 0.66} {
        set pm [measure::margin_from_files [file join $run loop_${loop}_$level]]
        puts "core: $loop loop, tap [format %.0f [expr {$level * 1000}]] mV at 1.8 V: [format %.1f $pm] degrees"
        lappend margins $pm
    }
    puts "$figure = [format %.2f [measure::worst $margins 45 {}]]"
}

# Sum the extracted wiring capacitance on IN and PA over both cells that
# carry them. The OTA's ports for them are INN and OUT.
set netlist [file join $run cells.spice]
set in_farad [expr {[measure::net_capacitance $netlist preamp_ota INN]
                    + [measure::net_capacitance $netlist preamp_feedback IN]}]
set pa_farad [expr {[measure::net_capacitance $netlist preamp_ota OUT]
                    + [measure::net_capacitance $netlist preamp_feedback PA]}]
puts "in_wiring_ff = [format %.1f [expr {$in_farad * 1e15}]]"
puts "pa_wiring_ff = [format %.1f [expr {$pa_farad * 1e15}]]"
