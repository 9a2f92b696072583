# Logic and band table tests

package require Tcl 8.6

set root [file dirname [file normalize [info script]]]
set suites {
    band/band_table.tcl
    band/band_table_sv.tcl
    band/band_pins.tcl
    logic/netlist_spice.tcl
    logic/decoder_rtl.tcl
    logic/decoder_spice.tcl
}
set passed 0
set failed 0
set summary {}

foreach suite $suites {
    set path [file join $root $suite]
    puts "== $suite"
    if {![file readable $path]} {
        puts "FAIL cannot read $path"
        incr failed
        lappend summary "$suite: missing"
        continue
    }

    # Run one suite and echo its progress
    set channel [open |[list [info nameofexecutable] $path 2>@1] r]
    set closing {}
    while {[gets $channel line] >= 0} {
        puts $line
        flush stdout
        if {[regexp {^(\d+) passed, (\d+) failed$} $line -> suite_passed suite_failed]} {
            set closing [list $suite_passed $suite_failed]
        }
    }
    set status [catch {close $channel} message]

    # A suite without its closing line counts as one failure
    if {[llength $closing] == 0} {
        puts "FAIL $suite ended without a closing line (exit status $status)"
        incr failed
        lappend summary "$suite: no closing line"
        continue
    }
    lassign $closing suite_passed suite_failed
    if {$status && $suite_failed == 0} {
        puts "FAIL $suite exited with an error after reporting no failure"
        incr suite_failed
    }
    incr passed $suite_passed
    incr failed $suite_failed
    lappend summary "$suite: $suite_passed passed, $suite_failed failed"
}

puts "== summary"
foreach line $summary {
    puts $line
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
