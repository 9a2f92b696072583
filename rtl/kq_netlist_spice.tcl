# Gate netlist to SPICE

package require Tcl 8.6
package require json

proc fail {message} {
    puts stderr "kq_netlist_spice: error: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Read pin order of every kit cell
proc cell_pins {path} {
    set pins [dict create]
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name pin_list]} {
            dict set pins $name [regexp -all -inline {\S+} $pin_list]
        }
    }
    if {[dict size $pins] == 0} {
        fail "no .subckt lines in $path"
    }
    return $pins
}

# Name one net bit
# Yosys numbers nets from 2 and writes constants as the strings "0", "1", "x" and "z", which the JSON reader returns as plain words.
proc node_of {names bit where} {
    if {![string is integer -strict $bit] || $bit < 2} {
        fail "$where is tied to constant '$bit', which a static decoder must not need"
    }
    if {[dict exists $names $bit]} {
        return [dict get $names $bit]
    }
    return "net$bit"
}

proc main {arguments} {
    if {[llength $arguments] ni {3 4}} {
        puts stderr "usage: tclsh kq_netlist_spice.tcl netlist.json cells.spice output.spice ?top?"
        exit 2
    }
    lassign $arguments json_path cells_path output_path top

    # Load netlist and cell library
    if {[catch {json::json2dict [read_text $json_path]} netlist]} {
        fail "$json_path is not valid JSON: $netlist"
    }
    set pins [cell_pins $cells_path]
    set modules [dict get $netlist modules]
    if {$top eq ""} {
        set tops {}
        dict for {name module} $modules {
            if {[dict exists $module attributes top]} {
                lappend tops $name
            }
        }
        if {[llength $tops] != 1} {
            fail "$json_path marks [llength $tops] modules as top; name the top one"
        }
        set top [lindex $tops 0]
    }
    if {![dict exists $modules $top]} {
        fail "module $top is not in $json_path"
    }
    set module [dict get $modules $top]

    # Name port bits without brackets
    set names [dict create]
    set ports {}
    dict for {port description} [dict get $module ports] {
        set bits [dict get $description bits]
        set index 0
        foreach bit $bits {
            if {![string is integer -strict $bit] || $bit < 2} {
                fail "port $port bit $index is tied to constant '$bit'"
            }
            set node [expr {[llength $bits] > 1 ? "$port$index" : $port}]
            if {[dict exists $names $bit]} {
                fail "ports [dict get $names $bit] and $node share one net"
            }
            dict set names $bit $node
            lappend ports $node
            incr index
        }
    }
    lappend ports vdd vss

    # Write one instance per cell
    set lines {}
    set cells [dict get $module cells]
    foreach cell [lsort -dictionary [dict keys $cells]] {
        set type [dict get $cells $cell type]
        if {![dict exists $pins $type]} {
            fail "cell $cell is of type $type, which is not in $cells_path"
        }
        set connections [dict get $cells $cell connections]
        set nodes {}
        foreach pin [dict get $pins $type] {
            switch -- [string toupper $pin] {
                VDD { lappend nodes vdd; continue }
                VSS { lappend nodes vss; continue }
            }
            if {![dict exists $connections $pin]} {
                fail "pin $pin of $cell ($type) is not connected"
            }
            set bits [dict get $connections $pin]
            if {[llength $bits] != 1} {
                fail "pin $pin of $cell ($type) has [llength $bits] bits"
            }
            lappend nodes [node_of $names [lindex $bits 0] "pin $pin of $cell ($type)"]
        }
        foreach pin [dict keys $connections] {
            if {$pin ni [dict get $pins $type]} {
                fail "pin $pin of $cell is not a pin of $type"
            }
        }
        lappend lines "x$cell [join $nodes] $type"
    }
    if {[llength $lines] == 0} {
        fail "module $top has no cells"
    }

    # Write subcircuit
    set channel [open $output_path w]
    puts $channel "* $top gate netlist, ports: [join $ports]"
    puts $channel ".subckt $top [join $ports]"
    puts $channel [join $lines \n]
    puts $channel ".ends $top"
    close $channel
    puts "kq_netlist_spice: [llength $lines] cells of $top written to $output_path"
}

main $argv
