# kudu-quad band table reader

package require Tcl 8.6
package provide kq_band 1.0

namespace eval kq_band {
    variable codes 8
    variable lowest {}
    variable top {}
    variable table_path {}
    variable default_path [file join [file dirname [file dirname [file normalize [info script]]]] data kq_band_table.spice]
}

# Read and check one table
proc kq_band::load {path} {
    variable codes
    variable lowest
    variable top
    variable table_path

    if {![file exists $path]} {
        return -code error "kq_band: band table $path does not exist"
    }
    if {[catch {open $path r} channel]} {
        return -code error "kq_band: cannot open band table $path: $channel"
    }
    set text [read $channel]
    close $channel

    # Parse parameter lines
    set entries [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line \r]
        if {[string trim $line] eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {![regexp {^\.param kq_band_(lowest_([0-9]+)|top)\s*=\s*([0-9]+)\s*$} $line -> key code value]} {
            return -code error "kq_band: $path line $number is garbled: '$line'"
        }
        if {$key ne "top"} {
            scan $code %d code
            if {$code >= $codes} {
                return -code error "kq_band: $path line $number names code $code, beyond the last code [expr {$codes - 1}]"
            }
            set key lowest_$code
        }
        if {[dict exists $entries $key]} {
            return -code error "kq_band: $path line $number repeats kq_band_$key"
        }
        scan $value %d value
        if {$value < 1} {
            return -code error "kq_band: $path line $number is garbled: '$line'"
        }
        dict set entries $key $value
    }

    # Check completeness and order
    set table {}
    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $entries lowest_$code]} {
            return -code error "kq_band: $path has no kq_band_lowest_$code"
        }
        lappend table [dict get $entries lowest_$code]
    }
    if {![dict exists $entries top]} {
        return -code error "kq_band: $path has no kq_band_top"
    }
    set highest [dict get $entries top]
    set values [concat $table [list $highest]]
    set names {}
    for {set code 0} {$code < $codes} {incr code} {
        lappend names kq_band_lowest_$code
    }
    lappend names kq_band_top
    for {set index 1} {$index < [llength $values]} {incr index} {
        set value [lindex $values $index]
        set before [lindex $values $index-1]
        if {$value <= $before} {
            return -code error "kq_band: $path is not increasing: [lindex $names $index] = $value follows [lindex $names $index-1] = $before"
        }
    }

    set lowest $table
    set top $highest
    set table_path $path
    return $path
}

# Round a frequency to whole MHz
proc kq_band::mhz_of_ghz {frequency} {
    if {![string is double -strict $frequency]} {
        return -code error "kq_band: frequency '$frequency' is not a number in GHz"
    }
    return [expr {entier(floor(1000.0 * $frequency + 0.5))}]
}

# Pick the code for a frequency
proc kq_band::code_of_mhz {mhz} {
    variable lowest
    variable top
    variable table_path

    if {$table_path eq ""} {
        return -code error "kq_band: no band table loaded, call kq_band::load first"
    }
    if {![string is entier -strict $mhz]} {
        return -code error "kq_band: frequency '$mhz' is not a whole number of MHz"
    }
    scan $mhz %d mhz
    if {$mhz < [lindex $lowest 0] || $mhz > $top} {
        return -code error "kq_band: $mhz MHz is outside the band table, [lindex $lowest 0] to $top MHz"
    }
    set code 0
    for {set index 1} {$index < [llength $lowest]} {incr index} {
        if {[lindex $lowest $index] <= $mhz} {
            set code $index
        }
    }
    return $code
}

proc kq_band::code_of_ghz {frequency} {
    set mhz [mhz_of_ghz $frequency]
    if {[catch {code_of_mhz $mhz} result]} {
        return -code error "$result (asked for $frequency GHz)"
    }
    return $result
}

# Run as a command
proc kq_band::main {arguments} {
    variable default_path

    set path $default_path
    if {[lindex $arguments 0] eq "-table"} {
        set path [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] != 1} {
        puts stderr "usage: tclsh kq_band.tcl ?-table path? frequency_ghz"
        return 2
    }
    if {[catch {load $path; code_of_ghz [lindex $arguments 0]} result]} {
        puts stderr "error: $result"
        return 1
    }
    puts "band_code = $result"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [kq_band::main $argv]
}
