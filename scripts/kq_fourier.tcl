# Fourier helpers for ngspice wrdata files

package require Tcl 8.6

namespace eval kq_fourier {
    namespace export read_table find_column column check_span window_last \
        window_from fundamental peak_to_peak figure wrap_deg
    variable pi [expr {acos(-1.0)}]
}

# Read a wrdata table
#
# The file must be written with wr_singlescale and wr_vecnames set: one line
# of vector names starting with time, then one row of numbers per time point.
# Lines starting with # before the names are skipped, so that a generated
# file can say where it came from.
proc kq_fourier::read_table {path} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: not a readable file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Drop trailing blank lines
    set lines [split [string trimright $text] "\n"]
    set number 0
    set header {}
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set header [regexp -all -inline {\S+} $line]
        break
    }
    if {[llength $header] == 0} {
        error "$path: empty file, no vector names and no data"
    }

    # Check the header
    foreach name $header {
        if {[string is double -strict $name]} {
            error "$path line $number: the first line holds numbers, not vector\
                names (write the file with set wr_vecnames)"
        }
    }
    if {[string tolower [lindex $header 0]] ne "time"} {
        error "$path line $number: the first vector is '[lindex $header 0]',\
            not time (write a transient result with set wr_singlescale)"
    }
    if {[llength $header] < 2} {
        error "$path line $number: only the time vector is named"
    }
    if {[lsearch -nocase [lrange $header 1 end] time] >= 0} {
        error "$path line $number: time is written more than once (write the\
            file with set wr_singlescale)"
    }

    # Read the rows
    set width [llength $header]
    set columns [lrepeat $width {}]
    set rows 0
    set previous {}
    foreach line [lrange $lines $number end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "$path line $number: [llength $fields] fields where the header\
                names $width (truncated or garbled row)"
        }
        set index 0
        foreach field $fields {
            if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $field]} {
                error "$path line $number: '$field' in column\
                    [lindex $header $index] is not a number"
            }
            lset columns $index end+1 [expr {double($field)}]
            incr index
        }
        set time [lindex $fields 0]
        if {$previous ne "" && $time <= $previous} {
            error "$path line $number: time $time does not increase (previous $previous)"
        }
        set previous $time
        incr rows
    }
    if {$rows == 0} {
        error "$path: vector names but no data rows"
    }
    if {$rows < 2} {
        error "$path: a single data row"
    }
    return [dict create path $path names $header columns $columns]
}

# Find a column by its ending
#
# A vector is matched by the node or source name inside v(...) or i(...),
# either whole or as the last part after a subcircuit prefix (xdut.out_i_p).
# Kind voltage accepts v(NAME) and a bare NAME; kind current accepts i(NAME),
# NAME#branch and a bare NAME. An optional vector that is absent gives "".
proc kq_fourier::find_column {table wanted kind {required 1}} {
    set wanted [string tolower $wanted]
    set found {}
    set index 0
    foreach vector [dict get $table names] {
        set name [string tolower $vector]
        set form bare
        if {[regexp {^v\((.+)\)$} $name -> inner]} {
            set name $inner
            set form voltage
        } elseif {[regexp {^i\((.+)\)$} $name -> inner]} {
            set name $inner
            set form current
        }
        if {[regexp {^(.+)#branch$} $name -> inner]} {
            set name $inner
            set form current
        }
        if {$form eq "bare" || $form eq $kind} {
            if {$name eq $wanted || [string match "*.$wanted" $name]} {
                lappend found $index
            }
        }
        incr index
    }
    set path [dict get $table path]
    set names [dict get $table names]
    if {[llength $found] == 0} {
        if {!$required} {
            return {}
        }
        error "$path: no $kind vector named $wanted in the header ($names)"
    }
    if {[llength $found] > 1} {
        set matches {}
        foreach index $found {
            lappend matches [lindex $names $index]
        }
        error "$path: more than one $kind vector matches $wanted ([join $matches {, }])"
    }
    return [lindex $found 0]
}

# Return one column
proc kq_fourier::column {table index} {
    return [lindex [dict get $table columns] $index]
}

# Require two whole periods
proc kq_fourier::check_span {times freq_hz} {
    if {![string is double -strict $freq_hz] || $freq_hz <= 0} {
        error "frequency '$freq_hz' is not a positive number"
    }
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    set periods [expr {$span * $freq_hz}]
    if {$periods < 2.0 - 1e-9} {
        error [format "the data cover %.3f periods at %.4g GHz, fewer than 2 whole\
            periods" $periods [expr {$freq_hz * 1e-9}]]
    }
    return $periods
}

# Choose the last whole periods
proc kq_fourier::window_last {times freq_hz periods} {
    if {![string is integer -strict $periods] || $periods < 1} {
        error "period count '$periods' is not a whole number of at least 1"
    }
    set available [check_span $times $freq_hz]
    if {$periods > $available + 1e-9} {
        error [format "%d periods asked for, the data cover %.3f" $periods $available]
    }
    set t1 [lindex $times end]
    set t0 [expr {$t1 - $periods / double($freq_hz)}]
    if {$t0 < [lindex $times 0]} {
        set t0 [lindex $times 0]
    }
    return [list $t0 $t1]
}

# Choose whole periods from a start
proc kq_fourier::window_from {times freq_hz start} {
    if {![string is double -strict $start]} {
        error "start time '$start' is not a number"
    }
    check_span $times $freq_hz
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$start < $first || $start >= $last} {
        error "start time $start s lies outside the data ($first to $last s)"
    }
    set periods [expr {int(floor(($last - $start) * $freq_hz + 1e-9))}]
    if {$periods < 2} {
        error [format "fewer than 2 whole periods from %.6g s to the end of the data" $start]
    }
    set t1 [expr {$start + $periods / double($freq_hz)}]
    if {$t1 > $last} {
        set t1 $last
    }
    return [list $start $t1]
}

# Interpolate one value
proc kq_fourier::interpolate {times values index time} {
    set ta [lindex $times $index]
    set tb [lindex $times $index+1]
    set va [lindex $values $index]
    set vb [lindex $values $index+1]
    return [expr {$va + ($vb - $va) * ($time - $ta) / ($tb - $ta)}]
}

# Locate the sample before a time
proc kq_fourier::locate {times time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Collect the window points
proc kq_fourier::window_points {times values t0 t1} {
    set count [llength $times]
    if {[llength $values] != $count} {
        error "[llength $values] values for $count times"
    }
    if {$count < 2} {
        error "fewer than 2 samples"
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    set slack [expr {1e-9 * ($last - $first)}]
    if {!($t1 > $t0) || $t0 < $first - $slack || $t1 > $last + $slack} {
        error "window $t0 to $t1 s is not inside the data ($first to $last s)"
    }
    set t0 [expr {max($t0, $first)}]
    set t1 [expr {min($t1, $last)}]

    set start [locate $times $t0]
    if {$start >= $count - 1} {
        set start [expr {$count - 2}]
    }
    set pointsT [list $t0]
    set pointsV [list [interpolate $times $values $start $t0]]
    set index [expr {$start + 1}]
    while {$index < $count && [lindex $times $index] < $t1} {
        if {[lindex $times $index] > $t0} {
            lappend pointsT [lindex $times $index]
            lappend pointsV [lindex $values $index]
        }
        incr index
    }
    set end [locate $times $t1]
    if {$end >= $count - 1} {
        set end [expr {$count - 2}]
    }
    lappend pointsT $t1
    lappend pointsV [interpolate $times $values $end $t1]
    return [list $pointsT $pointsV]
}

# Take the fundamental
#
# Returns the amplitude and the phase in degrees of v(t) = A cos(2 pi f t + phi),
# phase referred to t = 0. The products with cos and sin are integrated by the
# trapezoid rule on the file's own time points.
proc kq_fourier::fundamental {times values freq_hz t0 t1} {
    variable pi
    if {![string is double -strict $freq_hz] || $freq_hz <= 0} {
        error "frequency '$freq_hz' is not a positive number"
    }
    set periods [expr {($t1 - $t0) * $freq_hz}]
    if {abs($periods - round($periods)) > 1e-6 || round($periods) < 1} {
        error [format "window %.6g to %.6g s holds %.6f periods, not a whole number" \
            $t0 $t1 $periods]
    }
    lassign [window_points $times $values $t0 $t1] pointsT pointsV

    # Integrate against cos and sin
    set omega [expr {2.0 * $pi * $freq_hz}]
    set sumCos 0.0
    set sumSin 0.0
    set previousT [lindex $pointsT 0]
    set previousV [lindex $pointsV 0]
    set previousC $previousV
    set previousS 0.0
    foreach time [lrange $pointsT 1 end] value [lrange $pointsV 1 end] {
        set angle [expr {$omega * ($time - $t0)}]
        set productC [expr {$value * cos($angle)}]
        set productS [expr {$value * sin($angle)}]
        set step [expr {$time - $previousT}]
        set sumCos [expr {$sumCos + 0.5 * $step * ($previousC + $productC)}]
        set sumSin [expr {$sumSin + 0.5 * $step * ($previousS + $productS)}]
        set previousT $time
        set previousC $productC
        set previousS $productS
    }

    # Refer the phase to t = 0
    set duration [expr {$t1 - $t0}]
    set real [expr {2.0 * $sumCos / $duration}]
    set imaginary [expr {-2.0 * $sumSin / $duration}]
    set amplitude [expr {hypot($real, $imaginary)}]
    set phase [expr {atan2($imaginary, $real) * 180.0 / $pi}]
    set shift [expr {fmod($freq_hz * $t0, 1.0) * 360.0}]
    return [list $amplitude [wrap_deg [expr {$phase - $shift}]]]
}

# Measure peak-to-peak
proc kq_fourier::peak_to_peak {times values t0 t1} {
    lassign [window_points $times $values $t0 $t1] pointsT pointsV
    set sorted [lsort -real $pointsV]
    return [expr {[lindex $sorted end] - [lindex $sorted 0]}]
}

# Format one figure line
#
# A value that rounds to zero prints without a sign, because a printed -0.0000
# reads as a negative figure.
proc kq_fourier::figure {name pattern value} {
    set text [format $pattern $value]
    if {[regexp {^-0\.?0*$} $text]} {
        set text [string range $text 1 end]
    }
    return "$name = $text"
}

# Wrap an angle to (-180, 180]
proc kq_fourier::wrap_deg {angle} {
    return [expr {$angle - 360.0 * ceil(($angle - 180.0) / 360.0)}]
}
