# Quadrature figures of the four outputs

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] kq_fourier.tcl]

set usage "usage: tclsh kq_quad.tcl FILE FREQ_GHZ \[--periods N | --from TIME_NS\]"
set outputs {out_i_p out_q_p out_i_n out_q_n}
set labels {i_p q_p i_n q_n}

proc progress {text} {
    puts stderr "kq_quad: $text"
}

# Parse the command line
proc parse {arguments} {
    global usage
    if {[llength $arguments] < 2} {
        error "FILE and FREQ_GHZ are required\n$usage"
    }
    set options [dict create file [lindex $arguments 0] freq_ghz [lindex $arguments 1] \
        periods 8 from {}]
    set periodsGiven 0
    set rest [lrange $arguments 2 end]
    while {[llength $rest] > 0} {
        set rest [lassign $rest option]
        if {[llength $rest] == 0} {
            error "option '$option' needs a value\n$usage"
        }
        set rest [lassign $rest value]
        switch -- $option {
            --periods {
                dict set options periods $value
                set periodsGiven 1
            }
            --from { dict set options from $value }
            default { error "unknown option '$option'\n$usage" }
        }
    }
    set frequency [dict get $options freq_ghz]
    if {![string is double -strict $frequency] || $frequency <= 0} {
        error "FREQ_GHZ '$frequency' is not a positive number\n$usage"
    }
    set from [dict get $options from]
    if {$from ne "" && ![string is double -strict $from]} {
        error "--from '$from' is not a number of nanoseconds\n$usage"
    }
    if {$from ne "" && $periodsGiven} {
        error "give --periods or --from, not both\n$usage"
    }
    return $options
}

# Subtract two phasors
proc difference {amplitudeA phaseA amplitudeB phaseB} {
    set scale [expr {acos(-1.0) / 180.0}]
    set real [expr {$amplitudeA * cos($phaseA * $scale) - $amplitudeB * cos($phaseB * $scale)}]
    set imaginary [expr {$amplitudeA * sin($phaseA * $scale) - $amplitudeB * sin($phaseB * $scale)}]
    return [list [expr {hypot($real, $imaginary)}] [expr {atan2($imaginary, $real) / $scale}]]
}

proc main {arguments} {
    global outputs labels
    set options [parse $arguments]
    set frequency [expr {[dict get $options freq_ghz] * 1e9}]

    # Read the outputs
    progress "reading [dict get $options file]"
    set table [kq_fourier::read_table [dict get $options file]]
    set times [kq_fourier::column $table 0]
    set columns {}
    foreach output $outputs {
        set index [kq_fourier::find_column $table $output voltage]
        if {$index == 0} {
            error "[dict get $options file]: $output cannot be the time column"
        }
        lappend columns [kq_fourier::column $table $index]
    }
    progress [format "%d rows from %.4f to %.4f ns" [llength $times] \
        [expr {[lindex $times 0] * 1e9}] [expr {[lindex $times end] * 1e9}]]

    # Choose the window
    if {[dict get $options from] ne ""} {
        set window [list kq_fourier::window_from $times $frequency \
            [expr {[dict get $options from] * 1e-9}]]
    } else {
        set window [list kq_fourier::window_last $times $frequency [dict get $options periods]]
    }
    if {[catch $window found]} {
        error "[dict get $options file]: $found"
    }
    lassign $found t0 t1
    set periods [expr {round(($t1 - $t0) * $frequency)}]
    progress [format "window %.4f to %.4f ns, %d periods at %.4f GHz" \
        [expr {$t0 * 1e9}] [expr {$t1 * 1e9}] $periods [dict get $options freq_ghz]]

    # Take each fundamental and swing
    set amplitudes {}
    set phases {}
    set swings {}
    foreach output $outputs values $columns {
        lassign [kq_fourier::fundamental $times $values $frequency $t0 $t1] amplitude phase
        set swing [kq_fourier::peak_to_peak $times $values $t0 $t1]
        progress [format "%s: amplitude %.5f V, phase %.4f deg, swing %.4f V" \
            $output $amplitude $phase $swing]
        if {!($amplitude > 0.0)} {
            error "$output has no fundamental at [dict get $options freq_ghz] GHz,\
                so no phase or ratio can be formed"
        }
        lappend amplitudes $amplitude
        lappend phases $phase
        lappend swings $swing
    }

    # Take the steps around the ring
    set steps {}
    set order 1
    set worst 0.0
    for {set index 0} {$index < 4} {incr index} {
        set next [expr {($index + 1) % 4}]
        set step [kq_fourier::wrap_deg [expr {[lindex $phases $index] - [lindex $phases $next]}]]
        lappend steps $step
        if {$step < 45.0 || $step > 135.0} {
            set order 0
        }
        set worst [expr {max($worst, abs($step - 90.0))}]
    }

    # Compare the differential pairs
    lassign [difference [lindex $amplitudes 0] [lindex $phases 0] \
        [lindex $amplitudes 2] [lindex $phases 2]] amplitudeI phaseI
    lassign [difference [lindex $amplitudes 1] [lindex $phases 1] \
        [lindex $amplitudes 3] [lindex $phases 3]] amplitudeQ phaseQ
    if {!($amplitudeI > 0.0) || !($amplitudeQ > 0.0)} {
        error "a differential output (I+ - I- or Q+ - Q-) has no fundamental"
    }
    set iq [kq_fourier::wrap_deg [expr {$phaseI - $phaseQ - 90.0}]]

    # Find the worst ratio and swing
    set sorted [lsort -real $amplitudes]
    set imbalance [expr {20.0 * log10([lindex $sorted end] / [lindex $sorted 0])}]
    set swingMin [lindex [lsort -real $swings] 0]

    # Print the figures
    set lines {}
    lappend lines "order_ok = $order"
    lappend lines [kq_fourier::figure phase_err_deg %.4f $worst]
    lappend lines [kq_fourier::figure phase_iq_deg %.4f $iq]
    lappend lines [kq_fourier::figure amp_imb_db %.4f $imbalance]
    lappend lines [kq_fourier::figure swing_min_vpp %.4f $swingMin]
    set number 0
    foreach step $steps {
        lappend lines [kq_fourier::figure step_[incr number]_deg %.4f $step]
    }
    foreach label $labels amplitude $amplitudes {
        lappend lines [kq_fourier::figure amp_${label}_v %.5f $amplitude]
    }
    puts [join $lines "\n"]
}

if {[catch {main $argv} message]} {
    puts stderr "kq_quad: error: $message"
    exit 1
}
