# kq_slack: setup and hold slack of the routed decoder at one corner
# Reads KQ_ODB, KQ_SDC, KQ_LIB (the corner's Liberty), KQ_CORNER (its name), KQ_RCX and
# KQ_PLATFORM. The corner is judged alone, with 5% derate on cell and net delays (late 1.05,
# early 0.95) and the parasitics extracted from the routed block. Every one of the 14 outputs
# must be timed with a finite slack, or the script exits non-zero.
set platform $::env(KQ_PLATFORM)
set name $::env(KQ_CORNER)
read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
read_liberty $::env(KQ_LIB)
read_db $::env(KQ_ODB)
read_sdc $::env(KQ_SDC)
source $platform/setRC.tcl
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(KQ_RCX)
set_timing_derate -late 1.05
set_timing_derate -early 0.95

set outputs {}
foreach bus {en en_b} {
    for {set bit 0} {$bit < 7} {incr bit} {lappend outputs "${bus}\[$bit\]"}
}
set worst_setup inf
set worst_hold inf
set timed 0
foreach port $outputs {
    set slack {}
    foreach delay {max min} {
        # the end line of the output's worst path: required, actual, slack, (MET) or (VIOLATED)
        sta::redirect_string_begin
        report_checks -to [get_ports $port] -path_delay $delay -digits 4 -format end
        set text [sta::redirect_string_end]
        foreach line [split $text "\n"] {
            if {[lindex $line 0] eq $port && [lindex $line 1] eq "(output)"
                    && [regexp {(-?[0-9.]+) \((MET|VIOLATED)\)} $line -> value]} {
                lappend slack $value
            }
        }
    }
    if {[llength $slack] != 2} {
        puts "error: $name corner: output $port is not timed"
        continue
    }
    lassign $slack s h
    incr timed
    set worst_setup [expr {min($worst_setup, $s)}]
    set worst_hold [expr {min($worst_hold, $h)}]
    puts [format "%s %s: setup %.4f ns, hold %.4f ns" $name $port $s $h]
}
puts "${name}_timed_outputs = $timed"
if {$timed != 14} {
    puts "error: $name corner: $timed of 14 outputs timed"
    exit 1
}
puts [format "%s_setup_slack_ns = %.4f" $name $worst_setup]
puts [format "%s_hold_slack_ns = %.4f" $name $worst_hold]
