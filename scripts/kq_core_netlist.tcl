# kq_core_netlist: which netlist of kq_core a run simulated
#
# Usage: tclsh kq_core_netlist.tcl RUN.sp
# Reads the deck that the sign-off ran (run.sp, with its own files in the same folder, such as
# cells.spice, which it includes) and prints whether kq_core was its schematic or its
# extraction: "core_extracted = 1" for Magic's extraction, 0 for the schematic. A deck without
# exactly one kq_core subcircuit, or a file that cannot be read, is an error.

package require Tcl 8.6

proc fail {message} {
    puts stderr "kq_core_netlist: error: $message"
    exit 1
}

if {[llength $argv] != 1} {
    fail "usage: tclsh kq_core_netlist.tcl RUN.sp"
}
set deck [lindex $argv 0]
set folder [file dirname $deck]

# The deck's lines, with those of each file that it includes from its own folder
proc lines_of {path depth} {
    global folder
    if {[catch {open $path r} channel]} {
        fail "$path: cannot be read"
    }
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text "\n"] {
        lappend lines [list $path $line]
        if {$depth < 3 && [regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> name]} {
            if {[file pathtype $name] ne "absolute"} {
                lappend lines {*}[lines_of [file join $folder $name] [expr {$depth + 1}]]
            }
        }
    }
    return $lines
}

# The sign-off heads each cell that it writes with a comment line; an extracted cell's
# says "extracted".
set found {}
set extracted 0
set previous ""
foreach entry [lines_of $deck 0] {
    lassign $entry path line
    if {[regexp -nocase {^\s*\.subckt\s+kq_core\s} $line]} {
        lappend found $path
        if {[regexp -nocase {^\*\s*kq_core\M.*\mextracted\M} $previous]} {
            set extracted 1
        }
    }
    if {[string trim $line] ne ""} {
        set previous $line
    }
}
if {[llength $found] == 0} {
    fail "$deck: no subcircuit kq_core, so the run's core netlist is unknown"
}
if {[llength $found] > 1} {
    fail "$deck: kq_core is defined [llength $found] times"
}
puts stderr "kq_core_netlist: [expr {$extracted ? {extracted layout} : {schematic}}], from [lindex $found 0]"
puts "core_extracted = $extracted"
