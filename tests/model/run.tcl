# Tests of the real-number model, its parameter extraction and the signed comparison
#
# 1. scripts/kq_model_compare.tcl: equal and opposite step errors must give a difference of
#    twice the error (and so fail the 0.3 deg row), equal steps none, and a missing, garbled
#    or repeated line must stop it.
# 2. model/kq_top.sv in Icarus with a test parameter set of two ideal links: exactly 90 deg
#    steps at 5.4 GHz, the band code on the pins and from the table, and one link B capacitor
#    made 10% larger must move the steps.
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
proc skew {name parameter} {
    global ideal runDir
    set channel [open $ideal r]
    set lines [split [string trimright [read $channel]] "\n"]
    close $channel
    set moved {}
    foreach line $lines {
        if {[regexp "^$parameter (\\S+)\$" $line -> value]} {
            set line "$parameter [expr {1.1 * $value}]"
        }
        lappend moved $line
    }
    set path [file join $runDir $name.params]
    set channel [open $path w]
    puts $channel [join $moved "\n"]
    close $channel
    return [model_run $name $path 5400]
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
        lappend columns v(xdut.xcore.$node) $node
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
lassign [run tclsh $extract $nominalTable $stepTable 5.4 1.2 synthetic 4 $params] status output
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

finish
