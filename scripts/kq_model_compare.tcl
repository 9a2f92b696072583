# Signed comparison of the model's four phase steps with the transistors'
#
# usage: tclsh kq_model_compare.tcl TRANSISTORS MODEL
#
# Both files hold the quad measurement script's figures ("name = number" lines) for the
# transistors and for the model at one corner, frequency and band code. phase_diff_deg is the
# largest difference of corresponding signed steps, I+ to Q+ (step_1_deg), Q+ to I-, I- to Q-
# and Q- to I+, never of the unsigned phase errors: a model whose steps err by +e where the
# transistors' err by -e differs by 2e. The same comparison of the core's steps (core_step_*)
# is printed beside it, to show whether a difference comes from the links or the buffers.

package require Tcl 8.6

set usage "usage: tclsh kq_model_compare.tcl TRANSISTORS MODEL"

proc read_figures {path} {
    if {![file readable $path]} {
        error "$path: cannot read"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set figures [dict create]
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^([A-Za-z0-9_]+) = (\S+)$} $line -> name value]} {
            error "$path line $number is not 'name = number': '$line'"
        }
        if {![string is double -strict $value]} {
            error "$path line $number: '$value' is not a number"
        }
        if {[dict exists $figures $name]} {
            error "$path line $number repeats $name"
        }
        dict set figures $name $value
    }
    return $figures
}

proc steps {figures path prefix} {
    set result {}
    foreach k {1 2 3 4} {
        set name ${prefix}step_${k}_deg
        if {![dict exists $figures $name]} {
            error "$path has no $name"
        }
        lappend result [dict get $figures $name]
    }
    return $result
}

proc largest {a b} {
    set worst 0.0
    foreach x $a y $b {
        set worst [expr {max($worst, abs($x - $y))}]
    }
    return $worst
}

proc main {arguments} {
    global usage
    if {[llength $arguments] != 2} {
        error "two files are needed\n$usage"
    }
    lassign $arguments transistorPath modelPath
    set transistors [read_figures $transistorPath]
    set model [read_figures $modelPath]
    set lines {}
    foreach prefix {{} core_} {
        set t [steps $transistors $transistorPath $prefix]
        set m [steps $model $modelPath $prefix]
        puts stderr "kq_model_compare: ${prefix}steps, transistors [join $t {, }], model [join $m {, }]"
        lappend lines [format "%sphase_diff_deg = %.4f" $prefix [largest $t $m]]
    }
    foreach {name source} [list transistor_phase_err_deg $transistors model_phase_err_deg $model] {
        if {![dict exists $source phase_err_deg]} {
            error "no phase_err_deg to compare"
        }
        lappend lines [format "%s = %.4f" $name [dict get $source phase_err_deg]]
    }
    puts [join $lines "\n"]
}

if {[catch {main $argv} message]} {
    puts stderr "kq_model_compare: error: $message"
    exit 1
}
