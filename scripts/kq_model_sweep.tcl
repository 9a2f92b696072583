# Fine sweep of the band with the real-number model
#
# usage: tclsh kq_model_sweep.tcl RUNS OUT [STEP_MHZ]
#
# RUNS holds model bench runs of one corner, one at a frequency inside each band code (from
# make model-sweep). For each code the model runs with that run's parameters at every
# STEP_MHZ (default 10) from the code's lowest frequency up to the next code's, and at both
# edges; the quad measurement script reads each run. Writes OUT/sweep.txt (frequency, code,
# phase error, I/Q error, output and core imbalance) and prints the worst of each.
# Between its parameter points the model holds each inverter's gm and lag delay, and each
# admittance's conductance and capacitance, as taken at that code's point: the sweep is the
# model's figure, not the transistors'.

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts kq_fourier.tcl]

proc fail {message} {
    puts stderr "kq_model_sweep: error: $message"
    exit 1
}

if {[llength $argv] < 2 || [llength $argv] > 3} {
    fail "usage: tclsh kq_model_sweep.tcl RUNS OUT \[STEP_MHZ\]"
}
lassign $argv runs out step
if {$step eq ""} {
    set step 10
}
file mkdir $out

# The band table, read as every reader reads it
set lowest {}
set top ""
set channel [open [file join $root data kq_band_table.spice] r]
foreach line [split [read $channel] "\n"] {
    if {[regexp {^\.param kq_band_lowest_(\d) = (\d+)$} $line -> code mhz]} {
        lappend lowest $code $mhz
    } elseif {[regexp {^\.param kq_band_top = (\d+)$} $line -> mhz]} {
        set top $mhz
    }
}
close $channel
if {[dict size $lowest] != 8 || $top eq ""} {
    fail "the band table does not hold eight codes and a top"
}

# Parameter files, one per code
set files [dict create]
foreach path [glob -nocomplain -directory $runs */kq_model.params] {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^band_code (\d+)$} $text -> code]} {
        fail "$path names no band code"
    }
    if {[dict exists $files $code]} {
        fail "two runs for code $code: [dict get $files $code] and $path"
    }
    dict set files $code $path
}
for {set code 0} {$code < 8} {incr code} {
    if {![dict exists $files $code]} {
        fail "no model bench run for band code $code in $runs"
    }
}

# Compile the model once
set image [file join $out tb_kq_model.vvp]
if {[catch {exec iverilog -g2012 -o $image [file join $root rtl kq_band_table.sv] \
        [file join $root rtl kq_band_decoder.sv] [file join $root model kq_top.sv] \
        [file join $root model tb_kq_model.sv] 2>@1} message]} {
    fail "iverilog: $message"
}

proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        fail "no '$name = number' in the measurement"
    }
    return $value
}

set rows {}
set worst [dict create phase_err_deg {0 0} phase_iq_deg {0 0} amp_imb_db {0 0} core_amp_imb_db {0 0}]
for {set code 0} {$code < 8} {incr code} {
    set first [dict get $lowest $code]
    set last [expr {$code < 7 ? [dict get $lowest [expr {$code + 1}]] - 1 : $top}]
    set points {}
    for {set mhz $first} {$mhz < $last} {incr mhz $step} {
        lappend points $mhz
    }
    lappend points $last
    set params [dict get $files $code]
    set channel [open $params r]
    set text [read $channel]
    close $channel
    regexp -line {^vdd (\S+)$} $text -> vdd
    foreach mhz $points {
        set data [file join $out model_$mhz.dat]
        if {[catch {exec vvp -n $image +kq_params=$params \
                +kq_band_table=[file join $root data kq_band_table.spice] +freq_mhz=$mhz \
                +vdd=$vdd +periods=40 +write=25 +out=$data 2>@1} log]} {
            fail "the model at $mhz MHz: $log"
        }
        if {![regexp -line {^band_code = (\d+)$} $log -> used] || $used != $code} {
            fail "the model at $mhz MHz took a code other than $code"
        }
        if {[catch {exec tclsh [file join $root scripts kq_quad.tcl] $data [expr {$mhz / 1000.0}] \
                --core b0,b1,b2,b3 2>/dev/null} measured]} {
            fail "measuring the model at $mhz MHz: $measured"
        }
        file delete $data
        set row [list $mhz $code]
        foreach name {phase_err_deg phase_iq_deg amp_imb_db core_amp_imb_db} {
            set value [figure $measured $name]
            lappend row $value
            if {abs($value) > abs([lindex [dict get $worst $name] 0])} {
                dict set worst $name [list $value $mhz]
            }
        }
        lappend rows $row
    }
}

set channel [open [file join $out sweep.txt] w]
puts $channel "# model sweep of the band from the model bench runs in $runs, written by scripts/kq_model_sweep.tcl"
puts $channel "# freq_mhz code phase_err_deg phase_iq_deg amp_imb_db core_amp_imb_db"
foreach row $rows {
    puts $channel [join $row " "]
}
close $channel
puts "points = [llength $rows]"
dict for {name found} $worst {
    lassign $found value mhz
    puts "worst_$name = $value"
    puts "worst_${name}_mhz = $mhz"
}
