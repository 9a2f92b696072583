# Gate netlist to SPICE converter

package require Tcl 8.6
package require json

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set converter [file join $root rtl kq_netlist_spice.tcl]
set netlist [file join $root build logic kq_band_decoder.json]
source [file join $root tests kq_test.tcl]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc convert {input output} {
    global converter cells
    set status [catch {exec [info nameofexecutable] $converter $input $cells $output 2>@1} message]
    regsub {\nchild process exited abnormally$} $message {} message
    return [list $status $message]
}

# Locate inputs and run folder
if {![info exists env(PDK_ROOT)]} {
    record 0 "PDK_ROOT is not set"
    finish
}
set cells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
foreach path [list $converter $netlist $cells] {
    if {![file readable $path]} {
        record 0 "cannot read $path"
        finish
    }
}
if {[info exists env(KQ_RUN_DIR)]} {
    set run_dir [file join [file normalize $env(KQ_RUN_DIR)] logic]
} else {
    set run_dir [file join $root build tests logic]
}
file mkdir $run_dir

# Read the kit's pin order on its own
set kit_pins [dict create]
foreach line [split [read_text $cells] \n] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name pin_list]} {
        dict set kit_pins $name [regexp -all -inline {\S+} $pin_list]
    }
}

# Convert the built netlist
puts "converting the built decoder netlist"
set output [file join $run_dir kq_band_decoder.spice]
lassign [convert $netlist $output] status message
record [expr {$status == 0}] "converter runs: $message"
if {$status} {
    finish
}
set module [dict get [json::json2dict [read_text $netlist]] modules kq_band_decoder]
set bit_names [dict create]
dict for {port description} [dict get $module ports] {
    set index 0
    foreach bit [dict get $description bits] {
        dict set bit_names $bit $port$index
        incr index
    }
}
set lines [split [string trim [read_text $output]] \n]

# Check title and port order
set ports {band0 band1 band2 en0 en1 en2 en3 en4 en5 en6 en_b0 en_b1 en_b2 en_b3 en_b4 en_b5 en_b6 vdd vss}
record [expr {[lindex $lines 0] eq "* kq_band_decoder gate netlist, ports: [join $ports]"}] "title line names the port order"
record [expr {[lindex $lines 1] eq ".subckt kq_band_decoder [join $ports]"}] "subckt line: [lindex $lines 1]"
record [expr {[lindex $lines end] eq ".ends kq_band_decoder"}] "netlist ends with .ends kq_band_decoder"

# Check every instance against the kit's pin order
set instances [lrange $lines 2 end-1]
set faults {}
foreach line $instances {
    set words [regexp -all -inline {\S+} $line]
    set name [string range [lindex $words 0] 1 end]
    set type [lindex $words end]
    set nodes [lrange $words 1 end-1]
    if {![dict exists $module cells $name] || ![dict exists $kit_pins $type]} {
        lappend faults "$line: unknown cell or type"
        continue
    }
    set connections [dict get $module cells $name connections]
    foreach pin [dict get $kit_pins $type] node $nodes {
        switch -- $pin {
            VDD { set wanted vdd }
            VSS { set wanted vss }
            default {
                set bit [lindex [dict get $connections $pin] 0]
                set wanted [expr {[dict exists $bit_names $bit] ? [dict get $bit_names $bit] : "net$bit"}]
            }
        }
        if {$node ne $wanted} {
            lappend faults "$name pin $pin on $node, expected $wanted"
        }
    }
}
record [expr {[llength $instances] == [dict size [dict get $module cells]] && [llength $faults] == 0}] \
    "[llength $instances] instances in kit pin order[expr {[llength $faults] ? ": [join $faults {, }]" : ""}]"

# Broken inputs must fail
set text [read_text $netlist]
set cases [list \
    absent.json {} "cannot read" \
    truncated.json [string range $text 0 [expr {[string length $text] / 2}]] "not valid JSON" \
    unknown_cell.json [regsub {"type": "sg13g2_inv_1"} $text {"type": "sg13g2_nokit_1"}] "not in" \
    constant_pin.json [regsub {("A": \[ )[0-9]+( \])} $text {\1"0"\2}] "constant" \
]
foreach {name content message} $cases {
    set path [file join $run_dir $name]
    file delete $path
    if {$content ne ""} {
        write_text $path $content
    }
    lassign [convert $path [file join $run_dir broken.spice]] status result
    record [expr {$status != 0 && [string first $message $result] >= 0}] "$name is refused: $result"
}

finish
