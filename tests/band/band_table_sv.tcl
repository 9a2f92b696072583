# Band table reader in SystemVerilog

package require Tcl 8.6

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set package_source [file join $root rtl kq_band_table.sv]
set bench_source [file join $root tests band tb_kq_band_table.sv]
set table [file join $root data kq_band_table.spice]
set cases [file join $root tests cases band]
source [file join $root tests kq_test.tcl]

# Compile the testbench
if {[info exists env(KQ_RUN_DIR)]} {
    set run_dir [file join [file normalize $env(KQ_RUN_DIR)] band]
} else {
    set run_dir [file join $root build tests band]
}
file mkdir $run_dir
set image [file join $run_dir tb_kq_band_table.vvp]
puts "compiling tb_kq_band_table"
if {[catch {exec iverilog -g2012 -o $image $package_source $bench_source 2>@1} output]} {
    record 0 "iverilog failed: $output"
    finish
}

proc simulate {path} {
    global image
    set status [catch {exec vvp -n $image +table=$path 2>@1} output]
    return [list $status $output]
}

# Codes and errors on the real table
puts "running tb_kq_band_table on the band table"
lassign [simulate $table] status output
foreach line [split $output \n] {
    if {[regexp {^(ok  |FAIL) (.*)$} $line -> verdict text]} {
        record [expr {$verdict eq "ok  "}] "SystemVerilog: $text"
    }
}
record [expr {$status == 0 && [regexp -line {^8 passed, 0 failed$} $output]}] "SystemVerilog testbench closes with 8 passed, 0 failed"
foreach mhz {4899 5901} {
    set message "kq_band_table: $mhz MHz is outside the band table, 4900 to 5900 MHz"
    record [expr {[string first $message $output] >= 0}] "SystemVerilog reports '$message'"
}

# Broken tables are fatal
foreach {name message} {
    absent.spice         "cannot open band table"
    truncated.spice      "line 8 is garbled"
    garbled.spice        "line 6 is garbled"
    missing_code.spice   "has no kq_band_lowest_5"
    not_increasing.spice "is not increasing: kq_band_lowest_4 = 5200"
    repeated_code.spice  "line 6 repeats kq_band_lowest_2"
    top_below_last.spice "is not increasing: kq_band_top = 5800"
} {
    lassign [simulate [file join $cases $name]] status output
    set ok [expr {$status != 0 && [regexp -line "^FATAL: .*$message" $output] && ![regexp -line {passed, } $output]}]
    record $ok "SystemVerilog refuses $name with '$message'"
}

finish
