# blocks/gcarray/ctrl/timer_geom.tcl -- the refresh timer's layout geometry (plain Tcl).
# Sourced by the sizing (tclsh: footprint of a candidate, equation T6) and by the Magic generator
# (layout_timer.tcl), so the area the sizing optimizes is the area that is drawn.
#
# Floor plan (um, origin bottom left), bottom to top:
#   p-tap strip (vss, li)
#   NMOS row (ndiff, vertical gates):  tick | N2 (g y) | vss | N1 (g x, L_d) | y | NF (g tick) | f |
#                                      NX (g x) | vss | MR (g tclr) | x
#   pad band: poly-contact pads of the gates; m1 track (y) below the pads, m2 track (tick) above
#   PMOS row (pdiff, hvt):             tick | P2 (g y) | vdd | P1 (g x) | y
#   n-tap strip (vdd, li)
#   stack: N vertical p-diff strips (W_s x L_s) under one poly plate (gate = vss), in series by li
#          straps at alternate ends; x leaves at the free end of the last strip
#   MIM (the kit's generator cell) over the stack
# Routing: li local; m1 y (low track) and x (high track); m2 tick, tclr, the x/vdd/vss buses (right
# edge), pins; m3/m4 only for the MIM's top plate, which reaches the x bus right of the MIM.  Pins on met2 at the bottom edge: tick, tclr, vdd, vss.
# Rules (sky130A Magic deck): diff spacing 0.27 (difftap.3), nwell enclosure of pdiff/nsd 0.18
# (difftap.8/10), ndiff to nwell 0.34 (difftap.9), poly endcap 0.13 (poly.8), diff beyond gate
# 0.25 (poly.7), licon 0.17, 0.04/0.06 diff enclosure (licon.5a/c), licon to gate 0.055
# (licon.11), poly licon to diff 0.19 (licon.14), poly spacing 0.21 (poly.2), hvtp to pfet 0.36
# (hvtp.4), m1/m2 spacing 0.14, m3 0.3, capm to unrelated met3 1.34 (capm.11).
namespace eval ::gctg {}

proc ::gctg::snap {v} { return [expr {round($v/0.005)*0.005}] }

# MIM generator cell footprint (its met3 plate) for W x L: the generator draws met3 0.2 beyond
# capm on the left and the bottom-plate via strip at the right (measured from its output:
# met3 x from -(W/2+0.93) .. +(W/2+0.93) around its own origin for W = 2, 1.66 beyond capm right)
proc ::gctg::mim_box {w l} {
    return [list [expr {$w + 1.86}] [expr {$l + 0.4}]]
}

proc ::gctg::cell {s} {
    set n [dict get $s n]; set ws [dict get $s ws]; set ls [dict get $s ls]
    set ld [dict get $s ld]; set l2 [dict get $s l2]; set lr [dict get $s lr]
    set g [dict create]
    set xd0 0.45
    set e0 [expr {0.04 + 0.17 + 0.055}]           ;# row end with a contact: 0.265 (>= poly.7 0.25)
    set c  0.43                                   ;# contact between gates, pads 0.21 apart
    set x $xd0
    set cols {}
    # the tick contact sits 0.2 further from N2 and the y contact is wider, so the li columns of
    # tick and y keep 0.17 um (li.3) from the gate pads next to them
    foreach {kind nm w} [list ct tick [expr {$e0 + 0.2}] g N2 $l2 ct vss0 $c g N1 $ld ct y [expr {$c + 0.12}] g NF $l2 sp f 0.4 \
                              g NX $l2 ct vss1 $c g MR $lr ct x $e0] {
        lappend cols [list $kind $nm $x [expr {$x + $w}]]
        set x [expr {$x + $w}]
    }
    dict set g cols $cols
    dict set g xd0 $xd0
    dict set g xn1 $x
    # the PMOS row ends after the y contact
    foreach it $cols { if {[lindex $it 1] eq "y"} { set cyx [expr {([lindex $it 2] + [lindex $it 3])/2.0}] } }
    # contact centres: ends 0.14 from their gate (licon.11), between gates in the middle
    set cc {}
    foreach it $cols {
        lassign $it kind nm x0 x1
        if {$kind ne "ct"} continue
        if {$nm eq "tick"} { set cx [expr {$x1 - 0.055 - 0.085 - 0.2}] } elseif {$nm eq "x"} { set cx [expr {$x0 + 0.14}] } else { set cx [expr {($x0 + $x1)/2.0}] }
        dict set cc $nm [snap $cx]
    }
    dict set g cc $cc
    dict set g xp1 [snap [expr {$cyx + 0.125}]]
    # y levels
    dict set g ptap {0.14 0.48}
    set yn0 0.75; set yn1 [expr {$yn0 + 0.42}]
    dict set g nrow [list $yn0 $yn1]
    set pcy [snap [expr {$yn1 + 0.45 + 0.2}]]     ;# pad centre; the y track (m1) 0.45 below it
    dict set g pcy $pcy
    dict set g ytrk [snap [expr {$pcy - 0.45}]]
    set yp0 [snap [expr {max($pcy + 0.085 + 0.235, $yn1 + 0.34 + 0.18)}]]   ;# licon.9 + psdm.5a
    set yp1 [expr {$yp0 + 0.42}]
    dict set g prow [list $yp0 $yp1]
    dict set g ttrk [snap [expr {$pcy + 0.5}]]    ;# tick track (m2) above the pads
    dict set g nwell0 [expr {$yn1 + 0.34}]
    set yt0 [expr {$yp1 + 0.27}]; set yt1 [expr {$yt0 + 0.34}]
    dict set g ntap [list $yt0 $yt1]
    # stack
    set end [expr {0.06 + 0.17 + 0.055}]
    set pitch [expr {$ws + 0.27}]
    set ys0 [snap [expr {$yt1 + 0.27}]]
    set ys1 [expr {$ys0 + 2*$end + $ls}]
    set strips {}
    for {set k 0} {$k < $n} {incr k} { lappend strips [snap [expr {$xd0 + $k*$pitch}]] }
    dict set g strips $strips
    dict set g stack [list $ys0 $ys1 $end]
    set xsr [expr {[lindex $strips end] + $ws}]
    dict set g plate [list [expr {$xd0 - 0.13}] [expr {$ys0 + $end}] [expr {$xsr + 0.13}] [expr {$ys0 + $end + $ls}]]
    set pcx [snap [expr {$xsr + 0.235 + 0.085}]]                           ;# licon.9 + psdm.5a
    dict set g platec [list $pcx [snap [expr {$ys0 + $end + 0.3}]]]
    # width of the devices (detector row, stack + plate contact)
    set wdet [expr {[dict get $g xn1] + 0.6}]
    set wst [expr {$pcx + 0.3}]
    set core [expr {max($wdet, $wst)}]
    set h0 [snap [expr {$ys1 + 0.18 + 0.2}]]
    dict set g core $core
    dict set g h0 $h0
    # MIM over everything (x uses no met3 under it: capm.11); its met3 plate from (0.15, 1.1);
    # the met4 wire from its top plate passes below it to the x island right of the plate
    lassign [mim_box [dict get $s mim_w] [dict get $s mim_l]] mw mh
    # its vss via sits at the height of the plate contact's vss wire (above the x and vdd buses),
    # so the MIM spans that height: bottom at 1.1 um or higher
    set ym0 [snap [expr {max(1.1, [lindex [dict get $g platec] 1] + 0.45 - $mh)}]]
    dict set g mim [list 0.15 $ym0 $mw $mh]
    set core [expr {max($core, 0.15 + $mw + 0.3)}]
    # three vertical buses at the right: x (m2, with the m3/m4 island), vdd (m2), vss (m2)
    dict set g bus [dict create x [snap [expr {$core + 0.25}]] vdd [snap [expr {$core + 0.75}]] vss [snap [expr {$core + 1.15}]]]
    set w [snap [expr {$core + 1.45}]]
    set h [snap [expr {max($h0, $ym0 + $mh + 0.2)}]]
    dict set g w $w; dict set g h $h
    return $g
}

# the space the MIM may take without growing the cell: {W_max L_max} (um, capm)
proc ::gctg::mim_room {s} {
    set g [cell [dict replace $s mim_w 2 mim_l 2]]
    set wmax [expr {[dict get $g core] - 0.15 - 1.86 - 0.3}]
    set lmax [expr {[dict get $g h0] - 1.1 - 0.2 - 0.4}]
    # (the MIM must also reach up to the plate contact's vss wire: see cell)
    return [list $wmax $lmax]
}

proc ::gctg::area {s} {
    set g [cell $s]
    return [expr {[dict get $g w]*[dict get $g h]}]
}
