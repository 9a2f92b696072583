# Parameters of the real-number model from the model bench's two whole-circuit runs
#
# usage: tclsh kq_model_params.tcl NOMINAL STEP FREQ_GHZ VDD CORNER CODE PATHS OUT
#
# PATHS names the link B node that each buffer path starts from, in the order I+, Q+, I-, Q-,
# for example b0,b1,b2,b3 (kq_top's buffer instances say which).
#
# Both tables come from benches/model/model_run.sp: NOMINAL as the circuit is, STEP with 20 fF
# more on each of the eight phase nets. Every quantity is the fundamental over the last 8 LO
# periods, as a phasor X = A e^(j phi) of A cos(w t + phi).
#
# For inverter k of a link, gate g (the link's input k+1), drain d (its node k) and channel
# current i into the node, the two runs give two equations
#     i = -G g - Yo d
# for its effective transconductance G = gm e^(-j xi) and output admittance Yo.
# Each link capacitor's admittance is its current over its voltage in the nominal run.
# What else flows into node k (the next link's gates, the damping inverters, the buffer's
# input, junctions, wire, the bias resistors) is the node's load Yl, one admittance fitted by
# least squares to both runs from Kirchhoff's current law at the node:
#     Yl v = i_cap_in + i_inv - i_cap_out - i_step
# The fit's residual is printed: it is what a single admittance leaves out between the runs.
# Each buffer path's phase and amplitude against its link B node's amplitude in dB are the
# straight lines through the two runs.
# Writes OUT for model/kq_top.sv and prints the figures of each inverter pair.

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] kq_fourier.tcl]

set usage "usage: tclsh kq_model_params.tcl NOMINAL STEP FREQ_GHZ VDD CORNER CODE PATHS OUT"

proc progress {text} {
    puts stderr "kq_model_params: $text"
}

# Complex numbers as {re im}
proc c {re im} { return [list $re $im] }
proc cpolar {amplitude degrees} {
    set radians [expr {$degrees * acos(-1.0) / 180.0}]
    return [list [expr {$amplitude * cos($radians)}] [expr {$amplitude * sin($radians)}]]
}
proc cadd {a b} { return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]] }
proc csub {a b} { return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]] }
proc cneg {a} { return [list [expr {-[lindex $a 0]}] [expr {-[lindex $a 1]}]] }
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}
proc cconj {a} { return [list [lindex $a 0] [expr {-[lindex $a 1]}]] }
proc cabs {a} { return [expr {hypot([lindex $a 0], [lindex $a 1])}] }
proc carg {a} { return [expr {atan2([lindex $a 1], [lindex $a 0]) * 180.0 / acos(-1.0)}] }
proc cdiv {a b} {
    set m [expr {[lindex $b 0] ** 2 + [lindex $b 1] ** 2}]
    if {!($m > 0.0)} {
        error "division by a zero phasor"
    }
    set p [cmul $a [cconj $b]]
    return [list [expr {[lindex $p 0] / $m}] [expr {[lindex $p 1] / $m}]]
}
proc cscale {a s} { return [list [expr {[lindex $a 0] * $s}] [expr {[lindex $a 1] * $s}]] }

# Phasors and means of the named columns over the last 8 periods of one table
proc phasors {path frequency names} {
    set table [kq_fourier::read_table $path]
    set times [kq_fourier::column $table 0]
    lassign [kq_fourier::window_last $times $frequency 8] t0 t1
    set result [dict create]
    foreach {key name kind} $names {
        set values [kq_fourier::column $table [kq_fourier::find_column $table $name $kind]]
        lassign [kq_fourier::fundamental $times $values $frequency $t0 $t1] amplitude phase
        dict set result $key [cpolar $amplitude $phase]
        lassign [kq_fourier::window_points $times $values $t0 $t1] pointsT pointsV
        set sum 0.0
        foreach ta [lrange $pointsT 0 end-1] tb [lrange $pointsT 1 end] \
                va [lrange $pointsV 0 end-1] vb [lrange $pointsV 1 end] {
            set sum [expr {$sum + 0.5 * ($tb - $ta) * ($va + $vb)}]
        }
        dict set result mean_$key [expr {$sum / ($t1 - $t0)}]
    }
    return $result
}

proc main {arguments} {
    global usage
    if {[llength $arguments] != 8} {
        error "eight arguments are needed\n$usage"
    }
    lassign $arguments nominalPath stepPath freq vdd corner code paths outPath
    set paths [split $paths ,]
    if {[lsort $paths] ne {b0 b1 b2 b3}} {
        error "PATHS '[join $paths ,]' does not name each of b0 to b3 once\n$usage"
    }
    foreach {name value} [list FREQ_GHZ $freq VDD $vdd CODE $code] {
        if {![string is double -strict $value] || $value < 0} {
            error "$name '$value' is not a number of at least 0\n$usage"
        }
    }
    set frequency [expr {$freq * 1e9}]
    set omega [expr {2.0 * acos(-1.0) * $frequency}]

    # Columns: key, vector, kind
    set names {lo_p lo_p voltage lo_n lo_n voltage p p voltage n n voltage}
    foreach node {a0 a1 a2 a3 b0 b1 b2 b3} {
        lappend names $node $node voltage
    }
    foreach out {out_i_p out_q_p out_i_n out_q_n} {
        lappend names $out $out voltage
    }
    foreach link {a b} {
        foreach index {0 1 2 3} {
            lappend names i_$link$index i_$link$index bare ic_$link$index ic_$link$index bare
        }
    }
    set stepNames $names
    foreach node {a0 a1 a2 a3 b0 b1 b2 b3} {
        lappend stepNames ix_$node vx$node current
    }
    progress "reading $nominalPath"
    set runs [list [phasors $nominalPath $frequency $names]]
    progress "reading $stepPath"
    lappend runs [phasors $stepPath $frequency $stepNames]

    set lines {}
    set params {}
    lappend params "# Parameters of the kq_top model, written by scripts/kq_model_params.tcl from the"
    lappend params "# model bench's two whole-circuit runs; admittances as conductance (S) and capacitance (F)"
    lappend params "corner $corner" "freq_ghz $freq" "band_code $code" "vdd $vdd"

    # LO at the pins and the input stage
    set lod {}
    foreach run $runs {
        lappend lod [cscale [csub [dict get $run lo_p] [dict get $run lo_n]] 0.5]
    }
    set run1 [lindex $runs 0]
    set hp [cdiv [dict get $run1 p] [lindex $lod 0]]
    set hn [cdiv [dict get $run1 n] [lindex $lod 0]]
    lappend params "h_re_0 [lindex $hp 0]" "h_im_0 [lindex $hp 1]" "h_re_1 [lindex $hn 0]" "h_im_1 [lindex $hn 1]"
    lappend lines [kq_fourier::figure lo_amp_v %.6f [cabs [lindex $lod 0]]]
    lappend params "lo_amp [cabs [lindex $lod 0]]"

    # Per run: each node, its capacitor's input, its inverter's gate
    set nodes {a0 a1 a2 a3 b0 b1 b2 b3}
    set worstFit 0.0
    set worstCondition 1.0
    set gm {}
    set xi {}
    set yo {}
    set ycap {}
    set yl {}
    for {set k 0} {$k < 8} {incr k} {
        set link [expr {$k < 4 ? "a" : "b"}]
        set index [expr {$k % 4}]
        set gate [expr {($index + 1) % 4}]
        set eq {}
        set rest {}
        foreach run $runs r {0 1} {
            if {$link eq "a"} {
                set inputs [list [dict get $run p] [dict get $run p] [dict get $run n] [dict get $run n]]
            } else {
                set inputs [list [dict get $run a0] [dict get $run a1] [dict get $run a2] [dict get $run a3]]
            }
            set v [dict get $run [lindex $nodes $k]]
            set g [lindex $inputs $gate]
            set x [lindex $inputs $index]
            set iInv [dict get $run i_$link$index]
            set iCap [dict get $run ic_$link$index]
            set into [cadd $iCap $iInv]
            if {$link eq "a"} {
                set into [csub $into [dict get $run ic_b$index]]
            }
            if {$r == 1} {
                set into [csub $into [dict get $run ix_[lindex $nodes $k]]]
            }
            lappend eq [list $g $v $iInv]
            lappend rest [list $v $into]
            if {$r == 0} {
                set yc [cdiv $iCap [csub $x $v]]
            }
        }

        # i = -G g - Yo d, from both runs
        lassign [lindex $eq 0] g1 d1 i1
        lassign [lindex $eq 1] g2 d2 i2
        set det [csub [cmul $g1 $d2] [cmul $g2 $d1]]
        set condition [expr {[cabs $det] / ([cabs $g1] * [cabs $d2])}]
        set worstCondition [expr {min($worstCondition, $condition)}]
        set G [cdiv [csub [cmul [cneg $i1] $d2] [cmul [cneg $i2] $d1]] $det]
        set Yo [cdiv [csub [cmul $g1 [cneg $i2]] [cmul $g2 [cneg $i1]]] $det]

        # Yl v = into, least squares over both runs
        set num {0.0 0.0}
        set den 0.0
        foreach pair $rest {
            lassign $pair v into
            set num [cadd $num [cmul [cconj $v] $into]]
            set den [expr {$den + [cabs $v] ** 2}]
        }
        set Yl [cscale $num [expr {1.0 / $den}]]
        foreach pair $rest {
            lassign $pair v into
            set miss [expr {[cabs [csub $into [cmul $Yl $v]]] / [cabs $into]}]
            set worstFit [expr {max($worstFit, $miss)}]
        }

        set lag [expr {-[carg $G]}]
        lappend params "gm_$k [cabs $G]" "tau_$k [expr {$lag * acos(-1.0) / 180.0 / $omega}]"
        lappend params "go_$k [lindex $Yo 0]" "co_$k [expr {[lindex $Yo 1] / $omega}]"
        lappend params "gc_$k [lindex $yc 0]" "cc_$k [expr {[lindex $yc 1] / $omega}]"
        lappend params "gl_$k [lindex $Yl 0]" "cl_$k [expr {[lindex $Yl 1] / $omega}]"
        lappend gm [cabs $G]
        lappend xi $lag
        lappend yo $Yo
        lappend ycap $yc
        lappend yl $Yl
        progress [format "inverter %s%d: gm %.4f mS, xi %.3f deg lag, go %.4f mS, co %.2f fF,\
            capacitor %.2f fF, load %.4f mS + %.2f fF, conditioning %.3f" $link $index \
            [expr {[cabs $G] * 1e3}] $lag [expr {[lindex $Yo 0] * 1e3}] \
            [expr {[lindex $Yo 1] / $omega * 1e15}] [expr {[lindex $yc 1] / $omega * 1e15}] \
            [expr {[lindex $Yl 0] * 1e3}] [expr {[lindex $Yl 1] / $omega * 1e15}] $condition]
    }

    # Pairs, as the gm_eff bench names them: opposite inverters of a link
    foreach {pair a b} {a0 0 2 a1 1 3 b0 4 6 b1 5 7} {
        lappend lines [kq_fourier::figure model_gm_eff_ms_$pair %.4f \
            [expr {0.5 * ([lindex $gm $a] + [lindex $gm $b]) * 1e3}]]
        lappend lines [kq_fourier::figure model_xi_lag_deg_$pair %.3f \
            [expr {0.5 * ([lindex $xi $a] + [lindex $xi $b])}]]
        lappend lines [kq_fourier::figure model_go_ms_$pair %.4f \
            [expr {0.5 * ([lindex $yo $a 0] + [lindex $yo $b 0]) * 1e3}]]
        lappend lines [kq_fourier::figure model_co_ff_$pair %.2f \
            [expr {0.5 * ([lindex $yo $a 1] + [lindex $yo $b 1]) / $omega * 1e15}]]
    }
    lappend lines [kq_fourier::figure model_load_fit_pct %.3f [expr {$worstFit * 100.0}]]
    lappend lines [kq_fourier::figure model_conditioning %.4f $worstCondition]

    # Buffer paths, each from its link B node
    set worstSlope 0.0
    set stepDb {}
    foreach out {out_i_p out_q_p out_i_n out_q_n} node $paths o {0 1 2 3} {
        set k [lsearch $nodes $node]
        set phase {}
        set amp {}
        set db {}
        foreach run $runs {
            set b [dict get $run $node]
            set y [dict get $run $out]
            lappend phase [kq_fourier::wrap_deg [expr {[carg $y] - [carg $b]}]]
            lappend amp [cabs $y]
            lappend db [expr {20.0 * log10([cabs $b])}]
        }
        set delta [expr {[lindex $db 1] - [lindex $db 0]}]
        if {abs($delta) < 0.05} {
            error "link B's node $node moved by only [format %.4f $delta] dB between the runs"
        }
        lappend stepDb $delta
        set slope [expr {[kq_fourier::wrap_deg [expr {[lindex $phase 1] - [lindex $phase 0]}]] / $delta}]
        set ampSlope [expr {([lindex $amp 1] - [lindex $amp 0]) / $delta}]
        set worstSlope [expr {max($worstSlope, abs($slope))}]
        lappend params "buf_node_$o $k" "buf_phase_$o [lindex $phase 0]" "buf_phase_slope_$o $slope"
        lappend params "buf_amp_$o [lindex $amp 0]" "buf_amp_slope_$o $ampSlope"
        lappend params "buf_node_amp_$o [cabs [dict get $run1 $node]]"
        lappend params "buf_dc_$o [dict get $run1 mean_$out]"
        progress [format "buffer %s from %s: %.3f deg, %.3f deg per dB, %.4f V, %.4f V per dB" \
            $out $node [lindex $phase 0] $slope [lindex $amp 0] $ampSlope]
    }
    lappend lines [kq_fourier::figure model_buffer_am_pm_deg_db %.3f $worstSlope]
    lappend lines [kq_fourier::figure model_load_step_db %.3f \
        [::tcl::mathfunc::min {*}$stepDb]]

    set channel [open $outPath w]
    puts $channel [join $params "\n"]
    close $channel
    progress "wrote $outPath"
    puts [join $lines "\n"]
}

if {[catch {main $argv} message]} {
    puts stderr "kq_model_params: error: $message"
    exit 1
}
