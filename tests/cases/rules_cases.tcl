# tests/cases/rules_cases.tcl -- small good and broken layouts for the layout rule checks
# (tests/t_60_rules.tcl).  Magic Tcl, sourced inside Magic after lib/magic/magic.tcl; all
# geometry hand-painted with odt:: helpers, um on the 0.005 grid.
#
#   rc::cc_good        4x4 common-centroid MIM array (weights 8,4,2,2 units) + dummy ring
#   rc::cc_swap        same, one c1 unit swapped with a cref unit (off-centroid)
#   rc::cc_nodummy     same as good, three dummies of the right-hand column missing
#   rc::gr_good        nfet in a closed p-tap ring on "vss", pfet in an n-well with a
#                      closed n-tap ring on "vdd"
#   rc::gr_gap         p-tap ring with a 0.4 um gap cut through it
#   rc::gr_ngap        n-tap ring with a gap cut through it
#   rc::gr_wrongnet    p-tap ring labelled "vbias" instead of "vss"
#   rc::draw_all DIR   draws every case and writes them to DIR

namespace eval rc {
    # unit MIM cap: capm side, array pitch (capm.2a spacing 0.84 < pitch-side)
    variable U 5.0
    variable P 6.0
    # net and m4 track slot of each pattern letter; slot x offsets inside a unit
    variable NET  {D vss C c2 B c1 R cref A c0}
    variable SLOT {D 0 C 1 B 1 R 2 A 3}
    variable SLOTX {-1.65 -0.55 0.55 1.65}
    # bus order above the array (m5)
    variable BUSES {D C B R A}
    # good pattern, row 0 at the top; D = dummy, "." = no unit
    variable GOOD {
        {D D D D D D}
        {D C B B C D}
        {D C R A C D}
        {D C A R C D}
        {D C B B C D}
        {D D D D D D}
    }
}

# Draw a MIM array from PATTERN (list of rows of letters) into a new cell CELL.
# Each unit: capm UxU on a shared met3 bottom plate ("bot"), one mimcc at its weight's
# track slot; a vertical m4 track per (column, weight) carries the top plates up to one
# m5 bus per weight (via4), labelled with the weight's net.  Nets are therefore made by
# metal, not by repeated labels.
proc rc::mim_array {cell pattern} {
    variable U; variable P; variable NET; variable SLOT; variable SLOTX; variable BUSES
    odt::newcell $cell
    set nr [llength $pattern]; set nc [llength [lindex $pattern 0]]
    set h [expr {$U/2.0}]
    array set low {}
    set tracks {}
    for {set r 0} {$r < $nr} {incr r} {
        for {set c 0} {$c < $nc} {incr c} {
            set g [lindex $pattern $r $c]
            if {$g eq "."} continue
            set cx [expr {$c*$P}]; set cy [expr {-$r*$P}]
            odt::rect mimcap [expr {$cx-$h}] [expr {$cy-$h}] [expr {$cx+$h}] [expr {$cy+$h}]
            set tx [expr {$cx + [lindex $SLOTX [dict get $SLOT $g]]}]
            odt::rect mimcc [expr {$tx-0.16}] [expr {$cy-0.16}] [expr {$tx+0.16}] [expr {$cy+0.16}]
            set k [list $tx $g]
            if {![info exists low($k)]} { lappend tracks $k; set low($k) $cy }
            if {$cy < $low($k)} { set low($k) $cy }
        }
    }
    # shared bottom plate (met3 encloses every capm by >= 0.14: capm.3)
    set x1 [expr {-$h-0.5}]; set x2 [expr {($nc-1)*$P+$h+0.5}]
    set y1 [expr {-($nr-1)*$P-$h-0.5}]; set y2 [expr {$h+0.5}]
    odt::rect metal3 $x1 $y1 $x2 $y2
    odt::box [expr {$x1+0.3}] [expr {$y1+0.3}] [expr {$x1+0.3}] [expr {$y1+0.3}]
    label bot c metal3
    # one m5 bus per weight above the array (met5: width 1.6, space 1.6)
    set i 0
    foreach g $BUSES {
        set by [expr {$y2 + 2.0 + $i*3.2}]
        set bus($g) $by
        odt::rect metal5 [expr {$x1}] [expr {$by-0.8}] [expr {$x2}] [expr {$by+0.8}]
        odt::box [expr {$x2-0.5}] $by [expr {$x2-0.5}] $by
        label [dict get $NET $g] c metal5
        incr i
    }
    # m4 tracks (0.34 wide over the 0.32 mimcc) from the lowest contact to the bus, via4
    foreach k $tracks {
        lassign $k tx g
        odt::rect metal4 [expr {$tx-0.17}] [expr {$low($k)-0.17}] [expr {$tx+0.17}] $bus($g)
        odt::rect via4 [expr {$tx-0.59}] [expr {$bus($g)-0.59}] [expr {$tx+0.59}] [expr {$bus($g)+0.59}]
    }
}

proc rc::cc_good {} { rc::mim_array cc_good $rc::GOOD }
# swap the c1 unit at row 1 col 2 with the cref unit at row 2 col 2 (same column, so the
# routing still works): c1 and cref both move off the common centroid
proc rc::cc_swap {} {
    set p $rc::GOOD
    lset p 1 2 R; lset p 2 2 B
    rc::mim_array cc_swap $p
}
# three dummies of the right-hand column removed
proc rc::cc_nodummy {} {
    set p $rc::GOOD
    foreach r {1 2 3} { lset p $r 5 . }
    rc::mim_array cc_nodummy $p
}

# --- guard rings --------------------------------------------------------------------
# Closed tap ring: outer box x1 y1 x2 y2, width W of DIFF (psd|nsd) with contacts CONT
# (psc|nsc) every 0.5 um along the centre line and a continuous 0.33 um li ring.
proc rc::ring {diff cont x1 y1 x2 y2 w} {
    set ix1 [expr {$x1+$w}]; set iy1 [expr {$y1+$w}]; set ix2 [expr {$x2-$w}]; set iy2 [expr {$y2-$w}]
    odt::rect $diff $x1 $y1 $x2 $iy1
    odt::rect $diff $x1 $iy2 $x2 $y2
    odt::rect $diff $x1 $y1 $ix1 $y2
    odt::rect $diff $ix2 $y1 $x2 $y2
    set m [expr {$w/2.0}]
    set lx1 [expr {$x1+$m}]; set ly1 [expr {$y1+$m}]; set lx2 [expr {$x2-$m}]; set ly2 [expr {$y2-$m}]
    odt::rect locali [expr {$lx1-0.165}] [expr {$ly1-0.165}] [expr {$lx2+0.165}] [expr {$ly1+0.165}]
    odt::rect locali [expr {$lx1-0.165}] [expr {$ly2-0.165}] [expr {$lx2+0.165}] [expr {$ly2+0.165}]
    odt::rect locali [expr {$lx1-0.165}] [expr {$ly1-0.165}] [expr {$lx1+0.165}] [expr {$ly2+0.165}]
    odt::rect locali [expr {$lx2-0.165}] [expr {$ly1-0.165}] [expr {$lx2+0.165}] [expr {$ly2+0.165}]
    for {set x [expr {$lx1+0.5}]} {$x < $lx2-0.4} {set x [expr {$x+0.5}]} {
        foreach y [list $ly1 $ly2] { odt::licon $cont [odt::g $x] $y x }
    }
    for {set y [expr {$ly1+0.5}]} {$y < $ly2-0.4} {set y [expr {$y+0.5}]} {
        foreach x [list $lx1 $lx2] { odt::licon $cont $x [odt::g $y] y }
    }
}
# One MOS at (x0,0): DIFF 0.87 x 1.0 (W=1, L=0.15), contacts CDIFF on S and D, poly
# contact above.  Returns the tap-ring box {x1 y1 x2 y2} (0.6 um clearance, 0.5 ring).
proc rc::mos {x0 diff cdiff} {
    odt::rect $diff $x0 0 [expr {$x0+0.87}] 1.0
    odt::rect poly [expr {$x0+0.36}] -0.13 [expr {$x0+0.51}] 1.335
    odt::rect poly [expr {$x0+0.30}] 1.335 [expr {$x0+0.57}] 1.665
    odt::licon pc [expr {$x0+0.435}] 1.5 y
    odt::licon $cdiff [expr {$x0+0.18}] 0.5 y
    odt::licon $cdiff [expr {$x0+0.69}] 0.5 y
    return [list [expr {$x0-1.1}] -1.23 [expr {$x0+1.97}] 2.765]
}
proc rc::label_at {name layer x y} { odt::box $x $y $x $y; label $name c $layer }
# nfet in a p-tap ring on PNET; pfet at x=4.5 in an n-well with an n-tap ring on "vdd".
# GAP: "" | p | n  -- cut a 0.4 um gap through the right side of that ring.
proc rc::guard {cell pnet {gap ""}} {
    odt::newcell $cell
    lassign [rc::mos 0 ndiff ndiffc] x1 y1 x2 y2
    rc::ring psubdiff psubdiffcont $x1 $y1 $x2 $y2 0.5
    rc::label_at $pnet locali [expr {($x1+$x2)/2}] [expr {$y1+0.25}]
    if {$gap eq "p"} { odt::erase_rect {psubdiffcont psubdiff locali} [expr {$x2-0.6}] 0.55 [expr {$x2+0.1}] 0.95 }
    lassign [rc::mos 4.5 pdiff pdiffc] x1 y1 x2 y2
    rc::ring nsubdiff nsubdiffcont $x1 $y1 $x2 $y2 0.5
    odt::rect nwell [expr {$x1-0.18}] [expr {$y1-0.18}] [expr {$x2+0.18}] [expr {$y2+0.18}]
    rc::label_at vdd locali [expr {($x1+$x2)/2}] [expr {$y1+0.25}]
    if {$gap eq "n"} { odt::erase_rect {nsubdiffcont nsubdiff locali} [expr {$x2-0.6}] 0.55 [expr {$x2+0.1}] 0.95 }
}
proc rc::gr_good {}     { rc::guard gr_good vss }
proc rc::gr_gap {}      { rc::guard gr_gap vss p }
proc rc::gr_ngap {}     { rc::guard gr_ngap vss n }
proc rc::gr_wrongnet {} { rc::guard gr_wrongnet vbias }

# Draw every case, save each as DIR/CELL.mag, print "RESULT drc_CELL N" (full DRC count).
proc rc::draw_all {dir} {
    file mkdir $dir
    cd $dir
    odt::init
    foreach c {cc_good cc_swap cc_nodummy gr_good gr_gap gr_ngap gr_wrongnet} {
        rc::$c
        save $c
        puts "RESULT drc_$c [odt::drc_full $c]"
    }
}
