# One parameter file of several LO amplitudes for the real-number model
#
# usage: tclsh kq_model_merge.tcl OUT PARAMS PARAMS ...
#
# Each PARAMS is a model bench's kq_model.params, one set of one corner, frequency and band
# code at one LO amplitude. OUT holds them as sets 0, 1, ... in rising LO amplitude, the form
# model/kq_top.sv reads. Stops when the files differ in corner, frequency, band code or supply,
# or two share an LO amplitude.

package require Tcl 8.6

proc fail {message} {
    puts stderr "kq_model_merge: error: $message"
    exit 1
}

if {[llength $argv] < 3} {
    fail "usage: tclsh kq_model_merge.tcl OUT PARAMS PARAMS ..."
}
set out [lindex $argv 0]
set sets {}
set first ""
foreach path [lrange $argv 1 end] {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set lines {}
    set keys [dict create]
    foreach line [split [read $channel] "\n"] {
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 2} {
            fail "$path: garbled line '$line'"
        }
        lassign $line name value
        if {$name eq "set"} {
            fail "$path holds sets already"
        }
        dict set keys $name $value
        lappend lines $line
    }
    close $channel
    foreach name {corner freq_ghz band_code vdd lo_amp} {
        if {![dict exists $keys $name]} {
            fail "$path has no $name"
        }
    }
    set id [list [dict get $keys corner] [dict get $keys freq_ghz] [dict get $keys band_code] \
        [dict get $keys vdd]]
    if {$first eq ""} {
        set first $id
    } elseif {$id ne $first} {
        fail "$path is of corner, GHz, code and vdd '$id', the first file of '$first'"
    }
    set amp [dict get $keys lo_amp]
    if {![string is double -strict $amp] || $amp <= 0.0} {
        fail "$path: lo_amp '$amp' is not a voltage above 0"
    }
    lappend sets [list $amp $path $lines]
}
set sets [lsort -real -index 0 $sets]
set previous ""
foreach set $sets {
    if {$previous ne "" && [lindex $set 0] == $previous} {
        fail "two files have the LO amplitude $previous V"
    }
    set previous [lindex $set 0]
}

set text {}
lappend text "# Parameters of the kq_top model at [llength $sets] LO amplitudes, written by"
lappend text "# scripts/kq_model_merge.tcl from the model bench's parameter files (generated; do not edit)"
set index 0
foreach set $sets {
    lassign $set amp path lines
    lappend text "# from $path" "set $index" {*}$lines
    incr index
}
set channel [open $out w]
puts $channel [join $text "\n"]
close $channel
puts "sets = [llength $sets]"
