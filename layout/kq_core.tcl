# kq_core layout

# Device sizes, as in the schematic: MOS width per finger and finger count,
# capacitor sides and resistor width and lengths (rbp_l: the link inverter's
# pmos gate bias), all in um
array set size {
    inv_n_w 3.15  inv_n_nf 2
    inv_p_w 3.15  inv_p_nf 4
    inv_f_w 2.965 inv_f_nf 6
    inv_h_w 3.15  inv_h_nf 18
    ccn_side 7.6  ccp_side 9.6
    seg_n_w 0.27  seg_p_w 0.54  seg_f_w 0.27  seg_h_w 0.86
    sw_w 0.5
    rb_w 0.5      rb_l 30       rbp_l 18.5
    cw_a 6.8      cw_b 7.6
}

# row geometry (um)
set grid 0.005
set pitch 0.52
set gap 0.6
set railh 0.6

# snap to the grid
proc g {v} {
    global grid
    return [format %.3f [expr {round($v / $grid) * $grid}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [g $x0] [g $y0] [g $x1] [g $y1]
    paint $layer
}

# via of one cut centred on x y
proc via {n x y} {
    set h 0.1
    rect via$n [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# port label
proc pin {net x y layer} {
    box values [g $x] [g $y] [g $x] [g $y]
    label $net FreeSans 0.2 0 0 0 c $layer
    port make
}

# place a generator cell with its lower left corner at x y; return its bbox
proc place {inst gen params x y} {
    set name [magic::gencell_makecell sg13g2::$gen {*}$params]
    box values [g $x] [g $y] [g $x] [g $y]
    getcell $name
    identify $inst
    return [box values]
}

# a pin's label position in the edit cell
proc pinxy {inst pin} {
    goto $inst/$pin
    set b [box values]
    return [list [lindex $b 0] [lindex $b 1]]
}

# strips of a placed MOS: list of {x ybot ytop role}, role d or s
proc strips {inst w nf} {
    set hs [expr {max(0.16, $w - 0.14)}]
    if {$nf == 1} {
        lassign [pinxy $inst D] xd y
        lassign [pinxy $inst S] xs y
        set list [list [list $xd d] [list $xs s]]
    } else {
        lassign [pinxy $inst D0] x0 y
        lassign [pinxy $inst S1] x1 y
        set list {}
        for {set i 0} {$i <= $nf} {incr i} {
            lappend list [list [expr {$x0 + $i * ($x1 - $x0)}] [expr {$i % 2 ? "s" : "d"}]]
        }
    }
    set out {}
    foreach s $list {
        lappend out [list [lindex $s 0] [expr {$y - $hs / 2}] [expr {$y + $hs / 2}] [lindex $s 1]]
    }
    return $out
}

# Draw one cell of two MOS rows, nmos over a vss rail and pmos under a vdd
# rail, in the row frame shared by every cell of a link row. Devices are
# {inst n|p w nf drain gate source}. The frame's buses cross every cell; other
# nets get local tracks, and ports get an M4 spine right of the rows.
proc rowcell {name devices ports {minw 0} {spitch 0.6}} {
    global gap pitch railh frame
    load $name
    box values 0 0 0 0

    # tracks: frame buses, then local nets; in the mid channel nmos gate
    # nets lie below pmos gate nets, so that no two gate stubs cross
    array set track {}
    foreach ch {bot mid top} {set count($ch) 0}
    foreach net $frame(bot) {set track(bot,$net) $count(bot); incr count(bot)}
    foreach net $frame(top) {set track(top,$net) $count(top); incr count(top)}
    foreach net $frame(midlo) {set track(mid,$net) $count(mid); incr count(mid)}
    # signal nets take the tracks next to their rows, each with an empty
    # track beside it, for the shortest stubs; of two, the second is nearer
    # in the top channel, for balance
    set near {}
    foreach d $devices {
        lassign $d inst type w nf dn gt sn
        foreach net [list $dn $sn] {
            if {$net in $frame(near) && $net ni $near} {lappend near $net}
        }
    }
    set nearb 0
    foreach net $near {
        set track(bot,$net) [expr {$frame(nbot) - 1 - $nearb}]
        incr nearb 2
    }
    foreach net [lreverse $near] {
        set track(top,$net) $count(top); incr count(top) 2
    }
    set gn {}; set gp {}
    foreach d $devices {
        lassign $d inst type w nf dn gt sn
        if {$type eq "n"} {lappend gn $gt} else {lappend gp $gt}
        set ch [expr {$type eq "n" ? "bot" : "top"}]
        foreach net [list $dn $sn] {
            if {$net in {vss vdd}} continue
            if {![info exists track($ch,$net)]} {set track($ch,$net) $count($ch); incr count($ch)}
        }
    }
    set order {}
    foreach net $gn {if {$net ni $gp && $net ni $order} {lappend order $net}}
    foreach net $gn {if {$net in $gp && $net ni $order} {lappend order $net}}
    foreach net $gp {if {$net ni $order} {lappend order $net}}
    foreach net $order {
        if {$net in $frame(midhi)} continue
        if {![info exists track(mid,$net)]} {set track(mid,$net) $count(mid); incr count(mid)}
    }
    set hi [expr {$frame(nmid) - [llength $frame(midhi)]}]
    if {$count(mid) > $hi} {error "$name: $count(mid) mid tracks, frame has $hi"}
    foreach net $frame(midhi) {
        set track(mid,$net) $hi; incr hi
    }
    incr count(bot) $nearb
    foreach ch {bot top} {
        if {$count($ch) > $frame(n$ch)} {error "$name: $count($ch) $ch tracks, frame has $frame(n$ch)"}
    }

    # heights of the frame
    set ybot [expr {$railh + 0.4}]
    set yn [expr {$ybot + $frame(nbot) * $pitch + 0.3}]
    set ymid [expr {$yn + $frame(nh) + 0.45}]
    set yp [expr {$ymid + $frame(nmid) * $pitch + 0.3}]
    set ytop [expr {$yp + $frame(ph) + 0.4}]
    set yvdd [expr {$ytop + $frame(ntop) * $pitch + 0.2}]
    set height [expr {$yvdd + $railh}]

    # nmos row
    set x $gap
    set terms {}
    foreach d $devices {
        lassign $d inst type w nf dn gt sn
        if {$type ne "n"} continue
        set bb [place $inst sg13_lv_nmos [list w $w l 0.13 nf $nf viasrc 0 viadrn 0 viagate 0 topc 1 botc 0 conn_gates 1] $x $yn]
        if {[lindex $bb 3] > $yn + $frame(nh)} {error "$name: $inst is taller than the nmos row"}
        set x [expr {[lindex $bb 2] + $gap}]
        foreach s [strips $inst $w $nf] {
            lassign $s sx sb st role
            lappend terms [list [expr {$role eq "d" ? $dn : $sn}] n $sx [expr {$st - 0.225}]]
        }
        lassign [pinxy $inst G] gx gy
        lappend terms [list $gt ng $gx [expr {$gy - 0.08 + 0.175}]]
    }
    set nwidth $x

    # pmos row
    set x $gap
    foreach d $devices {
        lassign $d inst type w nf dn gt sn
        if {$type ne "p"} continue
        set bb [place $inst sg13_lv_pmos [list w $w l 0.13 nf $nf viasrc 0 viadrn 0 viagate 0 topc 0 botc 1 conn_gates 1] [expr {$x - 0.31}] $yp]
        if {[lindex $bb 3] > $yp + $frame(ph)} {error "$name: $inst is taller than the pmos row"}

        # against the top of the row, for the shortest drain and source
        # stubs; placed anew, as pins of a moved cell read at the old place
        set dy [g [expr {$yp + $frame(ph) - [lindex $bb 3]}]]
        if {$dy > 0} {
            select cell $inst
            delete
            set bb [place $inst sg13_lv_pmos [list w $w l 0.13 nf $nf viasrc 0 viadrn 0 viagate 0 topc 0 botc 1 conn_gates 1] [expr {$x - 0.31}] [expr {$yp + $dy}]]
        }
        set x [expr {[lindex $bb 2] - 0.31 + $gap}]
        foreach s [strips $inst $w $nf] {
            lassign $s sx sb st role
            lappend terms [list [expr {$role eq "d" ? $dn : $sn}] p $sx [expr {$sb + 0.225}]]
        }
        lassign [pinxy $inst G] gx gy
        lappend terms [list $gt pg $gx [expr {$gy + 0.08 - 0.175}]]
    }
    set width [expr {max($nwidth, $x)}]

    # spines right of the rows, one per port; a port "-" leaves a gap
    set spine {}
    set xs [expr {$width + 0.2}]
    foreach net $ports {
        if {$net ne "-"} {dict set spine $net $xs}
        set xs [expr {$xs + $spitch}]
    }
    set width [expr {max($xs + 0.3, $minw)}]

    # track heights
    foreach key [array names track] {
        lassign [split $key ,] ch net
        set base [dict get [list bot $ybot mid $ymid top $ytop] $ch]
        set ty($key) [expr {$base + $track($key) * $pitch + 0.15}]
        set span($key) {}
    }

    # stubs from terminals to tracks or rails
    foreach t $terms {
        lassign $t net kind tx vy
        switch $kind {
            n  {set ch bot; set dir -1}
            ng {set ch mid; set dir 1}
            pg {set ch mid; set dir -1}
            p  {set ch top; set dir 1}
        }
        rect metal1 [expr {$tx - 0.13}] [expr {$vy - 0.175}] [expr {$tx + 0.13}] [expr {$vy + 0.175}]
        via 1 $tx $vy
        if {$net eq "vss" && $kind eq "n"} {
            set yend [expr {$railh / 2}]
            via 1 $tx $yend
        } elseif {$net eq "vdd" && $kind eq "p"} {
            set yend [expr {$yvdd + $railh / 2}]
            via 1 $tx $yend
        } else {
            set yend $ty($ch,$net)
            via 2 $tx $yend
            lappend span($ch,$net) $tx
        }
        set y0 [expr {min($vy, $yend) - 0.15}]
        set y1 [expr {max($vy, $yend) + 0.15}]
        if {$y1 - $y0 < 0.8} {
            if {$dir > 0} {set y1 [expr {$y0 + 0.8}]} else {set y0 [expr {$y1 - 0.8}]}
        }
        rect metal2 [expr {$tx - 0.1}] $y0 [expr {$tx + 0.1}] $y1
    }

    # tracks, with a via down to a spine where the net has one
    set buses [concat $frame(bot) $frame(top) $frame(midlo) $frame(midhi)]
    foreach key [array names track] {
        lassign [split $key ,] ch net
        set xl $span($key)
        if {[dict exists $spine $net]} {
            set sx [dict get $spine $net]
            lappend xl $sx
            via 3 $sx $ty($key)
        }
        if {$net in $buses} {
            set x0 0; set x1 $width
        } else {
            set x0 [expr {[tcl::mathfunc::min {*}$xl] - 0.25}]
            set x1 [expr {[tcl::mathfunc::max {*}$xl] + 0.25}]
        }
        rect metal3 $x0 [expr {$ty($key) - 0.12}] $x1 [expr {$ty($key) + 0.12}]
    }

    # spines over the whole height; a rail net's spine ends on its rail
    dict for {net sx} $spine {
        set y0 0.1
        set y1 [expr {$yvdd - 0.4}]
        if {$net eq "vss"} {stack 1 4 $sx [expr {$railh / 2}]}
        if {$net eq "vdd"} {
            set y1 [expr {$yvdd + $railh / 2 + 0.2}]
            stack 1 4 $sx [expr {$yvdd + $railh / 2}]
        }
        rect metal4 [expr {$sx - 0.12}] $y0 [expr {$sx + 0.12}] $y1
        if {$net ni {vss vdd}} {pin $net $sx [expr {($y0 + $y1) / 2}] metal4}
    }

    # rails with substrate and well ties
    rect metal1 0 0 $width $railh
    rect ptap 0.3 0.1 [expr {$width - 0.3}] [expr {$railh - 0.1}]
    rect ptapc 0.4 0.2 [expr {$width - 0.4}] [expr {$railh - 0.2}]
    rect metal1 0 $yvdd $width $height
    rect ntap 0.3 [expr {$yvdd + 0.1}] [expr {$width - 0.3}] [expr {$height - 0.1}]
    rect ntapc 0.4 [expr {$yvdd + 0.2}] [expr {$width - 0.4}] [expr {$height - 0.2}]
    rect nwell 0 $yp $width [expr {$height + 0.3}]
    pin vss 0.3 [expr {$railh / 2}] metal1
    pin vdd 0.3 [expr {$yvdd + $railh / 2}] metal1
    foreach net $buses {
        if {![dict exists $spine $net]} {
            foreach ch {bot mid top} {
                if {[info exists ty($ch,$net)]} {pin $net 0.3 $ty($ch,$net) metal3}
            }
        }
    }
    set tys {}
    foreach key [array names track] {dict set tys $key $ty($key)}
    return [dict create w $width h [expr {$height + 0.3}] spine $spine ty $tys top [expr {$yvdd - 0.4}] vdd [expr {$yvdd + $railh / 2}]]
}

# via stack from metal a up to metal b at x y, with pads on the metals between
proc stack {a b x y} {
    for {set m $a} {$m < $b} {incr m} {
        via $m $x $y
        if {$m > $a} {rect metal$m [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]}
    }
}

# One block of a link row: its MOS rows, its rppd pieces below the vss rail
# (resistors {inst a b}) and its cap_cmim stacked over the spines (caps
# {inst top bottom side}). A bottom plate lands on its net's spine; a top plate
# lands on its spine too, or else all free top plates are joined on TopMetal1
# and brought down to an M4 pin above the cell.
proc block {name devices ports resistors caps {spitch 0.6}} {
    global size frame railh
    set minw [expr {[llength $resistors] ? $size(rb_l) / 3.0 + 3.0 : 0}]
    set r [rowcell $name $devices $ports $minw $spitch]
    set w [dict get $r w]
    set h [dict get $r h]
    set spine [dict get $r spine]
    set ty [dict get $r ty]
    set buses [concat $frame(bot) $frame(top) $frame(midlo) $frame(midhi)]

    # gate bias resistors in three series pieces
    set y -0.4
    set ends {}
    foreach res $resistors {
        lassign $res inst a b l
        if {$l eq ""} {set l $size(rb_l)}
        set piece [expr {$l / 3.0}]
        foreach part {a b c} {
            place $inst$part rppd [list w $size(rb_w) l $piece bar 0] 0.6 0
            select cell $inst$part
            rotate 90
            set bb [box values]
            set y [expr {$y - ([lindex $bb 3] - [lindex $bb 1]) - 0.4}]
            move to [g 0.6] [g $y]
            foreach t {R1 R2} {
                lassign [pinxy $inst$part $t] tx tyy
                rect metal2 [expr {$tx - 0.2}] [expr {$tyy - 0.2}] [expr {$tx + 0.2}] [expr {$tyy + 0.2}]
            }
        }
        foreach {p1 t1 p2 t2} {a R1 b R1 b R2 c R2} {
            lassign [pinxy $inst$p1 $t1] x1 y1
            lassign [pinxy $inst$p2 $t2] x2 y2
            rect metal2 [expr {$x1 - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x1 + 0.2}] [expr {max($y1, $y2) + 0.2}]
        }
        lappend ends [list $a {*}[pinxy ${inst}a R2]] [list $b {*}[pinxy ${inst}c R1]]
    }
    set bottom [expr {$y - 0.4}]

    # resistor ends: a bus by an M4 riser at the left, a port at its spine
    set risers {}
    foreach e $ends {
        lassign $e net ex ey
        stack 2 3 $ex $ey
        if {$net in $buses} {
            if {![dict exists $risers $net]} {dict set risers $net [expr {0.3 + [dict size $risers] * $spitch}]}
            set rx [dict get $risers $net]
            set top ""
            foreach ch {bot mid top} {if {[dict exists $ty $ch,$net]} {set top [dict get $ty $ch,$net]}}
            rect metal3 [expr {min($ex, $rx) - 0.2}] [expr {$ey - 0.12}] [expr {max($ex, $rx) + 0.2}] [expr {$ey + 0.12}]
            via 3 $rx $ey
            via 3 $rx $top
            rect metal4 [expr {$rx - 0.12}] [expr {$ey - 0.2}] [expr {$rx + 0.12}] [expr {$top + 0.2}]
        } else {
            set sx [dict get $spine $net]
            rect metal3 [expr {min($ex, $sx) - 0.2}] [expr {$ey - 0.12}] [expr {max($ex, $sx) + 0.2}] [expr {$ey + 0.12}]
            via 3 $sx $ey
            rect metal4 [expr {$sx - 0.12}] [expr {$ey - 0.2}] [expr {$sx + 0.12}] 1.0
        }
    }

    # capacitors stacked over the spines from the bottom of the cell
    set y 1.0
    set xcap [expr {[tcl::mathfunc::max {*}[dict values $spine]] + 0.6}]
    set free {}
    set reach {}
    foreach c $caps {
        lassign $c inst top bot side
        set plate [expr {$side + 1.2}]
        place $inst cap_cmim [list w $side l $side] 0 0
        select cell $inst
        move to [g [expr {$xcap - $plate}]] [g $y]
        set cb [box values]

        # bottom plate: an M5 tab below the plate, clear of the MIM, onto the spine
        set sx [dict get $spine $bot]
        set vy [expr {[lindex $cb 1] - 0.4}]
        rect metal5 [expr {$sx - 0.3}] [expr {$vy - 0.3}] [expr {$sx + 0.3}] [lindex $cb 1]
        via 4 $sx $vy
        dict lappend reach $bot [expr {$vy + 0.2}]

        # top plate: TopMetal1 up to an island above the plate
        lassign [pinxy $inst C1] cx cy
        set iy [expr {[lindex $cb 3] + 2.5}]
        if {[dict exists $spine $top]} {
            set ix [dict get $spine $top]
            rect metal6 [expr {$cx - 0.82}] $cy [expr {$cx + 0.82}] [expr {$iy + 0.82}]
            rect metal6 [expr {min($cx, $ix) - 0.82}] [expr {$iy - 0.82}] [expr {max($cx, $ix) + 0.82}] [expr {$iy + 0.82}]
            dict lappend reach $top [expr {$iy + 0.2}]
        } else {
            set ix $cx
            if {[llength $free]} {
                lassign [lindex $free end] fx fy
                rect metal6 [expr {$fx - 0.82}] $fy [expr {$fx + 0.82}] $cy
                rect metal6 [expr {min($fx, $cx) - 0.82}] [expr {$cy - 0.82}] [expr {max($fx, $cx) + 0.82}] [expr {$cy + 0.82}]
            }
            lappend free [list $cx $cy $top]
        }
        if {[dict exists $spine $top]} {
            rect metal5 [expr {$ix - 0.4}] [expr {$iy - 0.4}] [expr {$ix + 0.4}] [expr {$iy + 0.4}]
            rect via5 [expr {$ix - 0.31}] [expr {$iy - 0.31}] [expr {$ix + 0.31}] [expr {$iy + 0.31}]
            via 4 $ix $iy
        }
        set y [expr {[lindex $cb 3] + 4.4}]
    }

    # spines reach up to their capacitor plates
    set ytop [dict get $r top]
    dict for {net ys} $reach {
        set sx [dict get $spine $net]
        set yend [tcl::mathfunc::max {*}$ys]
        if {$yend > $ytop} {rect metal4 [expr {$sx - 0.12}] [expr {$ytop - 0.5}] [expr {$sx + 0.12}] $yend}
    }

    # free top plates: one riser pin above the last plate, clear of the spines
    set pins {}
    if {[llength $free]} {
        lassign [lindex $free end] cx fy net
        set fx [expr {[tcl::mathfunc::min {*}[dict values $spine]] - 1.0}]
        set iy [expr {$y - 1.9}]
        rect metal6 [expr {$fx - 0.82}] $fy [expr {$fx + 0.82}] [expr {$iy + 0.82}]
        rect metal5 [expr {$fx - 0.4}] [expr {$iy - 0.4}] [expr {$fx + 0.4}] [expr {$iy + 0.4}]
        rect via5 [expr {$fx - 0.31}] [expr {$iy - 0.31}] [expr {$fx + 0.31}] [expr {$iy + 0.31}]
        via 4 $fx $iy
        rect metal4 [expr {$fx - 0.12}] [expr {$iy - 0.2}] [expr {$fx + 0.12}] [expr {$iy + 0.6}]
        pin $net $fx [expr {$iy + 0.4}] metal4
        dict set pins $net [list $fx [expr {$iy + 0.6}]]
        set h [expr {max($h, $iy + 0.82)}]
    }
    return [dict create w $w h $h spine $spine pins $pins bottom $bottom ty $ty top [dict get $r top] vdd [dict get $r vdd]]
}

# link row frame: buses and track counts shared by every cell of a link row
array set frame {
    bot {bn}  nbot 19
    midlo {fb f1 f2 f3 f4 f5 f6 f7}
    midhi {pb h1 h2 h3 h4 h5 h6 h7}  nmid 30
    top {}  ntop 16
    nh 3.9  ph 3.9
    near {out}
}

# link inverter with its band bank, gate coupling and gate bias
proc link_inverter {name {dummy 0}} {
    global size
    # limits at the left, the devices on out next to its spine, out on the
    # inner strips of the base pair
    set devs {}
    foreach k {1 2 3 4 5 6 7} {
        lappend devs [list xs$k.f n $size(seg_f_w) 1 s$k.sn f$k vss]
        lappend devs [list xs$k.h p $size(seg_h_w) 1 s$k.sp h$k vdd]
    }
    lappend devs [list xf n $size(inv_f_w) $size(inv_f_nf) vss fb sn] \
        [list xh p $size(inv_h_w) $size(inv_h_nf) vdd pb sp] \
        [list xn n $size(inv_n_w) $size(inv_n_nf) sn gn out] \
        [list xp p $size(inv_p_w) $size(inv_p_nf) sp gp out]
    foreach k {1 2 3 4 5 6 7} {
        lappend devs [list xs$k.n n $size(seg_n_w) 1 out gn s$k.sn]
        lappend devs [list xs$k.p p $size(seg_p_w) 1 out gp s$k.sp]
    }
    if {$dummy} {
        # every terminal on its rail
        set tied {}
        foreach d $devs {
            lassign $d inst type w nf
            set rail [expr {$type eq "n" ? "vss" : "vdd"}]
            lappend tied [list $inst $type $w $nf $rail $rail $rail]
        }
        return [block $name $tied {vss vdd} {} {}]
    }
    return [block $name $devs {gn gp - out} [list [list xrp out gp $size(rbp_l)] {xrn bn gn}] \
        [list [list xccp in gp $size(ccp_side)] [list xccn in gn $size(ccn_side)]] 1.2]
}

# the seven band switches of one link
proc band_bank {name} {
    global size
    set w $size(sw_w)
    set devs {}
    set ports {fb pb}
    foreach k {1 2 3 4 5 6 7} {
        lappend devs [list xpn$k n $w 1 fb en$k f$k] [list xpd$k n $w 1 f$k en_b$k vss] \
            [list xqn$k n $w 1 pb en$k h$k] [list xpp$k p $w 1 fb en_b$k f$k] \
            [list xqp$k p $w 1 pb en_b$k h$k] [list xpu$k p $w 1 h$k en$k vdd]
        lappend ports f$k h$k en$k en_b$k
    }
    return [block $name $devs $ports {} {}]
}

# One link's four capacitors as a common-centroid array of unit cells in a
# ring of dummies. Every row and column of the inner 4 x 4 holds one unit of
# each capacitor. The units' plates come down on drops in the gap right of
# each column, one slot per plate, and the drops end at the cell's bottom edge.
# nets: {top bottom} of capacitors 0 to 3. Returns {net x metal} of each drop.
# With group set, the top-plate drops of a column lie in the order of their
# capacitors, 0 and 1 first in even columns and last in odd ones, so that
# where capacitors 0 and 1 share a top net, as in link A, one pair of drops
# of different nets lies side by side in each column.
proc cap_array {name side nets {group 0}} {
    load $name
    box values 0 0 0 0
    set pattern {{0 1 2 3} {1 2 3 0} {2 3 0 1} {3 0 1 2}}
    set plate [expr {$side + 1.2}]
    set gapx 6.3
    set px [expr {$plate + $gapx}]
    set py [expr {$plate + 1.2}]
    set y0 1.0
    set drops {}
    for {set row 0} {$row < 6} {incr row} {
        for {set col 0} {$col < 6} {incr col} {
            set inst xu${row}_$col
            set x [expr {$col * $px}]
            set y [expr {$y0 + $row * $py}]
            place $inst cap_cmim [list w $side l $side] $x $y
            set right [expr {$x + $plate}]
            set yc [expr {$y + $plate / 2}]
            set tpl [expr {$right - 0.6 - $side / 2}]
            set dummy [expr {$row == 0 || $row == 5 || $col == 0 || $col == 5}]
            if {$dummy} {
                # a dummy's plates are shorted together
                set sx [expr {$right + 1.0}]
                rect metal6 [expr {$tpl - 0.82}] [expr {$yc - 0.82}] [expr {$sx + 0.82}] [expr {$yc + 0.82}]
                rect metal5 [expr {$right - 0.6}] [expr {$yc - 0.4}] [expr {$sx + 0.4}] [expr {$yc + 0.4}]
                rect via5 [expr {$sx - 0.31}] [expr {$yc - 0.31}] [expr {$sx + 0.31}] [expr {$yc + 0.31}]
                continue
            }
            set cap [lindex $pattern [expr {$row - 1}] [expr {$col - 1}]]
            lassign [lindex $nets $cap] top bottom
            set s0 [expr {$right + 0.4 + 2 * ($row - 1) * 0.6}]
            set k [expr {$group ? ($cap + 2 * ($col % 2)) % 4 : $row - 1}]
            set s1 [expr {$right + 1.0 + 2 * $k * 0.6}]

            # bottom plate: M5 tab to its slot
            rect metal5 [expr {$right - 0.6}] [expr {$yc - 1.5}] [expr {$s0 + 0.3}] [expr {$yc - 0.9}]
            via 4 $s0 [expr {$yc - 1.2}]
            rect metal4 [expr {$s0 - 0.12}] 0 [expr {$s0 + 0.12}] [expr {$yc - 1.0}]
            lappend drops [list $bottom $s0 4]

            # top plate: TopMetal1 to an island on its slot, down to an M2 drop, so
            # that no two drops of one metal lie side by side
            rect metal6 [expr {$tpl - 0.82}] [expr {$yc - 0.82}] [expr {$s1 + 0.82}] [expr {$yc + 0.82}]
            rect metal5 [expr {$s1 - 0.4}] [expr {$yc - 0.4}] [expr {$s1 + 0.4}] [expr {$yc + 0.4}]
            rect via5 [expr {$s1 - 0.31}] [expr {$yc - 0.31}] [expr {$s1 + 0.31}] [expr {$yc + 0.31}]
            stack 2 5 $s1 $yc
            rect metal2 [expr {$s1 - 0.1}] 0 [expr {$s1 + 0.1}] [expr {$yc + 0.2}]
            lappend drops [list $top $s1 2]
        }
    }

    # The dummy ring is one net on vss: a node held only by capacitors has no
    # DC path and stalls the simulator's operating point.
    for {set k 0} {$k < 5} {incr k} {
        foreach {row col drow dcol} [list 0 $k 0 1 5 $k 0 1 $k 0 1 0 $k 5 1 0] {
            set x [expr {$col * $px}]
            set y [expr {$y0 + $row * $py}]
            set xc [expr {$x + $plate / 2}]
            set yc [expr {$y + $plate / 2}]
            if {$dcol} {
                rect metal5 [expr {$x + $plate - 0.1}] [expr {$yc - 0.4}] [expr {$x + $px + 0.1}] [expr {$yc + 0.4}]
            } else {
                rect metal5 [expr {$xc - 0.4}] [expr {$y + $plate - 0.1}] [expr {$xc + 0.4}] [expr {$y + $py + 0.1}]
            }
        }
    }
    set xc [expr {$plate / 2}]
    rect metal5 [expr {$xc - 0.4}] 0.2 [expr {$xc + 0.4}] [expr {$y0 + 0.1}]
    via 4 $xc 0.5
    rect metal4 [expr {$xc - 0.12}] 0 [expr {$xc + 0.12}] 0.7
    lappend drops [list vss $xc 4]

    foreach d $drops {
        lassign $d net x m
        pin $net $x 0.2 metal$m
    }
    return [dict create w [expr {6 * $px}] h [expr {$y0 + 6 * $py}] drops $drops]
}

# place a cell with its origin at x y, upside down if flip
proc put {inst cell x y flip} {
    global boxes
    lassign $boxes($cell) bx0 by0 bx1 by1
    if {$flip} {
        box values [g [expr {$x + $bx0}]] [g [expr {$y - $by1}]] [g [expr {$x + $bx0}]] [g [expr {$y - $by1}]]
        getcell $cell
        upsidedown
    } else {
        box values [g [expr {$x + $bx0}]] [g [expr {$y + $by0}]] [g [expr {$x + $bx0}]] [g [expr {$y + $by0}]]
        getcell $cell
    }
    identify $inst
}

# bounding box of a finished cell
proc record {cell} {
    global boxes
    load $cell
    select top cell
    set boxes($cell) [box values]
}

# true if two vertical runs on one metal come closer than the rules allow
proc clash {risers lines} {
    array set liney $lines
    set runs {}
    foreach rs $risers {
        lassign $rs tag net x y m
        set ly $liney($tag,$net)
        lappend runs [list $net $x [expr {min($y, $ly) - 0.3}] [expr {max($y, $ly) + 0.3}] $m]
    }
    set n [llength $runs]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $runs $i] net1 x1 lo1 hi1 m1
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $runs $j] net2 x2 lo2 hi2 m2
            set dx [expr {abs($x1 - $x2)}]
            if {$m1 == $m2 && $dx < 0.5 && ($net1 ne $net2 || $dx > 0.005) && $lo1 < $hi2 && $lo2 < $hi1} {return 1}
        }
    }
    return 0
}

# kq_core: link A in a row at the bottom, link B in a row upside down at the
# top, and between them the capacitor arrays with the phase lines of each link
proc core {} {
    global size frame boxes
    set inv [link_inverter kq_link_inverter]
    set dum [link_inverter kq_inverter_dummy 1]
    set bank [band_bank kq_band_bank]
    set capa [cap_array kq_caps_a [expr {$size(cw_a) / 2.0}] {{p a0} {p a1} {n a2} {n a3}} 1]
    set capb [cap_array kq_caps_b [expr {$size(cw_b) / 2.0}] {{a0 b0} {a1 b1} {a2 b2} {a3 b3}}]
    foreach cell {kq_link_inverter kq_inverter_dummy kq_band_bank kq_caps_a kq_caps_b} {record $cell}
    load kq_core
    box values 0 0 0 0

    # row order: band bank, dummy, the four inverters in phase order, dummy
    set cells [list bank kq_band_bank $bank dummyl kq_inverter_dummy $dum \
        i0 kq_link_inverter $inv i1 kq_link_inverter $inv i2 kq_link_inverter $inv i3 kq_link_inverter $inv \
        dummyr kq_inverter_dummy $dum]
    set rowh 0
    set x 0
    set xs {}
    foreach {tag cell r} $cells {
        dict set xs $tag $x
        set x [expr {$x + [dict get $r w]}]
        set rowh [expr {max($rowh, [lindex $boxes($cell) 3])}]
    }
    set rowend $x
    set xleft -3.0

    # lines of link A below the capacitor arrays, of link B above them; vss
    # lines end each group of four phases, so that the outer two of a group
    # see the same neighbours
    set lpitch 1.3
    set lower {vss p n vss a0 vss a1 vss a2 vss a3 vss}
    set upper {vss a0 vss a1 vss a2 vss a3 vss b0 vss b1 vss b2 vss b3 vss}
    set ylow [expr {$rowh + 1.5}]
    set yarr [expr {$ylow + [llength $lower] * $lpitch}]
    set archh [expr {max([lindex $boxes(kq_caps_a) 3], [lindex $boxes(kq_caps_b) 3])}]
    set yup [expr {$yarr + $archh + 1.5}]
    set yb [expr {$yup + [llength $upper] * $lpitch + 0.5 + $rowh}]
    set lines {}
    foreach {list y0 tag} [list $lower $ylow low $upper $yup up] {
        set i 0
        foreach net $list {
            set y [expr {$y0 + $i * $lpitch}]
            lappend lines [list $net $y $tag $i]
            if {$net ne "vss"} {set liney($tag,$net) $y}
            if {$net eq "vss" && ($tag eq "low" || $i == 0)} {set liney($tag,vss) $y}
            incr i
        }
    }

    # rows: link A upright, link B upside down
    set inputs(a) {p p n n}
    set outputs(a) {a0 a1 a2 a3}
    set inputs(b) {a0 a1 a2 a3}
    set outputs(b) {b0 b1 b2 b3}
    set risers {}
    foreach link {a b} {
        set flip [expr {$link eq "b"}]
        set y0 [expr {$flip ? $yb : 0}]
        set tag [expr {$flip ? "up" : "low"}]
        foreach {cname cell r} $cells {
            set x [dict get $xs $cname]
            put x${link}_$cname $cell $x $y0 $flip
            set sign [expr {$flip ? -1 : 1}]
            set tops($link,$cname) [list $x $y0 $sign $r]
        }
        foreach k {0 1 2 3} {
            lassign $tops($link,i$k) x y0 sign r
            set in [lindex $inputs($link) [expr {($k + 1) % 4}]]
            set out [lindex $outputs($link) $k]
            lappend risers [list $tag $out [expr {$x + [dict get [dict get $r spine] out]}] [expr {$y0 + $sign * [dict get $r top]}] 4]
            lassign [dict get [dict get $r pins] in] px py
            lappend risers [list $tag $in [expr {$x + $px}] [expr {$y0 + $sign * $py}] 4]
        }
    }

    # capacitor arrays between the line groups, over the inverters; link B's
    # array upside down so that its drops meet the upper lines
    # The arrays' drops share the lines with the rows' risers: step the arrays
    # right until no drop runs beside a riser of another net.
    set xi [dict get $xs i0]
    set span [expr {[dict get $capa w] + 2.0 + [dict get $capb w]}]
    set ytopb [expr {$yarr + $archh}]
    for {set step 0} {$step < 100} {incr step} {
        set xa [expr {$xi + (4 * [dict get $inv w] - $span) / 2 + $step * 0.2}]
        set xbb [expr {$xa + [dict get $capa w] + 2.0}]
        set extra {}
        foreach d [dict get $capa drops] {
            lassign $d net dx m
            lappend extra [list low $net [expr {$xa + $dx}] [expr {$yarr + 0.2}] $m]
        }
        foreach d [dict get $capb drops] {
            lassign $d net dx m
            lappend extra [list up $net [expr {$xbb + $dx}] [expr {$ytopb - 0.2}] $m]
        }

        # link A's outputs join the upper lines right of the arrays, 3 um
        # apart, so that the upper lines end at link B's last input
        set xjr [expr {$xbb + [dict get $capb w] + 1.0}]
        foreach net {a0 a1 a2 a3} x [list $xjr [expr {$xjr + 3.0}] [expr {$xjr + 6.0}] [expr {$xjr + 9.0}]] {
            lappend extra [list low $net $x $liney(up,$net) 4] [list up $net $x $liney(low,$net) 4]
        }
        if {![clash [concat $risers $extra] [array get liney]]} break
    }
    if {$step == 100} {error "kq_core: no clear place for the capacitor arrays"}
    set risers [concat $risers $extra]
    put xcaps_a kq_caps_a $xa $yarr 0
    put xcaps_b kq_caps_b $xbb $ytopb 1

    # risers and drops end on their lines; the lines of one link's phases
    # span the same length, each class only as far as its risers reach
    proc class {net} {expr {$net in {p n} ? "pn" : [string index $net 0]}}
    foreach tag {low up} {set hi($tag) -1e9}
    foreach rs $risers {
        lassign $rs tag net rx ry m
        set ly $liney($tag,$net)
        set half [expr {$m == 4 ? 0.12 : 0.1}]
        rect metal$m [expr {$rx - $half}] [expr {min($ry, $ly) - 0.2}] [expr {$rx + $half}] [expr {max($ry, $ly) + 0.2}]
        via [expr {$m == 4 ? 3 : 2}] $rx $ly
        set key $tag,[class $net]
        if {![info exists lo($key)]} {set lo($key) 1e9; set hi($key) -1e9}
        set lo($key) [expr {min($lo($key), $rx - 1.0)}]
        set hi($key) [expr {max($hi($key), $rx + 1.0)}]
        set hi($tag) [expr {max($hi($tag), $rx + 1.0)}]
    }
    set xleft -3.0
    foreach l $lines {
        lassign $l net y tag
        if {$net eq "vss"} {
            rect metal3 $xleft [expr {$y - 0.15}] $hi($tag) [expr {$y + 0.15}]
        } else {
            set key $tag,[class $net]
            rect metal3 $lo($key) [expr {$y - 0.15}] $hi($key) [expr {$y + 0.15}]
        }
    }
    foreach net {p n} {pin $net [expr {$hi(low,pn) - 0.5}] $liney(low,$net) metal3}
    foreach net {a0 a1 a2 a3} {pin $net [expr {$hi(low,a) - 0.5}] $liney(low,$net) metal3}
    foreach net {b0 b1 b2 b3} {pin $net [expr {$hi(up,b) - 0.5}] $liney(up,$net) metal3}
    set ystack $ylow

    # supplies: the rails of both rows and the shields on two spines at the left
    set vssx [expr {$xleft + 0.6}]
    set vddx [expr {$xleft + 1.4}]
    set vddy [dict get $bank vdd]
    foreach {y0 sign} [list 0 1 $yb -1] {
        set ry [expr {$y0 + $sign * 0.3}]
        set dy [expr {$y0 + $sign * $vddy}]
        rect metal1 [expr {$vssx - 0.3}] [expr {$ry - 0.3}] 0.1 [expr {$ry + 0.3}]
        stack 1 4 $vssx $ry
        rect metal1 [expr {$vddx - 0.3}] [expr {$dy - 0.3}] 0.1 [expr {$dy + 0.3}]
        stack 1 4 $vddx $dy
    }
    rect metal4 [expr {$vssx - 0.2}] 0.1 [expr {$vssx + 0.2}] [expr {$yb - 0.1}]
    rect metal4 [expr {$vddx - 0.2}] [expr {$vddy - 0.2}] [expr {$vddx + 0.2}] [expr {$yb - $vddy + 0.2}]
    foreach l $lines {
        lassign $l net y
        if {$net eq "vss"} {via 3 $vssx $y}
    }
    pin vss $vssx [expr {$ystack - 2.0}] metal4
    pin vdd $vddx [expr {$ystack - 2.0}] metal4

    # band lines shared by both links, joined across the lines
    set bs [dict get $bank spine]
    set top [dict get $bank top]
    foreach net {en1 en2 en3 en4 en5 en6 en7 en_b1 en_b2 en_b3 en_b4 en_b5 en_b6 en_b7} {
        set sx [dict get $bs $net]
        rect metal4 [expr {$sx - 0.12}] [expr {$top - 0.5}] [expr {$sx + 0.12}] [expr {$yb - $top + 0.5}]
        pin $net $sx [expr {($top + $yb - $top) / 2}] metal4
    }

    # bias ports of each link
    foreach {link y0 sign} [list a 0 1 b $yb -1] {
        set bny [dict get [dict get $bank ty] bot,bn]
        rect metal3 0.1 [expr {$y0 + $sign * $bny - 0.12}] 0.5 [expr {$y0 + $sign * $bny + 0.12}]
        pin bn$link 0.3 [expr {$y0 + $sign * $bny}] metal3
        foreach net {fb pb} {
            set sx [dict get $bs $net]
            set py [expr {$y0 + $sign * ($top - 1.0)}]
            rect metal4 [expr {$sx - 0.12}] [expr {$py - 0.3}] [expr {$sx + 0.12}] [expr {$py + 0.3}]
            pin $net$link $sx $py metal4
        }
    }
    return [dict create w [expr {$rowend - $xleft}] h [expr {$yb + 36}] xleft $xleft]
}

# Draw the core and write its GDS, with EXTBlock over the rppd bodies. A run
# that fails leaves no GDS behind, because Magic's exit status does not say so.
set out build/layout
file mkdir $out
cd $out
foreach file [glob -nocomplain *.mag *.ext kq_core.gds] {file delete $file}
set result [core]
load kq_core
select top cell
lassign [box values] x0 y0 x1 y1
puts [format "kq_core: %.2f x %.2f um, %.0f um2" [expr {$x1 - $x0}] [expr {$y1 - $y0}] [expr {($x1 - $x0) * ($y1 - $y0)}]]
gds write kq_core.gds
cd ../..
if {[catch {exec $env(PYTHON_EXE) layout/kq_extblock.py $out/kq_core.gds} message]} {
    puts stderr "error: $message"
    file delete $out/kq_core.gds
}
puts $message
quit -noprompt

