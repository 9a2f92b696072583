# Reverse isolation from an output to the LO input

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] kq_fourier.tcl]

set usage "usage: tclsh kq_isolation.tcl FILE TONE_GHZ \[--periods N\]"

proc progress {text} {
    puts stderr "kq_isolation: $text"
}

# Parse the command line
proc parse {arguments} {
    global usage
    if {[llength $arguments] ni {2 4}} {
        error "FILE and TONE_GHZ are required\n$usage"
    }
    set options [dict create file [lindex $arguments 0] tone_ghz [lindex $arguments 1] periods 9]
    if {[llength $arguments] == 4} {
        if {[lindex $arguments 2] ne "--periods"} {
            error "unknown option '[lindex $arguments 2]'\n$usage"
        }
        dict set options periods [lindex $arguments 3]
    }
    set tone [dict get $options tone_ghz]
    if {![string is double -strict $tone] || $tone <= 0} {
        error "TONE_GHZ '$tone' is not a positive number\n$usage"
    }
    set periods [dict get $options periods]
    if {![string is integer -strict $periods] || $periods < 2} {
        error "--periods '$periods' is not a whole number of at least 2\n$usage"
    }
    return $options
}

proc main {arguments} {
    set options [parse $arguments]
    set path [dict get $options file]
    set frequency [expr {[dict get $options tone_ghz] * 1e9}]

    # Read the output and the two LO pins
    progress "reading $path"
    set table [kq_fourier::read_table $path]
    set times [kq_fourier::column $table 0]
    set output [kq_fourier::column $table [kq_fourier::find_column $table out_i_p voltage]]
    set loP [kq_fourier::column $table [kq_fourier::find_column $table lo_p voltage]]
    set loN [kq_fourier::column $table [kq_fourier::find_column $table lo_n voltage]]
    set loDifference {}
    foreach p $loP n $loN {
        lappend loDifference [expr {$p - $n}]
    }

    # Take the tone at both ends
    lassign [kq_fourier::window_last $times $frequency [dict get $options periods]] t0 t1
    lassign [kq_fourier::fundamental $times $output $frequency $t0 $t1] outputAmplitude
    lassign [kq_fourier::fundamental $times $loDifference $frequency $t0 $t1] inputAmplitude
    progress [format "tone %.6f V at the output, %.3e V across the LO input" $outputAmplitude $inputAmplitude]
    if {!($outputAmplitude > 0.0)} {
        error "the output carries no tone at [dict get $options tone_ghz] GHz"
    }
    if {!($inputAmplitude > 0.0)} {
        error "the LO input carries no tone at all, which no real circuit gives"
    }

    puts [kq_fourier::figure tone_out_v %.6f $outputAmplitude]
    puts [kq_fourier::figure reverse_db %.3f [expr {20.0 * log10($outputAmplitude / $inputAmplitude)}]]
}

if {[catch {main $argv} message]} {
    puts stderr "kq_isolation: error: $message"
    exit 1
}
