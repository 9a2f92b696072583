# Quadrature figures of the four outputs

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] kq_fourier.tcl]

set usage "usage: tclsh kq_quad.tcl FILE FREQ_GHZ \[--periods N | --from TIME_NS\]\
    \[--windows 1|3\] \[--core I_P,Q_P,I_N,Q_N\] \[--nodes NET,...\]"
set outputs {out_i_p out_q_p out_i_n out_q_n}
set labels {i_p q_p i_n q_n}

# Settling limits
#
# A figure whose change between windows stays inside its floor counts as
# settled; above it, the changes must shrink. The phase floor is the scatter
# that the simulator itself leaves between windows of a settled core (about
# 0.02 deg at typical, reltol 1e-4). The phase steps must be within
# settleLimit of their extrapolated end value.
set floors [dict create deg 0.02 db 0.01 vpp 0.005]
set settleLimit 0.02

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
        periods 8 from {} windows 3 core {} nodes {}]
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
            --windows { dict set options windows $value }
            --core { dict set options core $value }
            --nodes { dict set options nodes $value }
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
    if {[dict get $options windows] ni {1 3}} {
        error "--windows '[dict get $options windows]' is neither 1 nor 3\n$usage"
    }
    set core [dict get $options core]
    if {$core ne ""} {
        set core [split $core ,]
        if {[llength $core] != 4 || "" in $core} {
            error "--core needs four net names separated by commas\n$usage"
        }
        dict set options core $core
    }
    set nodes [dict get $options nodes]
    if {$nodes ne ""} {
        set nodes [split $nodes ,]
        if {"" in $nodes || [llength [lsort -unique $nodes]] != [llength $nodes]} {
            error "--nodes needs distinct net names separated by commas\n$usage"
        }
        dict set options nodes $nodes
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

# Choose the windows
#
# Returns a list of {t0 t1} pairs, consecutive and of equal length, the last
# one ending where the chosen span ends.
proc windows {times frequency options} {
    set count [dict get $options windows]
    if {[dict get $options from] ne ""} {
        lassign [kq_fourier::window_from $times $frequency \
            [expr {[dict get $options from] * 1e-9}]] start end
        set periods [expr {int(round(($end - $start) * $frequency)) / $count}]
        if {$periods < 2} {
            error "fewer than 2 whole periods for each of $count windows"
        }
    } else {
        set periods [dict get $options periods]
        if {![string is integer -strict $periods] || $periods < 1} {
            error "period count '$periods' is not a whole number of at least 1"
        }
        lassign [kq_fourier::window_last $times $frequency [expr {$count * $periods}]] start end
    }
    set length [expr {$periods / double($frequency)}]
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        set t0 [expr {$start + $index * $length}]
        lappend result [list $t0 [expr {$t0 + $length}]]
    }
    return $result
}

# Measure four phases in one window
#
# Returns a dict of order, error, iq, imbalance, swing, steps and amplitudes
# for the columns taken in the order I+, Q+, I-, Q-.
proc measure {names times columns frequency t0 t1} {
    set amplitudes {}
    set phases {}
    set swings {}
    foreach name $names values $columns {
        lassign [kq_fourier::fundamental $times $values $frequency $t0 $t1] amplitude phase
        set swing [kq_fourier::peak_to_peak $times $values $t0 $t1]
        progress [format "%s: amplitude %.5f V, phase %.4f deg, swing %.4f V" \
            $name $amplitude $phase $swing]
        if {!($amplitude > 0.0)} {
            error "$name has no fundamental at [expr {$frequency * 1e-9}] GHz,\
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
        error "a differential pair (I+ - I- or Q+ - Q-) has no fundamental"
    }
    set iq [kq_fourier::wrap_deg [expr {$phaseI - $phaseQ - 90.0}]]

    # Find the worst ratio and swing
    set sorted [lsort -real $amplitudes]
    set imbalance [expr {20.0 * log10([lindex $sorted end] / [lindex $sorted 0])}]
    set swingMin [lindex [lsort -real $swings] 0]
    progress [format "steps %.4f %.4f %.4f %.4f deg, imbalance %.4f dB, swing %.4f V" \
        {*}$steps $imbalance $swingMin]
    return [dict create order $order error $worst iq $iq imbalance $imbalance \
        swing $swingMin steps $steps amplitudes $amplitudes]
}

# Estimate what is left to settle
#
# From three equally spaced values, d1 = F2 - F1 and d2 = F3 - F2. A decaying
# exponential has r = d2/d1 between -1 and 1, and F3 still lies
# d2 r / (1 - r) from its end value. Returns that signed remainder, or ""
# when a change above the floor does not shrink.
proc remainder {values floor {angle 0}} {
    lassign $values first second third
    set change1 [expr {$second - $first}]
    set change2 [expr {$third - $second}]
    if {$angle} {
        set change1 [kq_fourier::wrap_deg $change1]
        set change2 [kq_fourier::wrap_deg $change2]
    }
    if {abs($change2) <= $floor} {
        return $change2
    }
    set ratio [expr {abs($change1) > 0.0 ? $change2 / $change1 : 1.0}]
    if {abs($ratio) >= 1.0} {
        return {}
    }
    return [expr {$change2 * $ratio / (1.0 - $ratio)}]
}

# Print one set of figures
proc report {prefix result} {
    global labels
    set lines {}
    lappend lines "${prefix}order_ok = [dict get $result order]"
    lappend lines [kq_fourier::figure ${prefix}phase_err_deg %.4f [dict get $result error]]
    lappend lines [kq_fourier::figure ${prefix}phase_iq_deg %.4f [dict get $result iq]]
    lappend lines [kq_fourier::figure ${prefix}amp_imb_db %.4f [dict get $result imbalance]]
    lappend lines [kq_fourier::figure ${prefix}swing_min_vpp %.4f [dict get $result swing]]
    set number 0
    foreach step [dict get $result steps] {
        lappend lines [kq_fourier::figure ${prefix}step_[incr number]_deg %.4f $step]
    }
    foreach label $labels amplitude [dict get $result amplitudes] {
        lappend lines [kq_fourier::figure ${prefix}amp_${label}_v %.5f $amplitude]
    }
    return $lines
}

# Check and print the settling of one set
#
# Returns the figure lines and a list of problems, so that every set is
# measured and logged before the run is stopped.
proc settling {prefix results} {
    global floors settleLimit
    set lines {}
    set problems {}
    set checks {}
    foreach index {0 1 2 3} {
        lappend checks step_[expr {$index + 1}]_deg deg 1 [list steps $index]
    }
    lappend checks amp_imb_db db 0 imbalance swing_min_vpp vpp 0 swing
    foreach {name floor angle key} $checks {
        set values {}
        foreach result $results {
            if {[llength $key] == 2} {
                lappend values [lindex [dict get $result [lindex $key 0]] [lindex $key 1]]
            } else {
                lappend values [dict get $result $key]
            }
        }
        set left [remainder $values [dict get $floors $floor] $angle]
        if {$left eq ""} {
            lappend problems [format "%s%s does not decay over the three windows\
                (%.5f, %.5f, %.5f)" $prefix $name {*}$values]
            continue
        }
        progress [format "%s%s: %.5f, %.5f, %.5f, remaining %.5f" $prefix $name {*}$values $left]
        if {$angle && abs($left) > $settleLimit} {
            lappend problems [format "%s%s is still %.4f deg from its settled value (limit\
                %.2f deg)" $prefix $name $left $settleLimit]
        }
        lappend lines [kq_fourier::figure ${prefix}settle_$name %.4f $left]
    }
    return [list $lines $problems]
}

proc main {arguments} {
    global outputs
    set options [parse $arguments]
    set frequency [expr {[dict get $options freq_ghz] * 1e9}]

    # Read the outputs and the core's phase nets
    progress "reading [dict get $options file]"
    set table [kq_fourier::read_table [dict get $options file]]
    set times [kq_fourier::column $table 0]
    set sets [list {} $outputs]
    if {[dict get $options core] ne ""} {
        lappend sets core_ [dict get $options core]
    }
    set columnSets {}
    foreach {prefix names} $sets {
        set columns {}
        foreach name $names {
            set index [kq_fourier::find_column $table $name voltage]
            if {$index == 0} {
                error "[dict get $options file]: $name cannot be the time column"
            }
            lappend columns [kq_fourier::column $table $index]
        }
        lappend columnSets $columns
    }
    progress [format "%d rows from %.4f to %.4f ns" [llength $times] \
        [expr {[lindex $times 0] * 1e9}] [expr {[lindex $times end] * 1e9}]]

    # Choose the windows
    if {[catch {windows $times $frequency $options} spans]} {
        error "[dict get $options file]: $spans"
    }

    # Measure every set in every window
    set lines {}
    set problems {}
    foreach {prefix names} $sets columns $columnSets {
        set results {}
        foreach span $spans {
            lassign $span t0 t1
            progress [format "%swindow %.4f to %.4f ns, %d periods at %.4f GHz" $prefix \
                [expr {$t0 * 1e9}] [expr {$t1 * 1e9}] [expr {round(($t1 - $t0) * $frequency)}] \
                [dict get $options freq_ghz]]
            lappend results [measure $names $times $columns $frequency $t0 $t1]
        }
        lappend lines {*}[report $prefix [lindex $results end]]
        if {[llength $results] == 3} {
            lassign [settling $prefix $results] settled found
            lappend lines {*}$settled
            lappend problems {*}$found
        } else {
            progress "${prefix}one window: settling is not checked"
        }
    }

    # Print the swing of each named node in the last window
    lassign [lindex $spans end] t0 t1
    foreach name [dict get $options nodes] {
        set index [kq_fourier::find_column $table $name voltage]
        if {$index == 0} {
            error "[dict get $options file]: $name cannot be the time column"
        }
        set swing [kq_fourier::peak_to_peak $times [kq_fourier::column $table $index] $t0 $t1]
        progress [format "node %s: swing %.4f V" $name $swing]
        lappend lines [kq_fourier::figure node_${name}_vpp %.4f $swing]
    }
    if {[llength $problems] > 0} {
        error "[join $problems {; }]: the circuit has not settled under signal"
    }
    puts [join $lines "\n"]
}

if {[catch {main $argv} message]} {
    puts stderr "kq_quad: error: $message"
    exit 1
}
