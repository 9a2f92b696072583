# Band pins include in ngspice

package require Tcl 8.6

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set table [file join $root data kq_band_table.spice]
set pins [file join $root benches kq_band_pins.spice]
source [file join $root tests kq_test.tcl]

# Locate inputs and run folder
foreach path [list $table $pins] {
    if {![file readable $path]} {
        record 0 "cannot read $path"
        finish
    }
}
if {[info exists env(KQ_RUN_DIR)]} {
    set run_dir [file join [file normalize $env(KQ_RUN_DIR)] band]
} else {
    set run_dir [file join $root build tests band]
}
file mkdir $run_dir
set channel [open [file join $run_dir .spiceinit] w]
puts $channel "set num_threads=1"
close $channel
set env(SPICE_USERINIT_DIR) $run_dir

# Take the control snippet from the include itself
# The documented snippet is what the test runs, so the two cannot drift apart.
set channel [open $pins r]
set snippet {}
set inside 0
foreach line [split [read $channel] \n] {
    if {[regexp {^\* \.control$} $line]} {
        set inside 1
        continue
    }
    if {$inside && [regexp {^\* \.endc$} $line]} {
        set inside 0
        break
    }
    if {$inside} {
        if {![regexp {^\* ?(.*)$} $line -> text]} {
            record 0 "control snippet in $pins has a line outside the comment: '$line'"
            finish
        }
        lappend snippet $text
    }
}
close $channel
if {[llength $snippet] == 0 || $inside} {
    record 0 "no complete '* .control' to '* .endc' snippet in $pins"
    finish
}

# Write and run one deck
proc run_deck {name frequency include_table} {
    global run_dir table pins snippet
    set deck [list "band pins at $frequency GHz" ".param vdd = 1.2"]
    if {$frequency ne ""} {
        lappend deck ".param freq_ghz = $frequency"
    }
    lappend deck "vvss vss 0 0"
    if {$include_table} {
        lappend deck ".include $table"
    }
    lappend deck ".include $pins"
    foreach bit {0 1 2} {
        lappend deck "rload$bit band$bit vss 1meg"
    }
    lappend deck ".control" {*}$snippet
    lappend deck "op" "print v(band0) v(band1) v(band2)" ".endc" ".end"
    set path [file join $run_dir $name.sp]
    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel

    set start_dir [pwd]
    cd $run_dir
    set status [catch {exec ngspice -b $name.sp 2>@1} output]
    cd $start_dir
    set channel [open [file join $run_dir $name.log] w]
    puts $channel $output
    close $channel
    return [list $status $output]
}

# Codes inside the table
set inside_cases {
    {4.9 0}
    {5.399 3}
    {5.39949 3}
    {5.3995 4}
    {5.4 4}
    {5.401 4}
    {5.9 7}
}
foreach case $inside_cases {
    lassign $case frequency expected
    set name "pins_[string map {. p} $frequency]"
    puts "running $name"
    lassign [run_deck $name $frequency 1] status output
    set faults {}
    if {$status} {
        lappend faults "ngspice stopped"
    }
    if {![regexp -line {^band_code = (\S+)$} $output -> code]} {
        lappend faults "no band_code line"
    } elseif {![string is double -strict $code] || $code != $expected} {
        lappend faults "band_code = $code"
    }
    foreach bit {0 1 2} {
        set level [expr {(($expected >> $bit) & 1) * 1.2}]
        if {![regexp -line "^v\\(band$bit\\) = (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
            lappend faults "no v(band$bit)"
        } elseif {abs($value - $level) > 1e-6} {
            lappend faults "v(band$bit) = $value V, expected $level V"
        }
    }
    if {[llength $faults] == 0} {
        record 1 "$frequency GHz gives code $expected on pins band2 to band0"
    } else {
        record 0 "$frequency GHz, expected code $expected: [join $faults {, }]"
    }
}

# Frequencies outside the table must stop the deck
foreach frequency {4.899 5.901} {
    set name "pins_[string map {. p} $frequency]"
    puts "running $name, expecting an error"
    lassign [run_deck $name $frequency 1] status output
    set mhz [expr {entier(floor(1000.0 * $frequency + 0.5))}]
    set message "error: band_mhz = $mhz MHz is outside the band table, 4900 to 5900 MHz"
    if {$status && [string first $message $output] >= 0 && ![regexp -line {^band_code = } $output]} {
        record 1 "$frequency GHz stops the deck with '$message'"
    } else {
        record 0 "$frequency GHz: exit status $status, output lacks '$message' or prints a code"
    }
}

# Missing table or frequency must stop the deck
foreach {name frequency include_table what} {
    pins_no_table 5.4 0 "a deck without the band table"
    pins_no_frequency "" 1 "a deck without freq_ghz"
} {
    puts "running $name, expecting an error"
    lassign [run_deck $name $frequency $include_table] status output
    if {$status && ![regexp -line {^band_code = } $output]} {
        record 1 "$what stops ngspice"
    } else {
        record 0 "$what: exit status $status, ngspice went on"
    }
}

finish
