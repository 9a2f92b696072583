# Gamma of one link inverter, or of each inverter pair of a whole-circuit run, against its link capacitor

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] kq_fourier.tcl]

set usage "usage: tclsh kq_gamma.tcl FILE FREQ_GHZ"

proc progress {text} {
    puts stderr "kq_gamma: $text"
}

# Gamma of every pair against its own link's capacitor
proc pairs {table frequency frequencyGhz} {
    set times [kq_fourier::column $table 0]
    lassign [kq_fourier::window_last $times $frequency 8] t0 t1
    set reference [kq_fourier::column $table [kq_fourier::find_column $table vref voltage]]
    lassign [kq_fourier::fundamental $times $reference $frequency $t0 $t1] referenceAmplitude
    if {!($referenceAmplitude > 0.0)} {
        error "the reference source carries no fundamental at $frequencyGhz GHz"
    }
    set lines {}
    set omegaC [dict create]
    foreach link {a b} {
        set index [kq_fourier::find_column $table cref_$link current]
        lassign [kq_fourier::fundamental $times [kq_fourier::column $table $index] \
            $frequency $t0 $t1] capacitorAmplitude
        dict set omegaC $link [expr {$capacitorAmplitude / $referenceAmplitude}]
        set capacitance [expr {[dict get $omegaC $link] / (2.0 * acos(-1.0) * $frequency)}]
        progress [format "link %s: w C = %.4f mS, C = %.2f fF" $link \
            [expr {[dict get $omegaC $link] * 1e3}] [expr {$capacitance * 1e15}]]
        lappend lines [kq_fourier::figure link_c_ff_$link %.3f [expr {$capacitance * 1e15}]]
    }
    foreach vector [dict get $table names] {
        if {![regexp {^g_(([ab])[0-9]+)$} [string tolower $vector] -> pair link]} {
            continue
        }
        set gate [kq_fourier::column $table [kq_fourier::find_column $table g_$pair voltage]]
        set current [kq_fourier::column $table [kq_fourier::find_column $table i_$pair current]]
        lassign [kq_fourier::fundamental $times $gate $frequency $t0 $t1] gateAmplitude
        lassign [kq_fourier::fundamental $times $current $frequency $t0 $t1] currentAmplitude
        if {!($gateAmplitude > 0.0) || !([dict get $omegaC $link] > 0.0)} {
            error "pair $pair: the gate or the link capacitor carries no fundamental at $frequencyGhz GHz"
        }
        lappend lines [kq_fourier::figure gamma_$pair %.4f \
            [expr {$currentAmplitude / $gateAmplitude / [dict get $omegaC $link]}]]
    }
    puts [join $lines "\n"]
}

proc main {arguments} {
    global usage
    if {[llength $arguments] != 2} {
        error "FILE and FREQ_GHZ are required\n$usage"
    }
    lassign $arguments path frequencyGhz
    if {![string is double -strict $frequencyGhz] || $frequencyGhz <= 0} {
        error "FREQ_GHZ '$frequencyGhz' is not a positive number\n$usage"
    }
    set frequency [expr {$frequencyGhz * 1e9}]

    # Read the table; a reference column vref means a whole-circuit run with pairs
    progress "reading $path"
    set table [kq_fourier::read_table $path]
    if {[kq_fourier::find_column $table vref voltage 0] ne ""} {
        return [pairs $table $frequency $frequencyGhz]
    }
    set times [kq_fourier::column $table 0]
    set gate [kq_fourier::column $table [kq_fourier::find_column $table g voltage]]
    set drain [kq_fourier::column $table [kq_fourier::find_column $table vd current]]
    set capacitor [kq_fourier::column $table [kq_fourier::find_column $table vcx current]]

    # Fundamentals over the last 8 periods
    lassign [kq_fourier::window_last $times $frequency 8] t0 t1
    lassign [kq_fourier::fundamental $times $gate $frequency $t0 $t1] gateAmplitude
    lassign [kq_fourier::fundamental $times $drain $frequency $t0 $t1] drainAmplitude
    lassign [kq_fourier::fundamental $times $capacitor $frequency $t0 $t1] capacitorAmplitude
    if {!($gateAmplitude > 0.0) || !($capacitorAmplitude > 0.0)} {
        error "the gate or the link capacitor carries no fundamental at $frequencyGhz GHz"
    }

    # gm,eff over w C
    set omegaC [expr {$capacitorAmplitude / $gateAmplitude}]
    set capacitance [expr {$omegaC / (2.0 * acos(-1.0) * $frequency)}]
    progress [format "w C = %.4f mS, C = %.2f fF" [expr {$omegaC * 1e3}] [expr {$capacitance * 1e15}]]
    puts [kq_fourier::figure link_c_ff %.3f [expr {$capacitance * 1e15}]]
    puts [kq_fourier::figure gamma %.4f [expr {$drainAmplitude / $gateAmplitude / $omegaC}]]
}

if {[catch {main $argv} message]} {
    puts stderr "kq_gamma: error: $message"
    exit 1
}
