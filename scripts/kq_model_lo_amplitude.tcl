# Phase against LO amplitude from the real-number model
#
# usage: tclsh kq_model_lo_amplitude.tcl RUNS OUT FIT
#
# RUNS holds model bench runs (make model-lo-amplitude: signoff sim ... model --at lo_vpp=...),
# in folders named CORNER_freq_ghz_F_lo_vpp_V anywhere below it. FIT lists the LO voltages (peak-to-peak per side
# at the source, comma-separated, 0.4 among them) whose parameter sets make the model; the
# other runs are checks whose parameters the model does not read. For each corner and frequency:
#   1. the fit runs' parameter files are merged into one file of several sets
#      (scripts/kq_model_merge.tcl);
#   2. at the LO amplitude of every run, fit and check, the model runs with that file and, for
#      contrast, with the 0.4 V run's set alone; the quad measurement reads both, and
#      scripts/kq_model_compare.tcl compares each with the transistors of that run;
#   3. the model sweeps the LO amplitude at the pins over the fit runs' range in 0.25 dB steps
#      (dB against the 0.4 V run's LO amplitude at the pins).
# Writes OUT/points.txt, OUT/GROUP/sweep.txt and prints the largest differences. A run whose
# transistors did not settle has no quad figures; its point is printed as "none" and counted,
# and as a fit run it is left out of the model (the sweep then spans the settled fit runs).

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "kq_model_lo_amplitude: error: $message"
    exit 1
}

if {[llength $argv] != 3} {
    fail "usage: tclsh kq_model_lo_amplitude.tcl RUNS OUT FIT"
}
lassign $argv runs out fitList
set fit [split $fitList ,]
if {[llength $fit] < 2 || [lsearch -exact $fit 0.4] < 0} {
    fail "FIT must list two LO voltages or more, 0.4 among them"
}
file mkdir $out

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        fail "no '$name = number' in:\n$text"
    }
    return $value
}

# Runs, grouped by corner and frequency
set groups [dict create]
proc run_folders {dir} {
    set found [glob -nocomplain -type d -directory $dir *_lo_vpp_*]
    foreach sub [glob -nocomplain -type d -directory $dir *] {
        if {![string match *_lo_vpp_* [file tail $sub]]} {
            lappend found {*}[run_folders $sub]
        }
    }
    return $found
}
foreach folder [lsort [run_folders $runs]] {
    if {![regexp {^(.+)_freq_ghz_([0-9.]+)_lo_vpp_([0-9.]+)$} [file tail $folder] -> corner freq vpp]} {
        fail "cannot read corner, frequency and LO voltage from [file tail $folder]"
    }
    dict set groups "${corner}_freq_ghz_$freq" $vpp [list $corner $freq $folder]
}
if {[dict size $groups] == 0} {
    fail "no model bench runs named *_lo_vpp_* in $runs"
}

set image [file join $out tb_kq_model.vvp]
if {[catch {exec iverilog -g2012 -o $image [file join $root rtl kq_band_table.sv] \
        [file join $root rtl kq_band_decoder.sv] [file join $root model kq_top.sv] \
        [file join $root model tb_kq_model.sv] 2>@1} message]} {
    fail "iverilog: $message"
}

# The model at one LO amplitude; returns the quad measurement's text
proc model_run {params mhz amp vdd data} {
    global image root
    if {[catch {exec vvp -n $image +kq_params=$params \
            +kq_band_table=[file join $root data kq_band_table.spice] +freq_mhz=$mhz \
            +lo_amp=$amp +vdd=$vdd +periods=40 +write=25 +out=$data 2>@1} log]} {
        fail "the model at $amp V: $log"
    }
    foreach flag {model_band_ok model_params_ok} {
        if {[figure $log $flag] != 1} {
            fail "the model at $amp V printed $flag = 0"
        }
    }
    if {[catch {exec tclsh [file join $root scripts kq_quad.tcl] $data [expr {$mhz / 1000.0}] \
            --core b0,b1,b2,b3 2>/dev/null} measured]} {
        fail "measuring the model at $amp V: $measured"
    }
    file delete $data
    return [list $measured [figure $log model_iterations] [figure $log model_lo_in_range]]
}

proc compare {transistors model} {
    global root
    if {[catch {exec tclsh [file join $root scripts kq_model_compare.tcl] $transistors $model \
            2>@1} text]} {
        fail "compare: $text"
    }
    return $text
}

set points {}
lappend points "# phase against LO amplitude: the model of several sets (fit runs) and of the 0.4 V set alone"
lappend points "# against the transistors of each model bench run in $runs; written by scripts/kq_model_lo_amplitude.tcl"
lappend points "# in_range: the LO amplitude lies within the fit runs' (outside, the model holds the end set's parameters)"
lappend points "# group lo_vpp role lo_amp_v lo_db transistor_phase_err_deg model_phase_err_deg phase_diff_deg core_phase_diff_deg single_set_phase_diff_deg iterations in_range"
set worst [dict create fit 0.0 check 0.0 single 0.0]
set missing 0
dict for {group runsOf} $groups {
    set groupDir [file join $out $group]
    file mkdir $groupDir
    # 1. The fit runs' sets, from runs whose transistors settled (the quad measurement wrote
    #    its figures); a fit run that did not settle is left out and said so
    set files {}
    set groupFit {}
    foreach vpp $fit {
        if {![dict exists $runsOf $vpp]} {
            fail "$group has no run at lo_vpp = $vpp"
        }
        set folder [lindex [dict get $runsOf $vpp] 2]
        if {![file exists [file join $folder kq_model.params]] \
                || ![file exists [file join $folder quad_transistors.txt]]} {
            puts "${group}_fit_left_out = $vpp (its transistors did not settle or the run failed)"
            continue
        }
        lappend files [file join $folder kq_model.params]
        lappend groupFit $vpp
    }
    if {[llength $groupFit] < 2 || [lsearch -exact $groupFit 0.4] < 0} {
        puts "${group}_model = none (fewer than two settled fit runs, or none at 0.4 V)"
        foreach vpp [lsort -real [dict keys $runsOf]] {
            lappend points "$group $vpp none none none none none none none none none none"
            incr missing
        }
        continue
    }
    set merged [file join $groupDir kq_model_lo.params]
    if {[catch {exec tclsh [file join $root scripts kq_model_merge.tcl] $merged {*}$files 2>@1} message]} {
        fail "merge: $message"
    }
    set single [file join [lindex [dict get $runsOf 0.4] 2] kq_model.params]
    set text [read_file $single]
    regexp -line {^vdd (\S+)$} $text -> vdd
    regexp -line {^lo_amp (\S+)$} $text -> specAmp
    set freq [lindex [dict get $runsOf 0.4] 1]
    set mhz [expr {int(floor(1000.0 * $freq + 0.5))}]

    # 2. Every run
    foreach vpp [lsort -real [dict keys $runsOf]] {
        set folder [lindex [dict get $runsOf $vpp] 2]
        set role [expr {[lsearch -exact $groupFit $vpp] >= 0 ? "fit" : "check"}]
        set params [file join $folder kq_model.params]
        set transistors [file join $folder quad_transistors.txt]
        if {![file exists $params] || ![file exists $transistors]} {
            lappend points "$group $vpp $role none none none none none none none none none"
            incr missing
            continue
        }
        regexp -line {^lo_amp (\S+)$} [read_file $params] -> amp
        lassign [model_run $merged $mhz $amp $vdd [file join $groupDir model.dat]] measured iterations inRange
        set modelText [file join $groupDir quad_model_$vpp.txt]
        set channel [open $modelText w]
        puts $channel $measured
        close $channel
        set result [compare $transistors $modelText]
        lassign [model_run $single $mhz $amp $vdd [file join $groupDir model.dat]] singleMeasured
        set singleText [file join $groupDir quad_single_$vpp.txt]
        set channel [open $singleText w]
        puts $channel $singleMeasured
        close $channel
        set singleResult [compare $transistors $singleText]
        set diff [figure $result phase_diff_deg]
        set singleDiff [figure $singleResult phase_diff_deg]
        lappend points [format "%s %s %s %.6f %.3f %.4f %.4f %.4f %.4f %.4f %d %d" $group $vpp $role $amp \
            [expr {20.0 * log10($amp / $specAmp)}] \
            [figure $result transistor_phase_err_deg] [figure $result model_phase_err_deg] $diff \
            [figure $result core_phase_diff_deg] $singleDiff $iterations $inRange]
        dict set worst $role [expr {max([dict get $worst $role], $diff)}]
        dict set worst single [expr {max([dict get $worst single], $singleDiff)}]
    }

    # 3. The sweep over the fit runs' LO amplitudes
    set low [file join [lindex [dict get $runsOf [lindex [lsort -real $groupFit] 0]] 2] kq_model.params]
    set high [file join [lindex [dict get $runsOf [lindex [lsort -real $groupFit] end]] 2] kq_model.params]
    regexp -line {^lo_amp (\S+)$} [read_file $low] -> lowAmp
    regexp -line {^lo_amp (\S+)$} [read_file $high] -> highAmp
    set rows {}
    set lowDb [expr {20.0 * log10($lowAmp / $specAmp)}]
    set highDb [expr {20.0 * log10($highAmp / $specAmp)}]
    set db [expr {0.25 * ceil($lowDb / 0.25)}]
    set dbs [list $lowDb]
    while {$db < $highDb} {
        if {$db > $lowDb} {
            lappend dbs $db
        }
        set db [expr {$db + 0.25}]
    }
    lappend dbs $highDb
    foreach db $dbs {
        set amp [expr {$specAmp * 10.0 ** ($db / 20.0)}]
        lassign [model_run $merged $mhz $amp $vdd [file join $groupDir model.dat]] measured iterations inRange
        set row [format "%.3f %.6f" $db $amp]
        foreach name {phase_err_deg phase_iq_deg amp_imb_db core_phase_err_deg core_amp_imb_db core_swing_min_vpp} {
            append row " " [figure $measured $name]
        }
        lappend rows "$row $iterations"
    }
    set channel [open [file join $groupDir sweep.txt] w]
    puts $channel "# $group: the model of [llength $groupFit] sets (lo_vpp [join $groupFit ,]) over the LO amplitude at the pins,"
    puts $channel "# in dB against the 0.4 V run's [format %.4f $specAmp] V; written by scripts/kq_model_lo_amplitude.tcl"
    puts $channel "# the outputs' swing is not listed: the model's outputs are sines at the fundamental"
    puts $channel "# lo_db lo_amp_v phase_err_deg phase_iq_deg amp_imb_db core_phase_err_deg core_amp_imb_db core_swing_min_vpp iterations"
    puts $channel [join $rows "\n"]
    close $channel
    set largest 0.0
    set smallest 1e9
    foreach row $rows {
        set largest [expr {max($largest, [lindex $row 2])}]
        set smallest [expr {min($smallest, [lindex $row 2])}]
    }
    puts [format "%s_sweep_points = %d" $group [llength $rows]]
    puts [format "%s_sweep_worst_phase_err_deg = %.4f" $group $largest]
    puts [format "%s_sweep_phase_err_spread_deg = %.4f" $group [expr {$largest - $smallest}]]
}

set channel [open [file join $out points.txt] w]
puts $channel [join $points "\n"]
close $channel
puts [join [lrange $points 3 end] "\n"]
puts [format "worst_fit_phase_diff_deg = %.4f" [dict get $worst fit]]
puts [format "worst_check_phase_diff_deg = %.4f" [dict get $worst check]]
puts [format "worst_single_set_phase_diff_deg = %.4f" [dict get $worst single]]
puts "points_without_figure = $missing"
