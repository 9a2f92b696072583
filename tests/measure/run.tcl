# Measurement script tests

package require Tcl 8.6

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases measure]
set quad [file join $root scripts kq_quad.tcl]
set gm [file join $root scripts kq_gm_eff.tcl]
set coreNetlist [file join $root scripts kq_core_netlist.tcl]
set passed 0
set failed 0
set misses {}

source [file join $root scripts kq_fourier.tcl]

proc record {name problems} {
    global passed failed misses
    if {[llength $problems] == 0} {
        incr passed
        puts "  pass  $name"
    } else {
        incr failed
        lappend misses $name
        puts "  FAIL  $name: [join $problems {; }]"
    }
    flush stdout
}

proc near {value expected tolerance} {
    return [expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}]
}

# Run one command
#
# Returns the exit status, stdout and stderr of tclsh SCRIPT ARGUMENTS.
proc run_command {script arguments} {
    set channel [file tempfile errorPath]
    close $channel
    set status 0
    set pipe [open |[list [info nameofexecutable] $script {*}$arguments 2> $errorPath] r]
    set output [read $pipe]
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status -1
        }
    }
    set channel [open $errorPath r]
    set errors [read $channel]
    close $channel
    file delete $errorPath
    return [list $status $output $errors]
}

# Parse printed figures
proc parse_figures {output problemsName} {
    upvar 1 $problemsName problems
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {$line eq ""} {
            continue
        }
        if {![regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value]} {
            lappend problems "unparsed line '$line'"
            continue
        }
        if {[dict exists $figures $name]} {
            lappend problems "$name printed twice"
        }
        dict set figures $name $value
    }
    return $figures
}

# Check known figures
#
# Each check is {name = value tolerance} or {name abs value tolerance} (the
# magnitude, for angles near the wrap at 180 degrees) or {name >= value}.
# names lists every figure that must be printed, exactly once each.
proc expect_figures {name script arguments names checks} {
    set problems {}
    lassign [run_command $script $arguments] status output errors
    if {$status != 0} {
        record $name [list "exit status $status: [string trim $errors]"]
        return
    }
    set figures [parse_figures $output problems]
    foreach figure $names {
        if {![dict exists $figures $figure]} {
            lappend problems "$figure not printed"
        }
    }
    foreach figure [dict keys $figures] {
        if {$figure ni $names} {
            lappend problems "$figure printed but not expected"
        }
    }
    foreach check $checks {
        lassign $check figure operator expected tolerance
        if {![dict exists $figures $figure]} {
            continue
        }
        set value [dict get $figures $figure]
        switch -- $operator {
            = { set good [near $value $expected $tolerance] }
            abs { set good [expr {[string is double -strict $value] && [near [expr {abs($value)}] $expected $tolerance]}] }
            >= { set good [expr {[string is double -strict $value] && $value >= $expected}] }
            default { set good 0 }
        }
        if {!$good} {
            if {$operator eq ">="} {
                lappend problems "$figure = $value, expected at least $expected"
            } else {
                lappend problems "$figure = $value, expected $operator $expected +- $tolerance"
            }
        }
    }
    record $name $problems
}

# Check a failing case
#
# The command must exit non-zero, print nothing on stdout and name the fault
# on stderr.
proc expect_failure {name script arguments pattern} {
    set problems {}
    lassign [run_command $script $arguments] status output errors
    if {$status == 0} {
        lappend problems "exit status 0"
    }
    if {[string trim $output] ne ""} {
        lappend problems "printed on stdout: [string range [string trim $output] 0 80]"
    }
    if {![regexp -- "error: .*$pattern" $errors]} {
        lappend problems "message '[string trim $errors]' does not match '$pattern'"
    }
    record $name $problems
}

# Check inside the library
proc expect_library {name script} {
    if {[catch {uplevel #0 $script} message]} {
        record $name [list "error: $message"]
    } elseif {$message ne ""} {
        record $name [list $message]
    } else {
        record $name {}
    }
}

proc case {name} {
    global cases
    return [file join $cases $name.txt]
}

set quadNames {order_ok phase_err_deg phase_iq_deg amp_imb_db swing_min_vpp
    step_1_deg step_2_deg step_3_deg step_4_deg amp_i_p_v amp_q_p_v amp_i_n_v amp_q_n_v}
set settleNames {settle_step_1_deg settle_step_2_deg settle_step_3_deg settle_step_4_deg
    settle_amp_imb_db settle_swing_min_vpp}
set coreNames {}
foreach figure [concat $quadNames $settleNames] {
    lappend coreNames core_$figure
}
set gmNames {gm_eff_ms xi_deg v_amp_v i_amp_ua}
set gmDrainNames [concat $gmNames vd_amp_v vd_phase_deg]

# Set the tolerances
set degree 0.01
set decibel 0.002
set amplitude 0.0006
set swing 0.002

# An empty swingMin leaves the swing out, for outputs whose harmonic phase
# moves the peaks.
proc quad_checks {order error iq imbalance swingMin steps amplitudes} {
    global degree decibel amplitude swing
    set checks [list [list order_ok = $order 0] [list phase_err_deg = $error $degree] \
        [list phase_iq_deg = $iq $degree] [list amp_imb_db = $imbalance $decibel]]
    if {$swingMin ne ""} {
        lappend checks [list swing_min_vpp = $swingMin $swing]
    }
    set number 0
    foreach step $steps {
        lappend checks [list step_[incr number]_deg = $step $degree]
    }
    foreach label {i_p q_p i_n q_n} value $amplitudes {
        lappend checks [list amp_${label}_v = $value $amplitude]
    }
    return $checks
}

set up [expr {0.6 * pow(10.0, 0.3 / 20.0)}]
set spread [expr {20.0 * log10(0.612 / 0.582)}]
set double [expr {20.0 * log10(2.0)}]

puts "cases"

# Check the cases are current
#
# The generator writes a fresh set into a scratch folder, which must match the
# files in the case folder byte for byte.
expect_library cases_current {
    set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
        kq_measure_cases_[pid]]
    file delete -force $scratch
    exec [info nameofexecutable] [file join $cases make_cases.tcl] $scratch
    set problems {}
    set fresh [lsort [glob -nocomplain -directory $scratch -tails *.txt]]
    set committed [lsort [glob -nocomplain -directory $cases -tails *.txt]]
    if {[llength $fresh] == 0} {
        lappend problems "the generator wrote no case"
    }
    if {$fresh ne $committed} {
        lappend problems "case files differ: generated $fresh, present $committed"
    }
    foreach name $fresh {
        if {$name ni $committed} {
            continue
        }
        set channel [open [file join $scratch $name] rb]
        set new [read $channel]
        close $channel
        set channel [open [file join $cases $name] rb]
        set old [read $channel]
        close $channel
        if {$new ne $old} {
            lappend problems "$name is not what the generator writes"
        }
    }
    file delete -force $scratch
    join $problems "; "
}

puts "library"

# Check angle wrapping
expect_library wrap_deg {
    set problems {}
    foreach {angle wrapped} {0 0 180 180 -180 180 190 -170 -190 170 540 180 359 -1 -359 1} {
        set value [kq_fourier::wrap_deg $angle]
        if {abs($value - $wrapped) > 1e-12} {
            lappend problems "wrap_deg $angle = $value, expected $wrapped"
        }
    }
    join $problems "; "
}

# Check both windows
expect_library windows {
    set times {}
    for {set index 0} {$index <= 100} {incr index} {
        lappend times [expr {$index * 1e-11}]
    }
    set problems {}
    lassign [kq_fourier::window_last $times 5e9 3] t0 t1
    if {abs($t0 - 0.4e-9) > 1e-18 || abs($t1 - 1e-9) > 1e-18} {
        lappend problems "window_last gave $t0 $t1"
    }
    lassign [kq_fourier::window_from $times 5e9 0.1e-9] t0 t1
    if {abs($t0 - 0.1e-9) > 1e-18 || abs($t1 - 0.9e-9) > 1e-18} {
        lappend problems "window_from gave $t0 $t1"
    }
    if {![catch {kq_fourier::window_last $times 5e9 6}]} {
        lappend problems "window_last took 6 periods of 5"
    }
    if {![catch {kq_fourier::window_from $times 5e9 0.65e-9}]} {
        lappend problems "window_from took 1 period"
    }
    if {![catch {kq_fourier::check_span $times 1.9e9}]} {
        lappend problems "check_span took 1.9 periods"
    }
    join $problems "; "
}

# Check one tone off the grid
expect_library fundamental_tone {
    set pi [expr {acos(-1.0)}]
    set times {}
    set values {}
    set time 0.0
    set step 0
    while {$time < 2e-9} {
        lappend times $time
        lappend values [expr {0.3 + 0.5 * cos(2 * $pi * 5.4e9 * $time + 37 * $pi / 180)
            + 0.05 * cos(3 * (2 * $pi * 5.4e9 * $time) + 1.0)}]
        set time [expr {$time + (0.5 + 0.3 * sin([incr step] * 0.77)) * 1e-12}]
    }
    set t1 1.9e-9
    set t0 [expr {$t1 - 10 / 5.4e9}]
    lassign [kq_fourier::fundamental $times $values 5.4e9 $t0 $t1] amplitude phase
    set problems {}
    if {abs($amplitude - 0.5) > 1e-4} {
        lappend problems "amplitude $amplitude, expected 0.5"
    }
    if {abs($phase - 37.0) > 0.005} {
        lappend problems "phase $phase, expected 37"
    }
    if {![catch {kq_fourier::fundamental $times $values 5.4e9 $t0 [expr {$t1 - 0.5 / 5.4e9}]}]} {
        lappend problems "took a window of 9.5 periods"
    }
    join $problems "; "
}

# Check figure lines
expect_library figure_sign {
    set problems {}
    foreach {value text} {-0.00001 {x = 0.0000} -0.00006 {x = -0.0001} 0.5 {x = 0.5000}} {
        set line [kq_fourier::figure x %.4f $value]
        if {$line ne $text} {
            lappend problems "figure $value gave '$line', expected '$text'"
        }
    }
    join $problems "; "
}

# Check peak-to-peak
expect_library peak_to_peak {
    set times {0 1 2 3 4 5 6}
    set values {0 5 -2 7 1 -3 9}
    set problems {}
    set value [kq_fourier::peak_to_peak $times $values 0.5 5.5]
    if {abs($value - 10.0) > 1e-12} {
        lappend problems "peak_to_peak $value, expected 10"
    }
    set value [kq_fourier::peak_to_peak $times $values 1 3]
    if {abs($value - 9.0) > 1e-12} {
        lappend problems "peak_to_peak $value, expected 9"
    }
    join $problems "; "
}

puts "quadrature"

# Check exact quadrature
expect_figures quad_exact_5g4 $quad [list [case quad_exact_5g4] 5.4 --windows 1] $quadNames \
    [quad_checks 1 0 0 0 1.32 {90 90 90 90} {0.6 0.6 0.6 0.6}]
expect_figures quad_exact_periods_4 $quad [list [case quad_exact_5g4] 5.4 --periods 4 --windows 1] $quadNames \
    [quad_checks 1 0 0 0 1.32 {90 90 90 90} {0.6 0.6 0.6 0.6}]
expect_figures quad_exact_from $quad [list [case quad_exact_5g4] 5.4 --from 0.2 --windows 1] $quadNames \
    [quad_checks 1 0 0 0 1.32 {90 90 90 90} {0.6 0.6 0.6 0.6}]
expect_figures quad_columns_5g9 $quad [list [case quad_columns_5g9] 5.9 --periods 4 --windows 1] $quadNames \
    [quad_checks 1 0 0 0 1.32 {90 90 90 90} {0.6 0.6 0.6 0.6}]
expect_figures quad_wrong_frequency $quad [list [case quad_exact_5g4] 4.9 --periods 6 --windows 1] $quadNames \
    [list {amp_i_p_v >= 0} {phase_err_deg >= 0.5}]

# Check one degree skews
expect_figures quad_skew_qp_lag $quad [list [case quad_skew_qp_lag] 5.4 --periods 4 --windows 1] $quadNames \
    [quad_checks 1 1 0.5 0 {} {91 89 90 90} {0.6 0.6 0.6 0.6}]
expect_figures quad_skew_qn_early $quad [list [case quad_skew_qn_early] 5.4 --periods 4 --windows 1] $quadNames \
    [quad_checks 1 1 -0.5 0 {} {90 90 89 91} {0.6 0.6 0.6 0.6}]
expect_figures quad_skew_in_lag_4g9 $quad [list [case quad_skew_in_lag] 4.9 --periods 4 --windows 1] $quadNames \
    [quad_checks 1 1 -0.5 0 1.32 {90 91 89 90} {0.6 0.6 0.6 0.6}]

# Check wrong phase orders
expect_figures quad_swap_ip_qp $quad [list [case quad_swap_ip_qp] 5.4 --periods 4 --windows 1] $quadNames \
    [list {order_ok = 0 0} {phase_err_deg >= 179.99} {step_1_deg = -90 0.01} \
    {step_2_deg abs 180 0.01} {step_3_deg = 90 0.01} {step_4_deg abs 180 0.01} \
    {phase_iq_deg = -90 0.01}]
expect_figures quad_reverse $quad [list [case quad_reverse] 5.4 --periods 4 --windows 1] $quadNames \
    [list {order_ok = 0 0} {phase_err_deg = 180 0.01} {step_1_deg = -90 0.01} \
    {step_2_deg = -90 0.01} {step_3_deg = -90 0.01} {step_4_deg = -90 0.01} \
    {phase_iq_deg abs 180 0.01} {amp_imb_db = 0 0.002}]
expect_figures quad_step_inside $quad [list [case quad_step_inside] 5.4 --periods 4 --windows 1] $quadNames \
    [quad_checks 1 40 -20 0 1.32 {50 130 90 90} {0.6 0.6 0.6 0.6}]
expect_figures quad_step_outside $quad [list [case quad_step_outside] 5.4 --periods 4 --windows 1] $quadNames \
    [quad_checks 0 50 -25 0 1.32 {40 140 90 90} {0.6 0.6 0.6 0.6}]

# Check unequal amplitudes
expect_figures quad_amp_ip_high $quad [list [case quad_amp_ip_high] 5.4 --periods 4 --windows 1] $quadNames \
    [quad_checks 1 0 0 0.3 1.32 {90 90 90 90} [list $up 0.6 0.6 0.6]]
expect_figures quad_amp_qp_high $quad [list [case quad_amp_qp_high] 5.4 --periods 4 --windows 1] $quadNames \
    [quad_checks 1 0 0 0.3 1.32 {90 90 90 90} [list 0.6 $up 0.6 0.6]]
expect_figures quad_amp_spread_a $quad [list [case quad_amp_spread_a] 5.4 --periods 4 --windows 1] $quadNames \
    [quad_checks 1 0 0 $spread [expr {2.2 * 0.582}] {90 90 90 90} {0.600 0.582 0.612 0.594}]
expect_figures quad_amp_spread_b $quad [list [case quad_amp_spread_b] 5.4 --periods 4 --windows 1] $quadNames \
    [quad_checks 1 0 0 $spread [expr {2.2 * 0.582}] {90 90 90 90} {0.612 0.600 0.594 0.582}]
expect_figures quad_double_qn $quad [list [case quad_double_qn] 5.4 --periods 4 --windows 1] $quadNames \
    [quad_checks 1 0 0 $double 1.32 {90 90 90 90} {0.6 0.6 0.6 1.2}]
expect_figures quad_half_ip $quad [list [case quad_half_ip] 5.4 --periods 4 --windows 1] $quadNames \
    [quad_checks 1 0 0 $double 0.66 {90 90 90 90} {0.3 0.6 0.6 0.6}]
expect_figures quad_harmonic_unequal $quad [list [case quad_harmonic_unequal] 5.4 --periods 4 --windows 1] $quadNames \
    [quad_checks 1 0 0 0 1.2 {90 90 90 90} {0.6 0.6 0.6 0.6}]

puts "settling"

# Check a settled record
expect_figures quad_exact_windows $quad [list [case quad_core] 5.4 --periods 4] \
    [concat $quadNames $settleNames] \
    [concat [quad_checks 1 0 0 0 1.32 {90 90 90 90} {0.6 0.6 0.6 0.6}] \
    {{settle_step_1_deg = 0 0.01} {settle_step_2_deg = 0 0.01} {settle_step_3_deg = 0 0.01}
    {settle_step_4_deg = 0 0.01} {settle_amp_imb_db = 0 0.01} {settle_swing_min_vpp = 0 0.005}}]

# Check a fast exponential drift
#
# Q+ lags by 0.6 exp(-t/0.5 ns) degrees; the windows are 4 periods from 0.5
# periods on. Over the last window the lag averages m3, which is also what is
# still to come off step 1 (and to come on step 2).
set length [expr {4 / 5.4e9}]
set last [expr {8.5 / 5.4e9}]
set m3 [expr {0.6 * 0.5e-9 / $length * (exp(-$last / 0.5e-9) - exp(-($last + $length) / 0.5e-9))}]
expect_figures quad_settle_fast $quad [list [case quad_settle_fast] 5.4 --periods 4] \
    [concat $quadNames $settleNames] \
    [list [list step_1_deg = [expr {90 + $m3}] 0.003] [list step_2_deg = [expr {90 - $m3}] 0.003] \
    [list settle_step_1_deg = [expr {-$m3}] 0.003] [list settle_step_2_deg = $m3 0.003] \
    {settle_step_3_deg = 0 0.003} {settle_step_4_deg = 0 0.003}]

# Check drifts that must stop the run
expect_failure quad_settle_slow $quad [list [case quad_settle_slow] 5.4 --periods 4] \
    "step_1_deg .*has not settled under signal"
expect_failure quad_settle_ramp $quad [list [case quad_settle_ramp] 5.4 --periods 4] \
    "step_1_deg does not decay"

puts "core phase nets"

# Check the core's figures beside the outputs
set coreHigh [expr {0.3 * pow(10.0, 1.0 / 20.0)}]
expect_figures quad_core $quad [list [case quad_core] 5.4 --periods 4 --core b0,b1,b2,b3] \
    [concat $quadNames $settleNames $coreNames] \
    [concat [quad_checks 1 0 0 0 1.32 {90 90 90 90} {0.6 0.6 0.6 0.6}] \
    [list {core_order_ok = 1 0} {core_phase_err_deg = 1 0.01} {core_phase_iq_deg = 0.5 0.01} \
    {core_amp_imb_db = 1 0.002} {core_swing_min_vpp = 0.66 0.002} \
    {core_step_1_deg = 91 0.01} {core_step_2_deg = 89 0.01} {core_step_3_deg = 90 0.01} \
    {core_step_4_deg = 90 0.01} {core_amp_i_p_v = 0.3 0.0006} \
    [list core_amp_i_n_v = $coreHigh 0.0006] {core_settle_step_1_deg = 0 0.01}]]
expect_failure quad_core_missing $quad [list [case quad_settle_fast] 5.4 --periods 4 --core b0,b1,b2,b3] \
    "no voltage vector named b0"
expect_failure quad_core_three $quad [list [case quad_core] 5.4 --periods 4 --core b0,b1,b2] \
    "four net names"

# Check the node swings: 0.66 V for the 0.3 V core net with its third harmonic, 1 dB more on I-
expect_figures quad_nodes $quad [list [case quad_core] 5.4 --periods 4 --nodes b2,b0] \
    [concat $quadNames $settleNames node_b2_vpp node_b0_vpp] \
    [list {node_b0_vpp = 0.66 0.002} [list node_b2_vpp = [expr {0.66 * pow(10.0, 1.0 / 20.0)}] 0.002]]
expect_failure quad_nodes_missing $quad [list [case quad_core] 5.4 --periods 4 --nodes b0,p] \
    "no voltage vector named p"
expect_failure quad_nodes_repeated $quad [list [case quad_core] 5.4 --periods 4 --nodes b0,b0] \
    "distinct net names"
expect_failure quad_windows_two $quad [list [case quad_core] 5.4 --periods 4 --windows 2] \
    "neither 1 nor 3"

puts "effective transconductance"

# Check both polarities
set lag5 [list {gm_eff_ms = 2.0 0.002} {xi_deg = -5.0 0.01} {v_amp_v = 0.2 0.0002} \
    {i_amp_ua = 400 0.4} {vd_amp_v = 0.35 0.0004} {vd_phase_deg = 160 0.01}]
expect_figures gm_lag5 $gm [list [case gm_lag5] 5.4] $gmDrainNames $lag5
expect_figures gm_lag5_sign $gm [list [case gm_lag5_negated] 5.4 --periods 4 --sign -1] $gmDrainNames $lag5
expect_figures gm_lag5_sign_missing $gm [list [case gm_lag5_negated] 5.4 --periods 4] $gmDrainNames \
    [list {gm_eff_ms = 2.0 0.002} {xi_deg = 175.0 0.01}]
expect_figures gm_noninverting $gm [list [case gm_noninverting] 5.4 --periods 4] $gmNames \
    [list {gm_eff_ms = 2.0 0.002} {xi_deg abs 180 0.01}]
expect_figures gm_double_5g9 $gm [list [case gm_double] 5.9 --periods 4] $gmNames \
    [list {gm_eff_ms = 4.0 0.004} {xi_deg = -5.0 0.01} {v_amp_v = 0.2 0.0002} {i_amp_ua = 800 0.8}]

puts "faulty input"

# Check the base of the faults
expect_figures quad_short_base $quad [list [case quad_short_base] 5.4 --periods 2 --windows 1] $quadNames \
    [quad_checks 1 0 0 0 1.32 {90 90 90 90} {0.6 0.6 0.6 0.6}]

# Check input faults
expect_failure quad_missing_file $quad [list [case no_such_case] 5.4 --windows 1] "no such file"
expect_failure quad_truncated_row $quad [list [case bad_truncated] 5.4 --periods 2 --windows 1] "fields where the header names 5"
expect_failure quad_short $quad [list [case bad_short] 5.4 --windows 1] "fewer than 2 whole periods"
expect_failure quad_short_one_period $quad [list [case bad_short] 5.4 --periods 1 --windows 1] "fewer than 2 whole periods"
expect_failure quad_garbled $quad [list [case bad_garbled] 5.4 --periods 2 --windows 1] "is not a number"
expect_failure quad_nan $quad [list [case bad_not_a_number] 5.4 --periods 2 --windows 1] "'nan' .* is not a number"
expect_failure quad_extra_field $quad [list [case bad_extra_field] 5.4 --periods 2 --windows 1] "6 fields"
expect_failure quad_time_order $quad [list [case bad_time_order] 5.4 --periods 2 --windows 1] "does not increase"
expect_failure quad_header_only $quad [list [case bad_header_only] 5.4 --periods 2 --windows 1] "no data rows"
expect_failure quad_empty $quad [list [case bad_empty] 5.4 --periods 2 --windows 1] "empty file"
expect_failure quad_no_header $quad [list [case bad_no_header] 5.4 --periods 2 --windows 1] "not vector names"
expect_failure quad_two_times $quad [list [case bad_two_times] 5.4 --periods 2 --windows 1] "time is written more than once"
expect_failure quad_missing_column $quad [list [case bad_missing_column] 5.4 --periods 2 --windows 1] "no voltage vector named out_q_n"
expect_failure quad_ambiguous $quad [list [case bad_ambiguous] 5.4 --periods 2 --windows 1] "more than one voltage vector matches out_i_p"
expect_failure quad_gm_file $quad [list [case gm_lag5] 5.4 --windows 1] "no voltage vector named out_i_p"
expect_failure gm_missing_current $gm [list [case gm_missing_current] 5.4 --periods 2] "no current vector named vd"
expect_failure gm_truncated_row $gm [list [case bad_truncated] 5.4 --periods 2] "fields where the header names 5"
expect_failure gm_quad_file $gm [list [case quad_exact_5g4] 5.4] "no voltage vector named g"
expect_failure gm_missing_file $gm [list [case no_such_case] 5.4] "no such file"

# Check argument faults
expect_failure quad_too_many_periods $quad [list [case quad_exact_5g4] 5.4 --periods 9 --windows 1] "9 periods asked for"
expect_failure quad_zero_periods $quad [list [case quad_exact_5g4] 5.4 --periods 0 --windows 1] "not a whole number"
expect_failure quad_fractional_periods $quad [list [case quad_exact_5g4] 5.4 --periods 2.5 --windows 1] "not a whole number"
expect_failure quad_from_outside $quad [list [case quad_exact_5g4] 5.4 --from 5 --windows 1] "outside the data"
expect_failure quad_from_and_periods $quad [list [case quad_exact_5g4] 5.4 --from 0.2 --periods 4 --windows 1] "not both"
expect_failure quad_bad_frequency $quad [list [case quad_exact_5g4] abc --windows 1] "not a positive number"
expect_failure quad_no_frequency $quad [list [case quad_exact_5g4]] "FREQ_GHZ are required"
expect_failure quad_unknown_option $quad [list [case quad_exact_5g4] 5.4 --window 8 --windows 1] "unknown option"
expect_failure gm_bad_sign $gm [list [case gm_lag5] 5.4 --sign 2] "neither 1 nor -1"

# Which netlist of the core a run simulated
proc deck_case {name} {
    global cases
    return [file join $cases $name run.sp]
}
expect_figures core_netlist_schematic $coreNetlist [list [deck_case core_schematic]] {core_extracted} \
    {{core_extracted = 0 0}}
expect_figures core_netlist_extracted $coreNetlist [list [deck_case core_extracted]] {core_extracted} \
    {{core_extracted = 1 0}}
expect_failure core_netlist_missing $coreNetlist [list [deck_case core_none]] "no subcircuit kq_core"
expect_failure core_netlist_twice $coreNetlist [list [deck_case core_twice]] "defined 2 times"
expect_failure core_netlist_no_file $coreNetlist [list [deck_case no_such_deck]] "cannot be read"

if {[llength $misses] > 0} {
    puts "misses: [join $misses {, }]"
}
puts "$passed passed, $failed failed"
if {$failed > 0 || $passed == 0} {
    exit 1
}
