# Band decoder gate netlist in ngspice

package require Tcl 8.6

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tests kq_test.tcl]

proc fail_now {message} {
    global passed failed
    puts "FAIL $message"
    incr failed
    puts "$passed passed, $failed failed"
    exit 1
}

# Locate kit, netlist and run folder
if {![info exists env(PDK_ROOT)]} {
    fail_now "PDK_ROOT is not set"
}
set kit [file join $env(PDK_ROOT) ihp-sg13g2]
set models [file join $kit libs.tech ngspice models cornerMOSlv.lib]
set osdi [file join $kit libs.tech ngspice osdi psp103.osdi]
set cells [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set netlist [file join $root build logic kq_band_decoder.spice]
foreach path [list $models $osdi $cells $netlist] {
    if {![file readable $path]} {
        fail_now "cannot read $path"
    }
}
if {[info exists env(KQ_RUN_DIR)]} {
    set run_dir [file join [file normalize $env(KQ_RUN_DIR)] logic]
} else {
    set run_dir [file join $root build tests logic]
}
file mkdir $run_dir

# Write ngspice start-up file
set channel [open [file join $run_dir .spiceinit] w]
puts $channel "set num_threads=1"
puts $channel "set ng_nomodcheck"
puts $channel "osdi $osdi"
close $channel

# Expected outputs of one code
proc expected {code} {
    set levels [dict create]
    for {set segment 0} {$segment < 7} {incr segment} {
        set on [expr {$code > $segment}]
        dict set levels en$segment $on
        dict set levels en_b$segment [expr {!$on}]
    }
    return $levels
}

set outputs {}
for {set segment 0} {$segment < 7} {incr segment} { lappend outputs en$segment }
for {set segment 0} {$segment < 7} {incr segment} { lappend outputs en_b$segment }
set slot_ns 2.0
set edge_ns 0.05

# Write one deck per corner
proc write_deck {path corner supply temperature} {
    global models cells netlist outputs slot_ns edge_ns
    set deck {}
    lappend deck "band decoder gate netlist, $corner, $supply V, $temperature C"
    lappend deck ".lib $models mos_$corner"
    lappend deck ".include $cells"
    lappend deck ".include $netlist"
    lappend deck ".temp $temperature"
    lappend deck ".param vdd = $supply"
    lappend deck ""
    lappend deck "vvdd vdd 0 {vdd}"
    lappend deck "vvss vss 0 0"
    lappend deck "xdecoder band0 band1 band2 [join $outputs] vdd vss kq_band_decoder"

    # Step the codes 0 to 7
    for {set bit 0} {$bit < 3} {incr bit} {
        set points "0 0"
        set level 0
        for {set code 1} {$code < 8} {incr code} {
            set next [expr {($code >> $bit) & 1}]
            if {$next != $level} {
                set start [expr {$code * $slot_ns}]
                set end [expr {$start + $edge_ns}]
                append points [format " %.3fn %s %.3fn %s" $start [lindex {0 {{vdd}}} $level] $end [lindex {0 {{vdd}}} $next]]
                set level $next
            }
        }
        lappend deck "vband$bit band$bit 0 pwl($points)"
    }
    foreach output $outputs {
        lappend deck "cload_$output $output vss 5f"
    }

    # Sample every output late in each slot
    lappend deck ".control"
    lappend deck [format "tran 5p %.1fn" [expr {8 * $slot_ns}]]
    for {set code 0} {$code < 8} {incr code} {
        set time [format %.2fn [expr {($code + 0.9) * $slot_ns}]]
        foreach output $outputs {
            lappend deck "meas tran sample_${code}_$output find v($output) at=$time"
            lappend deck "echo \"sample $code $output \$&sample_${code}_$output\""
        }
    }
    lappend deck ".endc"
    lappend deck ".end"
    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel
}

set runs {
    {tt 1.08 27}
    {tt 1.32 27}
    {ss 1.08 -40}
    {ff 1.08 85}
}

foreach run $runs {
    lassign $run corner supply temperature
    set name "decoder_${corner}_[string map {. p} $supply]v_[string map {- m} $temperature]c"
    set deck [file join $run_dir $name.sp]
    set log [file join $run_dir $name.log]
    write_deck $deck $corner $supply $temperature
    puts "running $name"

    # Run ngspice in the run folder
    set env(SPICE_USERINIT_DIR) $run_dir
    set start_dir [pwd]
    cd $run_dir
    set status [catch {exec ngspice -b $name.sp >& $log} message]
    cd $start_dir
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status} {
        record 0 "$name: ngspice stopped: [string range $message 0 200] (see $log)"
        continue
    }

    # Read samples
    set samples [dict create]
    foreach line [split $text \n] {
        if {[regexp {^sample (\d) (\S+) (\S+)$} $line -> code output value]} {
            dict set samples $code $output $value
        }
    }

    # Check every output of every code against its rail
    for {set code 0} {$code < 8} {incr code} {
        set faults {}
        dict for {output on} [expected $code] {
            if {![dict exists $samples $code $output]} {
                lappend faults "$output not sampled"
                continue
            }
            set value [dict get $samples $code $output]
            if {![string is double -strict $value]} {
                lappend faults "$output sample '$value' is not a number"
                continue
            }
            set rail [expr {$on ? $supply : 0.0}]
            if {abs($value - $rail) > 0.1 * $supply} {
                lappend faults [format "%s = %.3f V, expected %.2f V" $output $value $rail]
            }
        }
        if {[llength $faults] == 0} {
            record 1 "$name code $code: 14 outputs within 10% of their rails"
        } else {
            record 0 "$name code $code: [join $faults {, }]"
        }
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
