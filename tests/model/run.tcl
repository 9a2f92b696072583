# Tests of the real-number model, its parameter extraction and the signed comparison
#
# 1. scripts/kq_model_compare.tcl: equal and opposite step errors must give a difference of
#    twice the error (and so fail the 0.3 deg row), equal steps none, and a missing, garbled
#    or repeated line must stop it.
# 2. model/kq_top.sv in Icarus with a test parameter set of two ideal links: exactly 90 deg
#    steps at 5.4 GHz, the band code on the pins and from the table, and one link B capacitor
#    made 10% larger must move the steps.
#    Parameter sets at several LO amplitudes (scripts/kq_model_merge.tcl): at each set's amplitude
#    the model is that set's alone; between sets it converges to a solution in range; with the
#    input stage and link A compressing it matches by-hand values read on a line in ln(amplitude);
#    sets that disagree stop it.
# 3. scripts/kq_model_params.tcl on two synthetic whole-circuit tables, made here from a known
#    linear network by solving its node equations: every inverter's gm, lag and output
#    admittance, every capacitor and node load, and every buffer slope must come back.

package require Tcl 8.6

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tests kq_test.tcl]
set cases [file join $root tests cases model]
set compare [file join $root scripts kq_model_compare.tcl]
set extract [file join $root scripts kq_model_params.tcl]
if {[info exists env(KQ_RUN_DIR)]} {
    set runDir [file join [file normalize $env(KQ_RUN_DIR)] model]
} else {
    set runDir [file join $root build tests model]
}
file mkdir $runDir

# Run a command; returns {status stdout}
proc run {args} {
    set status [catch {exec {*}$args 2>@1} output]
    return [list $status $output]
}

proc figure {text name} {
    if {[regexp -line "^$name = (\\S+)\$" $text -> value] && [string is double -strict $value]} {
        return $value
    }
    return ""
}

# 1. The signed comparison
lassign [run tclsh $compare [file join $cases opposite_transistors.txt] \
    [file join $cases opposite_model.txt]] status output
set diff [figure $output phase_diff_deg]
record [expr {$status == 0 && $diff ne "" && abs($diff - 2.0) < 1e-6 && $diff > 0.3}] \
    "compare: equal and opposite errors of 1 deg differ by $diff deg, beyond the 0.3 deg row"
set core [figure $output core_phase_diff_deg]
record [expr {$core ne "" && abs($core - 1.0) < 1e-6}] "compare: the core's steps differ by $core deg"
set unsigned [expr {abs([figure $output transistor_phase_err_deg] - [figure $output model_phase_err_deg])}]
record [expr {$unsigned < 1e-9}] "compare: the unsigned phase errors of that case are equal ($unsigned deg apart)"
lassign [run tclsh $compare [file join $cases opposite_model.txt] \
    [file join $cases opposite_model.txt]] status output
record [expr {$status == 0 && [figure $output phase_diff_deg] == 0}] "compare: equal steps differ by 0"
foreach bad {missing_step garbled_number garbled_line repeated_step} {
    lassign [run tclsh $compare [file join $cases opposite_transistors.txt] \
        [file join $cases $bad.txt]] status output
    record [expr {$status != 0}] "compare: $bad stops it ([lindex [split $output \n] end])"
}
lassign [run tclsh $compare [file join $cases opposite_transistors.txt]] status output
record [expr {$status != 0}] "compare: one file stops it"

# 2. The model in Icarus
set image [file join $runDir tb_kq_model.vvp]
lassign [run iverilog -g2012 -o $image [file join $root rtl kq_band_table.sv] \
    [file join $root rtl kq_band_decoder.sv] [file join $root model kq_top.sv] \
    [file join $root model tb_kq_model.sv]] status output
record [expr {$status == 0}] "model: compiles in Icarus"
set table [file join $root data kq_band_table.spice]
set quad [file join $root scripts kq_quad.tcl]

proc model_run {name params mhz args} {
    global image table runDir quad
    set out [file join $runDir $name.dat]
    lassign [run vvp -n $image +kq_params=$params +kq_band_table=$table +freq_mhz=$mhz \
        +out=$out {*}$args] status text
    if {$status != 0} {
        return [list $status $text ""]
    }
    set measured [exec tclsh $quad $out [expr {$mhz / 1000.0}] --core b0,b1,b2,b3 2>/dev/null]
    return [list $status $text $measured]
}

set ideal [file join $cases ideal_5g4_code4.params]
lassign [model_run ideal $ideal 5400] status text measured
set worst 0.0
foreach k {1 2 3 4} {
    set step [figure $measured step_${k}_deg]
    if {$step eq ""} {
        set worst 999
    } else {
        set worst [expr {max($worst, abs($step - 90.0))}]
    }
}
record [expr {$status == 0 && $worst < 0.01}] "model: ideal links give 90 deg steps at 5.4 GHz (worst $worst deg off)"
record [expr {[figure $text band_code] == 4 && [figure $text model_table_code] == 4 \
    && [figure $text model_pin_code] == 4 && [figure $text model_band_ok] == 1 \
    && [figure $text model_params_ok] == 1}] "model: code 4 on the pins, from the table and in the parameters"
record [expr {abs([figure $text model_lo_mhz] - 5400) < 0.5}] "model: measures the LO at 5400 MHz"

# One link capacitor 10% larger
# Link B fed with exact quadrature from ideal links: its node k sees j(wC_k + gm) a_k over
# jw(C_k + C_l), a real ratio, so a larger C_k moves that node's amplitude and not its phase.
# Link A, fed with two phases, turns the same error into phase.
# A copy of the ideal set: each parameter matching a glob pattern of scales multiplied by its factor,
# and lo_amp set to loAmp when one is given
proc scaled_params {name scales {loAmp ""}} {
    global ideal runDir
    set channel [open $ideal r]
    set lines [split [string trimright [read $channel]] "\n"]
    close $channel
    set moved {}
    foreach line $lines {
        if {[regexp {^(\S+) (\S+)$} $line -> key value] && $key ne "corner"} {
            if {$key eq "lo_amp" && $loAmp ne ""} {
                set value $loAmp
            }
            dict for {pattern factor} $scales {
                if {[string match $pattern $key]} {
                    set value [expr {$factor * $value}]
                }
            }
            set line "$key $value"
        }
        lappend moved $line
    }
    set path [file join $runDir $name.params]
    set channel [open $path w]
    puts $channel [join $moved "\n"]
    close $channel
    return $path
}
proc skew {name parameter} {
    return [model_run $name [scaled_params $name [list $parameter 1.1]] 5400]
}
lassign [skew skewed_b cc_5] status text measured
set error [figure $measured phase_err_deg]
set imbalance [figure $measured core_amp_imb_db]
record [expr {$status == 0 && $error ne "" && $error < 0.01 && $imbalance > 0.1}] \
    "model: link B capacitor 1 at 110% moves the core's amplitudes by $imbalance dB and the phase by $error deg"
lassign [skew skewed_a cc_1] status text measured
set error [figure $measured phase_err_deg]
record [expr {$status == 0 && $error ne "" && $error > 0.2}] \
    "model: link A capacitor 1 at 110% moves the phase error to $error deg"
set channel [open $ideal r]
set lines [split [string trimright [read $channel]] "\n"]
close $channel

# A parameter file that names an unknown parameter stops the model
set broken [file join $runDir broken.params]
set channel [open $broken w]
puts $channel [join [concat $lines [list "gx_3 1.0"]] "\n"]
close $channel
lassign [run vvp -n $image +kq_params=$broken +kq_band_table=$table +freq_mhz=5400 \
    +out=[file join $runDir broken.dat]] status text
record [expr {$status != 0 || [string match "*unknown parameter*" $text]}] \
    "model: an unknown parameter stops it"

# 2b. Parameter sets at several LO amplitudes
# Sets made from the ideal links with link A's capacitor 1 at 110%, so that the steps are not
# 90 deg; each set scales the input stage and the inverters' gm as a compressing circuit would.
set merge [file join $root scripts kq_model_merge.tcl]
proc set_file {name amp scales} {
    return [scaled_params $name [concat {cc_1 1.1} $scales] $amp]
}
proc steps_of {measured} {
    set steps {}
    foreach k {1 2 3 4} {
        lappend steps [figure $measured step_${k}_deg]
    }
    return $steps
}
proc steps_apart {a b} {
    set worst 0.0
    foreach x $a y $b {
        if {$x eq "" || $y eq ""} {
            return 999
        }
        set worst [expr {max($worst, abs($x - $y))}]
    }
    return $worst
}
set lowAmp 0.1
set midAmp 0.2
set highAmp 0.4
set between [expr {sqrt($lowAmp * $midAmp)}]

# Every element compresses: the input stage, link A and link B
set s0 [set_file lo_s0 $lowAmp {h_* 1.5 gm_[0-3] 1.1 gm_[4-7] 1.08}]
set s1 [set_file lo_s1 $midAmp {}]
set s2 [set_file lo_s2 $highAmp {h_* 0.6 gm_[0-3] 0.9 gm_[4-7] 0.92}]
set sets [file join $runDir lo_sets.params]
lassign [run tclsh $merge $sets $s2 $s0 $s1] status text
record [expr {$status == 0 && [figure $text sets] == 3}] "sets: three files merge, in rising LO amplitude ($text)"
lassign [model_run lo_sets_mid $sets 5400 +lo_amp=$midAmp] status text measured
lassign [model_run lo_s1 $s1 5400 +lo_amp=$midAmp] status1 text1 measured1
set apart [steps_apart [steps_of $measured] [steps_of $measured1]]
record [expr {$status == 0 && $status1 == 0 && $apart < 1e-6}] \
    "sets: at set 1's LO amplitude the model is set 1's alone (steps $apart deg apart)"
lassign [model_run lo_sets_high $sets 5400 +lo_amp=$highAmp] status text measured
lassign [model_run lo_s2 $s2 5400 +lo_amp=$highAmp] status2 text2 measured2
set apart [steps_apart [steps_of $measured] [steps_of $measured2]]
record [expr {$status == 0 && $status2 == 0 && $apart < 1e-6}] \
    "sets: at set 2's LO amplitude the model is set 2's alone (steps $apart deg apart)"
set error1 [figure $measured1 phase_err_deg]
set error2 [figure $measured2 phase_err_deg]
record [expr {$error1 ne "" && $error2 ne "" && abs($error1 - $error2) > 0.05}] \
    "sets: the test sets differ in phase error ($error1 and $error2 deg)"
# Between sets 0 and 1 the solution must be a fixed point: each parameter, read by the rule
# from the sets' own amplitudes (each set solved alone) at the amplitudes of the solution,
# written into one set by hand, must give the same solution
lassign [model_run lo_sets_between $sets 5400 +lo_amp=$between] status text measured
set iterations [figure $text model_iterations]
set solved {}
foreach name {input_amp_0 input_amp_1 node_amp_0 node_amp_1 node_amp_2 node_amp_3 node_amp_4 node_amp_5 node_amp_6 node_amp_7} {
    dict set solved $name [figure $text model_$name]
}
set own {}
foreach file [list $s0 $s1] amp [list $lowAmp $midAmp] {
    lassign [model_run own $file 5400 +lo_amp=$amp] ownStatus ownText
    # each set is linear: its amplitudes scaled from the LO the model measured to the set's own
    set scale [expr {$amp / [figure $ownText model_lo_amp]}]
    set amps {}
    foreach name [dict keys $solved] {
        dict set amps $name [expr {$scale * [figure $ownText model_$name]}]
    }
    lappend own $amps
}
set measuredLo [figure $text model_lo_amp]
# gate of inverter k: link A, input (k+1) mod 4 of (p, p, n, n); link B, node (k+1) mod 4
proc gate_name {k} {
    if {$k < 4} {
        return [lindex {input_amp_0 input_amp_1 input_amp_1 input_amp_0} $k]
    }
    return node_amp_[expr {($k + 1) % 4}]
}
proc share_of {a x0 x1} {
    return [expr {$a <= $x0 ? 0.0 : ($a >= $x1 ? 1.0 : log($a / $x0) / log($x1 / $x0))}]
}
set byHandScales [list h_* [expr {1.5 + [share_of $measuredLo $lowAmp $midAmp] * (1.0 - 1.5)}]]
set node_params {gc cc gl cl}
for {set k 0} {$k < 8} {incr k} {
    set g [gate_name $k]
    set f [share_of [dict get $solved $g] [dict get [lindex $own 0] $g] [dict get [lindex $own 1] $g]]
    set top [expr {$k < 4 ? 1.1 : 1.08}]
    lappend byHandScales gm_$k [expr {$top + $f * (1.0 - $top)}]
}
set byHand [set_file lo_hand $between $byHandScales]
lassign [model_run lo_hand $byHand 5400 +lo_amp=$between] statusHand textHand measuredHand
set apart [steps_apart [steps_of $measured] [steps_of $measuredHand]]
set ampApart 0.0
foreach name [dict keys $solved] {
    set ampApart [expr {max($ampApart, abs([figure $textHand model_$name] / [dict get $solved $name] - 1.0))}]
}
record [expr {$status == 0 && $statusHand == 0 && $iterations > 2 && $iterations < 200 \
    && [figure $text model_lo_in_range] == 1 && $apart < 1e-6 && $ampApart < 1e-7}] \
    "sets: between sets 0 and 1 the model converges in $iterations solves to a fixed point: one set written by hand from its amplitudes gives steps $apart deg and amplitudes $ampApart (relative) apart"
lassign [model_run lo_sets_out $sets 5400 +lo_amp=0.5] status text measured
record [expr {$status == 0 && [figure $text model_lo_in_range] == 0}] \
    "sets: above the highest set the model says it is out of range"
lassign [model_run lo_single_out $s1 5400 +lo_amp=$highAmp] status text measured
record [expr {$status == 0 && [figure $text model_lo_in_range] == 0}] \
    "sets: one set at twice its LO amplitude says it is out of range"

# Known answers: with only the input stage compressing, the core's amplitude at the midpoint in
# ln(LO) is H(0.1414 V) = 1.25 of set 1's H, times the LO; the steps stay set 1's
set h0 [set_file h_s0 $lowAmp {h_* 1.5}]
set h1 [set_file h_s1 $midAmp {}]
set h2 [set_file h_s2 $highAmp {h_* 0.6}]
set hsets [file join $runDir h_sets.params]
run tclsh $merge $hsets $h0 $h1 $h2
lassign [model_run h_between $hsets 5400 +lo_amp=$between] status text measured
set ratio [expr {[figure $measured core_amp_i_p_v] / [figure $measured1 core_amp_i_p_v]}]
set expected [expr {1.25 * $between / $midAmp}]
set apart [steps_apart [steps_of $measured] [steps_of $measured1]]
record [expr {$status == 0 && abs($ratio / $expected - 1.0) < 1e-4 && $apart < 1e-6}] \
    "sets: the input stage's gain is read on a line in ln(LO): core amplitude ratio $ratio against $expected, steps $apart deg apart"

# With link A's gm compressing as well, its gates (the input stage's outputs, |H| x LO) set its
# gm: the model between sets must equal one set written with those values by hand
set a0 [set_file a_s0 $lowAmp {h_* 1.5 gm_[0-3] 1.3}]
set a1 [set_file a_s1 $midAmp {}]
set a2 [set_file a_s2 $highAmp {h_* 0.6 gm_[0-3] 0.7}]
set asets [file join $runDir a_sets.params]
run tclsh $merge $asets $a0 $a1 $a2
set gate [expr {1.25 * $between}]
set share [expr {log($gate / (1.5 * $lowAmp)) / log($midAmp / (1.5 * $lowAmp))}]
set factor [expr {1.3 + $share * (1.0 - 1.3)}]
set byHand [set_file a_hand $between [list h_* 1.25 gm_\[0-3\] $factor]]
lassign [model_run a_between $asets 5400 +lo_amp=$between] status text measured
lassign [model_run a_hand $byHand 5400 +lo_amp=$between] statusHand textHand measuredHand
set apart [steps_apart [steps_of $measured] [steps_of $measuredHand]]
record [expr {$status == 0 && $statusHand == 0 && $apart < 1e-6}] \
    "sets: link A's gm is read at its gate amplitude (gm x [format %.4f $factor]): steps $apart deg from the set written by hand"

# Sets that disagree stop the model
proc broken_sets {name edit} {
    global runDir sets image table
    set channel [open $sets r]
    set text [read $channel]
    close $channel
    set path [file join $runDir $name.params]
    set channel [open $path w]
    puts $channel [apply $edit $text]
    close $channel
    return [run vvp -n $image +kq_params=$path +kq_band_table=$table +freq_mhz=5400 \
        +out=[file join $runDir $name.dat]]
}
lassign [broken_sets code_differs {{text} {
    set at [string first "set 1" $text]
    return [string replace $text $at end [string map {"band_code 4" "band_code 5"} [string range $text $at end]]]
}}] status text
record [expr {$status != 0 || [string match "*band code*" $text]}] "sets: a set of another band code stops it"
lassign [broken_sets skipped {{text} { return [string map {"set 1" "set 2"} $text] }}] status text
record [expr {$status != 0 || [string match "*opens set*" $text]}] "sets: a skipped set number stops it"
lassign [broken_sets falling {{text} { return [string map {"lo_amp 0.4" "lo_amp 0.15"} $text] }}] status text
record [expr {$status != 0 || [string match "*LO amplitude*" $text]}] "sets: LO amplitudes that do not rise stop it"
lassign [run tclsh $merge [file join $runDir twice.params] $s1 $s1] status text
record [expr {$status != 0}] "sets: the merge refuses two files of one LO amplitude"

# 3. Extraction from synthetic tables of a known network
namespace eval synth {}
proc synth::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}
proc synth::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set m [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $m}] [expr {($ai * $br - $ar * $bi) / $m}]]
}
proc synth::cadd {a b} { return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]] }
proc synth::csub {a b} { return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]] }

# Solve A x = y, complex, by elimination; A is a list of rows
proc synth::solve {matrix rhs} {
    set n [llength $rhs]
    for {set i 0} {$i < $n} {incr i} {
        lset matrix $i [concat [lindex $matrix $i] [list [lindex $rhs $i]]]
    }
    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        set best 0.0
        for {set row $col} {$row < $n} {incr row} {
            lassign [lindex $matrix $row $col] re im
            if {hypot($re, $im) > $best} {
                set best [expr {hypot($re, $im)}]
                set pivot $row
            }
        }
        set swap [lindex $matrix $col]
        lset matrix $col [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set row 0} {$row < $n} {incr row} {
            if {$row == $col} continue
            set f [cdiv [lindex $matrix $row $col] [lindex $matrix $col $col]]
            for {set c $col} {$c <= $n} {incr c} {
                lset matrix $row $c [csub [lindex $matrix $row $c] [cmul $f [lindex $matrix $col $c]]]
            }
        }
    }
    set x {}
    for {set i 0} {$i < $n} {incr i} {
        lappend x [cdiv [lindex $matrix $i $n] [lindex $matrix $i $i]]
    }
    return $x
}

# The known network at 5.4 GHz, every element a little different
set f 5.4e9
set w [expr {2.0 * acos(-1.0) * $f}]
set truth {}
for {set k 0} {$k < 8} {incr k} {
    dict set truth gm $k [expr {1.6e-3 * (1.0 + 0.03 * $k)}]
    dict set truth lag $k [expr {2.0 + 0.5 * $k}]
    dict set truth go $k [expr {0.2e-3 + 0.01e-3 * $k}]
    dict set truth co $k [expr {1e-15 * $k}]
    dict set truth cc $k [expr {($k < 4 ? 35e-15 : 51e-15) * (1.0 + 0.01 * $k)}]
    dict set truth gl $k [expr {0.05e-3 * $k}]
    dict set truth cl $k [expr {(20.0 + $k) * 1e-15}]
}
set cx 20e-15
proc synth::y {g c} {
    global w
    return [list $g [expr {$w * $c}]]
}
proc synth::G {k} {
    global truth
    set lag [expr {[dict get $truth lag $k] * acos(-1.0) / 180.0}]
    set gm [dict get $truth gm $k]
    return [list [expr {$gm * cos($lag)}] [expr {-$gm * sin($lag)}]]
}

# One run: node voltages and every current for LOd = 0.2 at 0 deg, H_p = 2.1 at -20 deg,
# H_n = -2.0 at -21 deg; step adds cx on every node
proc synth::network {step} {
    global truth cx w
    set lod {0.2 0.0}
    set p [cmul $lod [list [expr {2.1 * cos(-20 * acos(-1) / 180)}] [expr {2.1 * sin(-20 * acos(-1) / 180)}]]]
    set n [cmul $lod [list [expr {-2.0 * cos(-21 * acos(-1) / 180)}] [expr {-2.0 * sin(-21 * acos(-1) / 180)}]]]
    set x [list $p $p $n $n]
    set matrix {}
    set rhs {}
    for {set k 0} {$k < 8} {incr k} {
        set row [lrepeat 8 {0.0 0.0}]
        set yc [y 0.0 [dict get $truth cc $k]]
        set diag [y [expr {[dict get $truth go $k] + [dict get $truth gl $k]}] \
            [expr {[dict get $truth co $k] + [dict get $truth cl $k] + [dict get $truth cc $k] + $step * $cx}]]
        set gate [expr {($k + 1) % 4}]
        if {$k < 4} {
            set ycb [y 0.0 [dict get $truth cc [expr {$k + 4}]]]
            set diag [cadd $diag $ycb]
            lset row [expr {$k + 4}] $ycb
            set known [csub [cmul $yc [lindex $x $k]] [cmul [G $k] [lindex $x $gate]]]
            lappend rhs [list [expr {-[lindex $known 0]}] [expr {-[lindex $known 1]}]]
        } else {
            lset row [expr {$k - 4}] $yc
            lset row $gate [list [expr {-[lindex [G $k] 0]}] [expr {-[lindex [G $k] 1]}]]
            lappend rhs {0.0 0.0}
        }
        lset row $k [list [expr {-[lindex $diag 0]}] [expr {-[lindex $diag 1]}]]
        lappend matrix $row
    }
    set v [solve $matrix $rhs]
    set out [dict create lo_p [cmul $lod {0.5 0.0}] lo_n [cmul $lod {-0.5 0.0}] p $p n $n]
    foreach name {a0 a1 a2 a3 b0 b1 b2 b3} value $v {
        dict set out $name $value
    }
    for {set k 0} {$k < 8} {incr k} {
        set link [expr {$k < 4 ? "a" : "b"}]
        set index [expr {$k % 4}]
        set gate [expr {($index + 1) % 4}]
        set inputs [expr {$k < 4 ? $x : [lrange $v 0 3]}]
        set vk [lindex $v $k]
        set ig [cmul [G $k] [lindex $inputs $gate]]
        set io [cmul [y [dict get $truth go $k] [dict get $truth co $k]] $vk]
        dict set out i_$link$index [list [expr {-[lindex $ig 0] - [lindex $io 0]}] [expr {-[lindex $ig 1] - [lindex $io 1]}]]
        dict set out ic_$link$index [cmul [y 0.0 [dict get $truth cc $k]] [csub [lindex $inputs $index] $vk]]
        dict set out ix_$k [cmul [y 0.0 $cx] $vk]
    }
    # Buffers: I+ from b2 ... with 200 deg and 2 deg per dB of the node, 0.6 V and 0.02 V per dB
    foreach o {out_i_p out_q_p out_i_n out_q_n} node {b2 b3 b0 b1} {
        set b [dict get $out $node]
        set db [expr {20.0 * log10(hypot([lindex $b 0], [lindex $b 1]) / 0.3)}]
        set amp [expr {0.6 + 0.02 * $db}]
        set phase [expr {atan2([lindex $b 1], [lindex $b 0]) + (200.0 + 2.0 * $db) * acos(-1) / 180}]
        dict set out $o [list [expr {$amp * cos($phase)}] [expr {$amp * sin($phase)}]]
    }
    return $out
}

# Write a table of 25 periods, 104 points a period, as wrdata writes it
proc synth::write {path data step} {
    global f
    set columns {v(lo_p) lo_p v(lo_n) lo_n v(xdut.p) p v(xdut.n) n}
    foreach node {a0 a1 a2 a3} {
        lappend columns v(xdut.$node) $node
    }
    foreach node {b0 b1 b2 b3} {
        lappend columns v(xdut.$node) $node
    }
    foreach o {out_i_p out_q_p out_i_n out_q_n} {
        lappend columns v($o) $o
    }
    foreach link {a b} {
        foreach index {0 1 2 3} {
            lappend columns i_$link$index i_$link$index ic_$link$index ic_$link$index
        }
    }
    if {$step} {
        foreach node {a0 a1 a2 a3 b0 b1 b2 b3} k {0 1 2 3 4 5 6 7} {
            lappend columns i(vx$node) ix_$k
        }
    }
    set channel [open $path w]
    set header time
    foreach {name key} $columns {
        append header " $name"
    }
    puts $channel $header
    set points [expr {25 * 104}]
    for {set i 0} {$i <= $points} {incr i} {
        set t [expr {(83.0 + $i / 104.0) / $f}]
        set line [format %.12e $t]
        set angle [expr {2.0 * acos(-1.0) * $f * $t}]
        foreach {name key} $columns {
            lassign [dict get $data $key] re im
            set value [expr {$re * cos($angle) - $im * sin($angle)}]
            if {[string match out_* $key]} {
                set value [expr {$value + 0.6}]
            }
            append line [format " %.12e" $value]
        }
        puts $channel $line
    }
    close $channel
}

set nominalTable [file join $runDir synth_nominal.dat]
set stepTable [file join $runDir synth_step.dat]
synth::write $nominalTable [synth::network 0] 0
synth::write $stepTable [synth::network 1] 1
set params [file join $runDir synth.params]
lassign [run tclsh $extract $nominalTable $stepTable 5.4 1.2 synthetic 4 b2,b3,b0,b1 $params] status output
record [expr {$status == 0}] "extraction: runs on the synthetic tables"
set got [dict create]
if {[file exists $params]} {
    set channel [open $params r]
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^(\S+) (\S+)$} $line -> name value]} {
            dict set got $name $value
        }
    }
    close $channel
}
proc within {name expected tolerance} {
    global got
    if {![dict exists $got $name]} {
        return 0
    }
    return [expr {abs([dict get $got $name] - $expected) <= $tolerance}]
}
set misses {}
for {set k 0} {$k < 8} {incr k} {
    set tau [expr {[dict get $truth lag $k] * acos(-1.0) / 180.0 / $w}]
    foreach {name expected tolerance} [list \
            gm_$k [dict get $truth gm $k] 1e-7 \
            tau_$k $tau 1e-15 \
            go_$k [dict get $truth go $k] 1e-7 \
            co_$k [dict get $truth co $k] 5e-18 \
            cc_$k [dict get $truth cc $k] 5e-18 \
            gl_$k [dict get $truth gl $k] 1e-7 \
            cl_$k [dict get $truth cl $k] 5e-18] {
        if {![within $name $expected $tolerance]} {
            lappend misses "$name [expr {[dict exists $got $name] ? [dict get $got $name] : {none}}] against $expected"
        }
    }
}
record [expr {[llength $misses] == 0 && [dict size $got] > 0}] \
    "extraction: every inverter, capacitor and node load comes back ([llength $misses] misses[expr {[llength $misses] ? ": [join [lrange $misses 0 3] {; }]" : ""}])"
set misses {}
foreach o {0 1 2 3} {
    if {![within buf_phase_slope_$o 2.0 0.01] || ![within buf_amp_slope_$o 0.02 1e-4]} {
        lappend misses $o
    }
}
record [expr {[llength $misses] == 0 && [dict size $got] > 0}] "extraction: each buffer's 2 deg and 0.02 V per dB come back (misses: $misses)"
set fit [figure $output model_load_fit_pct]
record [expr {$fit ne "" && $fit < 0.01}] "extraction: a linear network leaves no load-fit residual ($fit %)"

# Paths taken from the opposite nodes: I+ is read from b0, so its path's phase moves by the
# angle from b0 to b2 of the synthetic network, about 180 deg
set opposite [file join $runDir synth_opposite.params]
lassign [run tclsh $extract $nominalTable $stepTable 5.4 1.2 synthetic 4 b0,b1,b2,b3 $opposite] status output
set swapped [dict create]
if {$status == 0 && [file exists $opposite]} {
    set channel [open $opposite r]
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^(\S+) (\S+)$} $line -> name value]} {
            dict set swapped $name $value
        }
    }
    close $channel
}
set turned 0
set nodes0 [synth::network 0]
set b0 [dict get $nodes0 b0]
set b2 [dict get $nodes0 b2]
set expected [expr {(atan2([lindex $b2 1], [lindex $b2 0]) - atan2([lindex $b0 1], [lindex $b0 0])) * 180.0 / acos(-1.0)}]
set apart none
if {[dict exists $swapped buf_phase_0] && [dict exists $got buf_phase_0]} {
    set apart [expr {fmod([dict get $swapped buf_phase_0] - [dict get $got buf_phase_0] - $expected + 720.0, 360.0)}]
    set apart [expr {min($apart, 360.0 - $apart)}]
    set turned [expr {[dict get $swapped buf_node_0] == 4 && [dict get $got buf_node_0] == 6 && $apart < 0.01}]
}
record $turned "extraction: paths from the opposite nodes read I+ from b0, [format %.2f $expected] deg away (miss $apart deg)"
foreach {label bad} {three b0,b1,b2 repeated b0,b0,b1,b2 foreign b0,b1,b2,a3} {
    lassign [run tclsh $extract $nominalTable $stepTable 5.4 1.2 synthetic 4 $bad [file join $runDir bad.params]] status output
    record [expr {$status != 0}] "extraction: paths '$bad' ($label) fail"
}

finish
