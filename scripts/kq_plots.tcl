# Datasheet plots from a sign-off run

package require Tcl 8.6

set usage "usage: tclsh kq_plots.tcl SIGNOFF_SPEC_DIR OUT_DIR"
set corners {typ slow_cold slow_hot fast_cold}
set frequencies {4.9 5.4 5.9}

proc progress {text} {
    puts "kq_plots: $text"
}

# Read the figures of one run
#
# The quad post prints "name = value" lines into post.log beside its own
# progress lines, which start with "kq_quad:".
proc read_figures {path} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# True if quad refused the record as not settled, which is the only reason a point may lack
# its figures
proc refused {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [regexp {kq_quad: error: .*the circuit has not settled under signal} $text]
}

set missing {}

# Write the corner table
proc corner_table {specDir path} {
    global corners frequencies
    set channel [open $path w]
    puts $channel "# freq_ghz, then per corner: phase_err_deg core_phase_err_deg amp_imb_db core_amp_imb_db"
    foreach frequency $frequencies {
        set row [list $frequency]
        foreach corner $corners {
            set log [file join $specDir quad ${corner}_freq_ghz_$frequency post.log]
            set figures [read_figures $log]
            # quad prints no figure where the circuit has not settled; the point is left out of
            # the plot and named under it
            if {![dict exists $figures phase_err_deg] && [refused $log]} {
                lappend ::missing "$corner $frequency GHz"
                lappend row NaN NaN NaN NaN
                continue
            }
            foreach name {phase_err_deg core_phase_err_deg amp_imb_db core_amp_imb_db} {
                if {![dict exists $figures $name]} {
                    close $channel
                    error "$log: $name was not printed"
                }
                lappend row [dict get $figures $name]
            }
        }
        puts $channel [join $row " "]
    }
    close $channel
    progress "wrote $path"
}

# Draw one gnuplot script
proc draw {script} {
    set channel [open |[list gnuplot 2>@1] w]
    puts $channel $script
    close $channel
}

proc main {arguments} {
    global corners
    if {[llength $arguments] != 2} {
        error $usage
    }
    lassign $arguments specDir outDir
    file mkdir $outDir
    set data [file join $outDir corners.dat]
    corner_table $specDir $data

    # Plot phase error and imbalance against frequency
    foreach {name column unit limit budget title} {
        phase_error 2 deg 1.5 1.0 "Phase error"
        amplitude_imbalance 4 dB 0.5 0.4 "Amplitude imbalance"
    } {
        set lines {}
        set index 0
        foreach corner $corners {
            set base [expr {1 + 4 * $index}]
            lappend lines "'$data' using 1:[expr {$base + $column - 1}] with linespoints lt [expr {$index + 1}] pt 7 title '$corner outputs'"
            lappend lines "'$data' using 1:[expr {$base + $column}] with linespoints lt [expr {$index + 1}] dt 2 pt 6 title '$corner core'"
            incr index
        }
        lappend lines "$limit with lines lc 'black' lw 2 title 'limit'"
        set note ""
        if {[llength $::missing]} {
            set note "not settled, so no figure: [join $::missing {, }]"
        }
        set png [file join $outDir $name.png]
        draw "set terminal pngcairo size 640,420 font 'sans,10' noenhanced
set output '$png'
set title '$title, schematic with wire loads, every corner (sign-off run)'
set xlabel 'LO frequency (GHz)'
set bmargin 5
set label 1 '$note' at screen 0.02, screen 0.04 left
set ylabel '$title ($unit)'
set xrange \[4.8:6.0\]
set yrange \[0:*\]
set key outside right
set grid
plot [join $lines ", \\\n    "]"
        progress "wrote $png"
    }

    # Plot the outputs and the core's phase nets at typical
    set quadDat [file join $specDir quad typ_freq_ghz_5.4 quad.dat]
    if {![file exists $quadDat]} {
        error "$quadDat: no such file"
    }
    set png [file join $outDir waveforms_typ_5g4.png]
    draw "set terminal pngcairo size 640,420 font 'sans,10' noenhanced
set output '$png'
set multiplot layout 2,1 title 'typ, 5.4 GHz, schematic with wire loads: last 3 LO periods'
set grid
set key outside right
set ylabel 'outputs (V)'
unset xlabel
tlast = 108.0 / 5.4
set xrange \[tlast - 3 / 5.4 : tlast\]
plot '$quadDat' using (\$1*1e9):2 with lines title 'I+', '' using (\$1*1e9):3 with lines title 'Q+', \
     '' using (\$1*1e9):4 with lines title 'I-', '' using (\$1*1e9):5 with lines title 'Q-'
set xlabel 'time (ns)'
set ylabel 'core b0..b3 (V)'
plot '$quadDat' using (\$1*1e9):6 with lines title 'b0', '' using (\$1*1e9):7 with lines title 'b1', \
     '' using (\$1*1e9):8 with lines title 'b2', '' using (\$1*1e9):9 with lines title 'b3'
unset multiplot"
    progress "wrote $png"
    file delete $data
}

if {[catch {main $argv} message]} {
    puts stderr "kq_plots: error: $message"
    exit 1
}
