# Band decoder in Icarus, RTL and gate netlist

package require Tcl 8.6

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set bench [file join $root tests logic tb_kq_band_decoder.sv]
source [file join $root tests kq_test.tcl]

# Locate sources and run folder
if {[info exists env(KQ_RUN_DIR)]} {
    set run_dir [file join [file normalize $env(KQ_RUN_DIR)] logic]
} else {
    set run_dir [file join $root build tests logic]
}
file mkdir $run_dir
set views [list rtl [list [file join $root rtl kq_band_decoder.sv]]]
if {[info exists env(PDK_ROOT)]} {
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    lappend views gate [list [file join $models sg13g2_udp.v] [file join $models sg13g2_stdcell.v] \
        [file join $root build logic kq_band_decoder.v]]
} else {
    record 0 "gate: PDK_ROOT is not set"
}

foreach {view sources} $views {
    set missing {}
    foreach path $sources {
        if {![file readable $path]} {
            lappend missing $path
        }
    }
    if {[llength $missing] > 0} {
        record 0 "$view: cannot read [join $missing {, }]"
        continue
    }

    # Compile and run one view
    # The kit's cell models draw 'sorry' notes from iverilog for their flip-flop timing checks, which the decoder does not use.
    puts "running tb_kq_band_decoder on the $view view"
    set image [file join $run_dir tb_kq_band_decoder_$view.vvp]
    file delete $image
    if {[catch {exec iverilog -g2012 -o $image {*}$sources $bench 2>@1} output] && ![file exists $image]} {
        record 0 "$view: iverilog failed: $output"
        continue
    }
    set status [catch {exec vvp -n $image 2>@1} output]

    # Count its checks
    set checks 0
    foreach line [split $output \n] {
        if {[regexp {^(ok  |FAIL) (.*)$} $line -> verdict text]} {
            record [expr {$verdict eq "ok  "}] "$view: $text"
            incr checks
        }
    }
    record [expr {$status == 0 && $checks == 8 && [regexp -line {^8 passed, 0 failed$} $output]}] "$view: all 8 codes checked"
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
