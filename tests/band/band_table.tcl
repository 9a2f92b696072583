# Band table reader in Tcl

package require Tcl 8.6

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set reader [file join $root scripts kq_band.tcl]
set table [file join $root data kq_band_table.spice]
set cases [file join $root tests cases band]
source [file join $root tests kq_test.tcl]

# Run one call in a fresh interpreter
proc call {script} {
    global reader
    set child [interp create]
    set status [catch {
        $child eval [list source $reader]
        $child eval $script
    } result]
    interp delete $child
    return [list $status $result]
}

# Codes inside the table
foreach {mhz expected} {4900 0 5399 3 5400 4 5401 4 5900 7} {
    lassign [call [list kq_band::load $table]\n[list kq_band::code_of_mhz $mhz]] status result
    record [expr {$status == 0 && $result eq $expected}] "$mhz MHz gives code $expected (got $result)"
}
foreach {frequency expected} {4.9 0 5.39949 3 5.3995 4 5.4 4 5.9 7} {
    lassign [call [list kq_band::load $table]\n[list kq_band::code_of_ghz $frequency]] status result
    record [expr {$status == 0 && $result eq $expected}] "$frequency GHz gives code $expected (got $result)"
}

# Frequencies outside the table
foreach mhz {4899 5901} {
    lassign [call [list kq_band::load $table]\n[list kq_band::code_of_mhz $mhz]] status result
    set message "$mhz MHz is outside the band table, 4900 to 5900 MHz"
    record [expr {$status == 1 && [string first $message $result] >= 0}] "$mhz MHz is refused: $result"
}
foreach value {5400.5 abc {}} {
    lassign [call [list kq_band::load $table]\n[list kq_band::code_of_mhz $value]] status result
    record [expr {$status == 1 && [string first "not a whole number" $result] >= 0}] "'$value' MHz is refused: $result"
}

# Reader without a table
lassign [call {kq_band::code_of_mhz 5400}] status result
record [expr {$status == 1 && [string first "no band table loaded" $result] >= 0}] "code before load is refused: $result"

# Broken tables
foreach {name message} {
    absent.spice         "does not exist"
    truncated.spice      "line 8 is garbled"
    garbled.spice        "line 6 is garbled"
    missing_code.spice   "has no kq_band_lowest_5"
    not_increasing.spice "is not increasing: kq_band_lowest_4 = 5200"
    repeated_code.spice  "line 6 repeats kq_band_lowest_2"
    top_below_last.spice "is not increasing: kq_band_top = 5800"
} {
    lassign [call [list kq_band::load [file join $cases $name]]] status result
    record [expr {$status == 1 && [string first $message $result] >= 0}] "$name is refused: $result"
}

# Command line
foreach {frequency expected_status expected_text} {
    5.4   0 "band_code = 4"
    5.399 0 "band_code = 3"
    4.899 1 "4899 MHz is outside the band table"
    5.901 1 "5901 MHz is outside the band table"
} {
    set status [catch {exec [info nameofexecutable] $reader $frequency 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    set ok [expr {$status == $expected_status && [string first $expected_text $output] >= 0}]
    if {$expected_status == 0} {
        set ok [expr {$ok && $output eq $expected_text}]
    }
    record $ok "tclsh kq_band.tcl $frequency prints '$output'"
}
set status [catch {exec [info nameofexecutable] $reader -table [file join $cases garbled.spice] 5.4 2>@1} output]
regsub {\nchild process exited abnormally$} $output {} output
record [expr {$status == 1 && [string first "garbled" $output] >= 0}] "tclsh kq_band.tcl -table garbled.spice 5.4 fails: $output"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
