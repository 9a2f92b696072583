# Effective transconductance of one inverter, or of each inverter pair of a whole-circuit run

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] kq_fourier.tcl]

set usage "usage: tclsh kq_gm_eff.tcl FILE FREQ_GHZ \[--periods N | --from TIME_NS\] \[--sign 1|-1\]"

proc progress {text} {
    puts stderr "kq_gm_eff: $text"
}

# Parse the command line
proc parse {arguments} {
    global usage
    if {[llength $arguments] < 2} {
        error "FILE and FREQ_GHZ are required\n$usage"
    }
    set options [dict create file [lindex $arguments 0] freq_ghz [lindex $arguments 1] \
        periods 8 from {} sign 1]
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
            --sign {
                if {$value ni {1 +1 -1}} {
                    error "--sign '$value' is neither 1 nor -1\n$usage"
                }
                dict set options sign [expr {int($value)}]
            }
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

# Names of the inverter pairs in a whole-circuit table
proc pair_names {table} {
    set names {}
    foreach vector [dict get $table names] {
        if {[regexp {^g_([a-z0-9]+)$} [string tolower $vector] -> pair]} {
            lappend names $pair
        }
    }
    return $names
}

# gm,eff and xi of every pair in a whole-circuit table
proc pairs {options table} {
    set path [dict get $options file]
    set frequency [expr {[dict get $options freq_ghz] * 1e9}]
    set times [kq_fourier::column $table 0]
    if {[dict get $options from] ne ""} {
        set window [list kq_fourier::window_from $times $frequency \
            [expr {[dict get $options from] * 1e-9}]]
    } else {
        set window [list kq_fourier::window_last $times $frequency [dict get $options periods]]
    }
    if {[catch $window found]} {
        error "$path: $found"
    }
    lassign $found t0 t1
    progress [format "window %.4f to %.4f ns, %d periods at %.4f GHz" \
        [expr {$t0 * 1e9}] [expr {$t1 * 1e9}] [expr {round(($t1 - $t0) * $frequency)}] \
        [dict get $options freq_ghz]]
    set lines {}
    foreach pair [pair_names $table] {
        set gate [kq_fourier::column $table [kq_fourier::find_column $table g_$pair voltage]]
        set current [kq_fourier::column $table [kq_fourier::find_column $table i_$pair current]]
        lassign [kq_fourier::fundamental $times $gate $frequency $t0 $t1] gateAmplitude gatePhase
        lassign [kq_fourier::fundamental $times $current $frequency $t0 $t1] currentAmplitude currentPhase
        if {[dict get $options sign] < 0} {
            set currentPhase [kq_fourier::wrap_deg [expr {$currentPhase + 180.0}]]
        }
        if {!($gateAmplitude > 0.0)} {
            error "pair $pair: the gate voltage has no fundamental at [dict get $options freq_ghz] GHz"
        }
        progress [format "pair %s: gate %.5f V at %.4f deg, output current %.3f uA at %.4f deg" \
            $pair $gateAmplitude $gatePhase [expr {$currentAmplitude * 1e6}] $currentPhase]
        lappend lines [kq_fourier::figure gm_eff_ms_$pair %.4f [expr {$currentAmplitude / $gateAmplitude * 1e3}]]
        lappend lines [kq_fourier::figure xi_deg_$pair %.4f \
            [kq_fourier::wrap_deg [expr {$currentPhase - $gatePhase - 180.0}]]]
        lappend lines [kq_fourier::figure v_amp_v_$pair %.5f $gateAmplitude]
        set drainIndex [kq_fourier::find_column $table d_$pair voltage 0]
        if {$drainIndex ne ""} {
            lassign [kq_fourier::fundamental $times [kq_fourier::column $table $drainIndex] \
                $frequency $t0 $t1] drainAmplitude drainPhase
            lappend lines [kq_fourier::figure vd_amp_v_$pair %.5f $drainAmplitude]
            lappend lines [kq_fourier::figure vd_phase_deg_$pair %.4f \
                [kq_fourier::wrap_deg [expr {$drainPhase - $gatePhase}]]]
        }
    }
    puts [join $lines "\n"]
}

proc main {arguments} {
    set options [parse $arguments]
    set path [dict get $options file]
    set frequency [expr {[dict get $options freq_ghz] * 1e9}]

    # Read the table; pair columns g_NAME and i_NAME mean a whole-circuit run
    progress "reading $path"
    set table [kq_fourier::read_table $path]
    if {[kq_fourier::find_column $table vd current 0] eq "" && [llength [pair_names $table]] > 0} {
        return [pairs $options $table]
    }
    set times [kq_fourier::column $table 0]
    set gateIndex [kq_fourier::find_column $table g voltage]
    set currentIndex [kq_fourier::find_column $table vd current]
    set drainIndex [kq_fourier::find_column $table d voltage 0]
    foreach index [list $gateIndex $currentIndex $drainIndex] {
        if {$index eq "0"} {
            error "$path: the time column cannot stand for a signal"
        }
    }
    set gate [kq_fourier::column $table $gateIndex]
    set current [kq_fourier::column $table $currentIndex]
    progress [format "%d rows from %.4f to %.4f ns, drain current taken as %si(vd)" \
        [llength $times] [expr {[lindex $times 0] * 1e9}] [expr {[lindex $times end] * 1e9}] \
        [expr {[dict get $options sign] < 0 ? "-" : ""}]]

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
    progress [format "window %.4f to %.4f ns, %d periods at %.4f GHz" \
        [expr {$t0 * 1e9}] [expr {$t1 * 1e9}] [expr {round(($t1 - $t0) * $frequency)}] \
        [dict get $options freq_ghz]]

    # Take the fundamentals
    lassign [kq_fourier::fundamental $times $gate $frequency $t0 $t1] gateAmplitude gatePhase
    lassign [kq_fourier::fundamental $times $current $frequency $t0 $t1] currentAmplitude currentPhase
    if {[dict get $options sign] < 0} {
        set currentPhase [kq_fourier::wrap_deg [expr {$currentPhase + 180.0}]]
    }
    progress [format "gate %.5f V at %.4f deg, drain current %.3f uA at %.4f deg" \
        $gateAmplitude $gatePhase [expr {$currentAmplitude * 1e6}] $currentPhase]
    if {!($gateAmplitude > 0.0)} {
        error "the gate voltage has no fundamental at [dict get $options freq_ghz] GHz"
    }

    # Compare with an inverting transconductor
    set gm [expr {$currentAmplitude / $gateAmplitude * 1e3}]
    set xi [kq_fourier::wrap_deg [expr {$currentPhase - $gatePhase - 180.0}]]
    set lines {}
    lappend lines [kq_fourier::figure gm_eff_ms %.4f $gm]
    lappend lines [kq_fourier::figure xi_deg %.4f $xi]
    lappend lines [kq_fourier::figure v_amp_v %.5f $gateAmplitude]
    lappend lines [kq_fourier::figure i_amp_ua %.3f [expr {$currentAmplitude * 1e6}]]

    # Refer the drain to the gate
    if {$drainIndex ne ""} {
        set drain [kq_fourier::column $table $drainIndex]
        lassign [kq_fourier::fundamental $times $drain $frequency $t0 $t1] drainAmplitude drainPhase
        progress [format "drain %.5f V at %.4f deg" $drainAmplitude $drainPhase]
        lappend lines [kq_fourier::figure vd_amp_v %.5f $drainAmplitude]
        lappend lines [kq_fourier::figure vd_phase_deg %.4f \
            [kq_fourier::wrap_deg [expr {$drainPhase - $gatePhase}]]]
    } else {
        progress "no v(d) column, drain figures left out"
    }
    puts [join $lines "\n"]
}

if {[catch {main $argv} message]} {
    puts stderr "kq_gm_eff: error: $message"
    exit 1
}
