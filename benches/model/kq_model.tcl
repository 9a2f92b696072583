# Model bench: the real-number model against the transistors at one corner and frequency
#
# 1. Two whole-circuit runs of benches/model/model_run.sp through the corner's header and
#    cells: nominal, and with the known 20 fF load step on the eight phase nets.
# 2. scripts/kq_model_params.tcl takes from them every parameter of the model: the input
#    stage, each link inverter's gm,eff, xi and output admittance, each link capacitor, the
#    rest of each phase net, and each buffer path's phase and amplitude against its node's
#    amplitude. It writes kq_model.params.
# 3. The model runs in Icarus (model/tb_kq_model.sv) with that file, the LO amplitude of
#    the nominal run at its pins and the same band code.
# 4. The quad measurement script reads the nominal run and the model's outputs alike, and
#    scripts/kq_model_compare.tcl prints phase_diff_deg, the largest difference of the four
#    signed steps.
# With the bench parameter lo_vpp the LO source runs at that peak-to-peak voltage per side in
# place of the specification's 0.4 V. Runs one ngspice at a time. Exits non-zero when any step fails.

package require Tcl 8.6

proc fail {message} {
    puts stderr "kq_model: error: $message"
    exit 1
}

proc need {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set; the bench runs under signoff"
    }
    return $env($name)
}

set root [pwd]
if {![file exists [file join $root benches model model_run.sp]]} {
    fail "start in the project's root: benches/model/model_run.sp is not here"
}
set dir [need SIGNOFF_DIR]
set header [need SIGNOFF_HEADER]
set netlist [need SIGNOFF_NETLIST]
set freq [need SIGNOFF_FREQ_GHZ]
set vdd [need SIGNOFF_VDD]
set corner [need SIGNOFF_CORNER]
# The LO's peak-to-peak voltage per side at its source: the specification's 0.4 V, or the value
# of a bench parameter lo_vpp (make model-lo-amplitude runs the bench at several)
set loVpp 0.4
if {[info exists env(SIGNOFF_LO_VPP)]} {
    set loVpp $env(SIGNOFF_LO_VPP)
    if {![string is double -strict $loVpp] || $loVpp <= 0.0 || $loVpp > 1.2} {
        fail "lo_vpp = '$loVpp' is not a voltage above 0 and at most 1.2 V"
    }
}
foreach tool {ngspice iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}

# Saves and sums of one run
# Each link inverter's output current is the sum of the channel currents of its base and
# its seven segments, pmos sourcing minus nmos sinking, as in the gm_eff bench; each link
# capacitor's current is the sum of its four unit cells' capacitor currents.
proc inverter_devices {link index} {
    set devices {}
    foreach part {{} xs1. xs2. xs3. xs4. xs5. xs6. xs7.} {
        foreach {type model} {p pmos n nmos} {
            lappend devices $type "@n.xdut.xcore.x$link.xi$index.${part}x$type.nsg13_lv_$model\[ids\]"
        }
    }
    return $devices
}

proc capacitor_devices {link index} {
    set devices {}
    foreach unit {0 1 2 3} {
        lappend devices "@c.xdut.xcore.x$link.xc${index}u$unit.c1\[i\]"
    }
    return $devices
}

proc control_lines {step} {
    set saves {}
    set sums {}
    set vectors {v(lo_p) v(lo_n) v(xdut.p) v(xdut.n)}
    foreach node {a0 a1 a2 a3} {
        lappend vectors v(xdut.$node)
    }
    foreach node {b0 b1 b2 b3} {
        lappend vectors v(xdut.$node)
    }
    lappend vectors v(out_i_p) v(out_q_p) v(out_i_n) v(out_q_n)
    lappend saves "save [join $vectors]"
    foreach link {a b} {
        foreach index {0 1 2 3} {
            set sources {}
            set sinks {}
            foreach {type device} [inverter_devices $link $index] {
                lappend saves "save $device"
                if {$type eq "p"} {
                    lappend sources $device
                } else {
                    lappend sinks $device
                }
            }
            lappend sums "let i_$link$index = ([join $sources { + }]) - ([join $sinks { + }])"
            set units [capacitor_devices $link $index]
            foreach device $units {
                lappend saves "save $device"
            }
            lappend sums "let ic_$link$index = [join $units { + }]"
            lappend vectors i_$link$index ic_$link$index
        }
    }
    if {$step} {
        foreach node {a0 a1 a2 a3 b0 b1 b2 b3} {
            lappend saves "save i(vx$node)"
            lappend vectors i(vx$node)
        }
    }
    return [list [join $saves "\n"] [join $sums "\n"] "wrdata model.dat [join $vectors]"]
}

# Write one deck
proc write_deck {path step} {
    global root header netlist freq loVpp
    set channel [open [file join $root benches model model_run.sp] r]
    set template [read $channel]
    close $channel
    lassign [control_lines $step] saves sums write
    set out {}
    set first 1
    foreach line [split $template "\n"] {
        if {$first} {
            lappend out $line "* written by benches/model/kq_model.tcl from benches/model/model_run.sp"
            lappend out ".include \"$header\"" ".include \"$netlist\""
            set first 0
            continue
        }
        switch -- [string trim $line] {
            ".param freq_ghz=5.4" { set line ".param freq_ghz=$freq" }
            ".param load_step=0" { set line ".param load_step=$step" }
            ".param lo_vpp=0.4" { set line ".param lo_vpp=$loVpp" }
            "* @saves" { set line $saves }
            "* @sums" { set line $sums }
            "* @write" { set line $write }
        }
        lappend out [string map [list {$ROOT} $root] $line]
    }
    set channel [open $path w]
    puts $channel [join $out "\n"]
    close $channel
}

# Run one program with all its output to a log; returns the log and the seconds taken
proc run {log args} {
    set start [clock milliseconds]
    set status [catch {exec {*}$args >& $log} message]
    set text ""
    if {[file exists $log]} {
        set channel [open $log r]
        set text [read $channel]
        close $channel
    }
    if {$status} {
        puts stderr [join [lrange [split $text "\n"] end-30 end] "\n"]
        fail "[lindex $args 0] failed ($message); see $log"
    }
    return [list $text [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# Run one script: its figures from stdout, its progress to a log
proc script {log args} {
    if {[catch {exec {*}$args 2> $log} text]} {
        fail "[lindex $args 1] failed: $text; see $log"
    }
    return $text
}

# Pick one printed figure
proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)\$" $text -> value]} {
        fail "no line '$name = number' was printed"
    }
    if {![string is double -strict $value]} {
        fail "'$name = $value' is not a number"
    }
    return $value
}

# 1. Whole-circuit runs
set codes {}
set cpu 0.0
foreach {name step} {nominal 0 step 1} {
    set runDir [file join $dir $name]
    file mkdir $runDir
    write_deck [file join $runDir run.sp] $step
    cd $runDir
    lassign [run [file join $runDir run.log] ngspice -b run.sp] text seconds
    cd $root
    if {[regexp -line {^\s*Error|^error} $text]} {
        fail "ngspice reported an error in the $name run; see $runDir/run.log"
    }
    if {![file exists [file join $runDir model.dat]]} {
        fail "the $name run wrote no model.dat; see $runDir/run.log"
    }
    lappend codes [figure $text band_code]
    set cpu [expr {$cpu + $seconds}]
    puts [format "run_%s_s = %.1f" $name $seconds]
}
if {[lindex $codes 0] != [lindex $codes 1]} {
    fail "the two runs used band codes [join $codes { and }]"
}
set code [lindex $codes 0]
puts "band_code = $code"

# 2. The model's parameters
# Each buffer path starts from the link B node that kq_top's buffer instance takes as its input.
proc buffer_paths {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*x\S+\s+(b[0-3])\s+(out_[iq]_[pn])\s.*\mkq_buffer\s*$} $line -> node out]} {
            if {[dict exists $found $out]} {
                fail "$path: $out is driven by two buffers"
            }
            dict set found $out $node
        }
    }
    set paths {}
    foreach out {out_i_p out_q_p out_i_n out_q_n} {
        if {![dict exists $found $out]} {
            fail "$path: no kq_buffer instance drives $out"
        }
        lappend paths [dict get $found $out]
    }
    return [join $paths ,]
}
set paths [buffer_paths [file join $root circuits kq_top.spice]]
puts "buffer_paths: $paths"
set nominal [file join $dir nominal model.dat]
set stepped [file join $dir step model.dat]
set params [file join $dir kq_model.params]
set text [script [file join $dir params.log] tclsh [file join $root scripts kq_model_params.tcl] \
    $nominal $stepped $freq $vdd $corner $code $paths $params]
puts $text
set loAmp [figure $text lo_amp_v]

# 3. The model in Icarus
set image [file join $dir tb_kq_model.vvp]
run [file join $dir iverilog.log] iverilog -g2012 -o $image \
    [file join $root rtl kq_band_table.sv] [file join $root rtl kq_band_decoder.sv] \
    [file join $root model kq_top.sv] [file join $root model tb_kq_model.sv]
set mhz [expr {int(floor(1000.0 * $freq + 0.5))}]
lassign [run [file join $dir model.log] vvp -n $image +kq_params=$params \
    +kq_band_table=[file join $root data kq_band_table.spice] +freq_mhz=$mhz +lo_amp=$loAmp \
    +vdd=$vdd +periods=40 +write=25 +out=[file join $dir model_out.dat]] text seconds
puts [format "run_model_s = %.1f" $seconds]
set modelCode [figure $text band_code]
if {$modelCode != $code} {
    fail "the model took band code $modelCode where the transistors took $code"
}
foreach flag {model_band_ok model_params_ok} {
    if {[figure $text $flag] != 1} {
        fail "the model printed $flag = 0"
    }
}

# 4. Both through the quad measurement, then the signed comparison
set quad [file join $root scripts kq_quad.tcl]
set transistors [script [file join $dir quad_transistors.log] tclsh $quad $nominal $freq \
    --core b0,b1,b2,b3]
set model [script [file join $dir quad_model.log] tclsh $quad [file join $dir model_out.dat] $freq \
    --core b0,b1,b2,b3]
set channel [open [file join $dir quad_transistors.txt] w]
puts $channel $transistors
close $channel
set channel [open [file join $dir quad_model.txt] w]
puts $channel $model
close $channel
puts [script [file join $dir compare.log] tclsh [file join $root scripts kq_model_compare.tcl] \
    [file join $dir quad_transistors.txt] [file join $dir quad_model.txt]]
puts [format "cpu_s = %.1f" $cpu]
