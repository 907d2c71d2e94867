# blocks/gcarray/top.tcl -- the block's top cell with its refresh controller (Magic side, sourced
# by layout.tcl): the core at the origin; right of it a routing channel, then the sequencer gcseq
# (the committed ORFS placement on sky130_fd_sc_hd cells, instanced by reference, mirrored so its
# outputs face the core) and above the sequencer the timer gctimer.
#
# Wiring (every net on its own layer per direction, so no two nets meet):
#   channel tracks   met2 verticals at 0.8 um pitch, one per net from the sequencer to the core;
#                    a net leaves its sequencer pin on met3 to its track (vias2) and reaches its
#                    core pin on met1 (odd rows, right edge), on met3 + via3 onto the met4 pin
#                    (pre_n sae wbsel rd wr) or on met5 over the core (even rows: their pins are on
#                    the core's left edge; met5 is unused in the core) with via stacks at both ends
#   supplies         two met4 straps in the channel (vss, vdd), tied to the core's met4 supply
#                    pins through met3 stubs and to the sequencer's met4 stripes by met5 lines
#                    along the bottom; the timer's supplies by met4 from the stripes' top ends
#   tick, tclr       timer <-> sequencer above the sequencer (met3 levels in the gap)
#   ext_*            the sequencer's inputs are the block's pins where they are (met3, right edge);
#                    ext_ack and ext_busy run down their tracks to the block's bottom edge (met2)
# The track order obeys one rule (checked, gca::track_order): a net whose met3 core-side line
# would pass over another net's sequencer-side via at nearly the same height lies left of it.

namespace eval gca {}

# via4 between a met4 and a met5 shape centred on (x, y) (pads: met4 1.18, met5 1.6)
proc gca::v45 {x y} {
    odt::rect m4 [expr {$x-0.59}] [expr {$y-0.59}] [expr {$x+0.59}] [expr {$y+0.59}]
    odt::rect m5 [expr {$x-0.8}] [expr {$y-0.8}] [expr {$x+0.8}] [expr {$y+0.8}]
    odt::rect via4 [expr {$x-0.59}] [expr {$y-0.59}] [expr {$x+0.59}] [expr {$y+0.59}]
}
# met2 -> met5 stack at (x, y)
proc gca::up25 {x y} { up24 $x $y; v45 $x $y }

# Order of the channel tracks.  nets: list of {name ys kind yc} (ys: sequencer pin height; kind
# m1|m4|m5|pin|up; yc: core pin height).  A met4-kind net j leaves its track on met3 at yc_j toward
# the core; a met5-kind net i has a via stack (met3 pad) on its track at yc_i; every net k leaves
# the sequencer on met3 at ys_k toward its track.  Two met3 shapes closer than 0.75 um in height
# must not meet, which orders the tracks (a before b = a nearer the core):
#   m4 j before any k whose ys_k is near yc_j          (j's core-side line stops short of k)
#   m4 j before m5 i when yc_j is near yc_i           (j's core-side line stops short of i's stack)
#   m5 i before any k whose ys_k is near yc_i          (k's sequencer-side line stops short of i's stack)
proc gca::track_order {nets} {
    set n [llength $nets]
    set before [dict create]
    for {set a 0} {$a < $n} {incr a} {
        lassign [lindex $nets $a] na ysa ka yca
        for {set b 0} {$b < $n} {incr b} {
            if {$a == $b} continue
            lassign [lindex $nets $b] nb ysb kb ycb
            set must 0
            if {$ka eq "m4" && abs($yca - $ysb) < 0.75} { set must 1 }
            if {$ka eq "m4" && $kb eq "m5" && abs($yca - $ycb) < 0.75} { set must 1 }
            if {$ka eq "m5" && abs($yca - $ysb) < 0.75} { set must 1 }
            if {$must} { dict lappend before $b $a }
        }
    }
    set left {}; for {set k 0} {$k < $n} {incr k} { lappend left $k }
    set order {}
    while {[llength $left]} {
        set pick ""
        foreach j $left {
            set ok 1
            if {[dict exists $before $j]} { foreach i [dict get $before $j] { if {$i in $left} { set ok 0; break } } }
            if {$ok} { set pick $j; break }
        }
        if {$pick eq ""} { error "gca::track_order: cyclic constraints" }
        lappend order $pick
        set left [lsearch -all -inline -not -exact $left $pick]
    }
    return $order
}

# Fill the controller's region of TOP right of the core (core right edge XE, core height HT):
# place and wire gcseq and gctimer.  seq: dict w h pins {name {x y}} (DEF, unmirrored, centres)
# vdd {x..} vss {x..} (stripe centres, unmirrored); tim: dict w h pins {name {x1 y1 x2 y2}}.
# Returns dict: xs (sequencer's left edge), bbox {x1 y1 x2 y2} of what was drawn, pins (the
# block's new pins {name layer x1 y1 x2 y2 class use}).
proc gca::ctrl_top {top XE HT seq tim} {
    set pins {}
    set cp [dict create]
    foreach p $::gca::pins { dict set cp [lindex $p 0] $p }
    set sw [dict get $seq w]; set sh [dict get $seq h]
    # sequencer pin -> (y, side) once mirrored: its right edge (x = sw - 0.4) faces the core
    set sp [dict get $seq pins]
    # ---- the nets of the channel
    set nets {}
    foreach {name kind} {pre_n m4 sae m4 wbsel m4 rd m4 wr m4 ext_ack pin busy pin tclr up} {
        set sn [string map {ext_ack ext_ack busy busy} $name]
        lassign [dict get $sp $sn] px py
        if {$px < $sw/2} { error "gca::ctrl_top: sequencer pin $sn is not on its output side" }
        set yc [expr {$kind eq "m4" ? ([lindex [dict get $cp $name] 3] + [lindex [dict get $cp $name] 5])/2.0 : 0}]
        lappend nets [list $name $py $kind $yc]
    }
    for {set r 0} {$r < $::gca::rows} {incr r} {
        lassign [dict get $sp "row\[$r\]"] px py
        set c [dict get $cp "row<$r>"]
        set yc [expr {([lindex $c 3] + [lindex $c 5])/2.0}]
        lappend nets [list "row<$r>" $py [expr {$r % 2 ? "m1" : "m5"}] $yc]
    }
    set order [track_order $nets]
    # tclr last (next to the sequencer): its gap line runs right, over no other track
    set it [lsearch -index 0 $nets tclr]
    set order [concat [lsearch -all -inline -not -exact $order $it] $it]
    # ---- x positions: landing vias, the two straps, the tracks, the sequencer
    set xland [expr {$XE + 0.35}]
    set xvss [expr {$XE + 1.6}]; set xvdd [expr {$XE + 3.2}]
    set xt0 [expr {$XE + 4.6}]
    set pitch 0.8
    set xs [odt::g [expr {$xt0 + [llength $nets]*$pitch + 0.6}]]
    # the sequencer mirrored left-right: its (0,0) corner lands at (xs + sw, 0)
    place gcseq [expr {$xs + $sw}] 0 h
    set ytop_seq $sh
    # ---- tracks
    set k 0
    set xtr [dict create]
    foreach i $order {
        lassign [lindex $nets $i] name ys kind yc
        set x [odt::g [expr {$xt0 + $k*$pitch}]]
        dict set xtr $name $x
        incr k
        # sequencer side: met3 from the pin box (mirrored: x in [xs, xs + 0.8]) to the track
        odt::rect m3 [expr {$x - 0.15}] [expr {$ys - 0.15}] [expr {$xs + 0.8}] [expr {$ys + 0.15}]
        odt::via2 $x $ys x
        switch $kind {
            m1 {
                odt::rect m2 [expr {$x - 0.07}] [expr {min($ys,$yc) - 0.1}] [expr {$x + 0.07}] [expr {max($ys,$yc) + 0.1}]
                odt::via1 $x $yc x
                set c [dict get $cp $name]
                odt::rect m1 [lindex $c 2] [expr {$yc - 0.085}] [expr {$x + 0.145}] [expr {$yc + 0.085}]
            }
            m4 {
                odt::rect m2 [expr {$x - 0.07}] [expr {min($ys,$yc) - 0.1}] [expr {$x + 0.07}] [expr {max($ys,$yc) + 0.1}]
                odt::via2 $x $yc x
                odt::rect m3 [expr {$xland - 0.15}] [expr {$yc - 0.15}] [expr {$x + 0.15}] [expr {$yc + 0.15}]
                v34 $xland $yc
                odt::rect m4 [expr {$XE - 0.3}] [expr {$yc - 0.15}] [expr {$xland + 0.165}] [expr {$yc + 0.15}]
            }
            m5 {
                odt::rect m2 [expr {$x - 0.07}] [expr {min($ys,$yc) - 0.1}] [expr {$x + 0.07}] [expr {max($ys,$yc) + 0.1}]
                up25 $x $yc
                # over the core to the left edge, down to met1 there
                set c [dict get $cp $name]
                set xl [expr {[lindex $c 2] - 1.5}]
                odt::rect m5 [expr {$xl - 0.8}] [expr {$yc - 0.8}] [expr {$x + 0.8}] [expr {$yc + 0.8}]
                up25 $xl $yc
                odt::via1 $xl $yc x
                odt::rect m1 [expr {$xl - 0.145}] [expr {$yc - 0.085}] [lindex $c 4] [expr {$yc + 0.085}]
            }
            pin {
                # down to the block's bottom edge: a pin there
                odt::rect m2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] [expr {$ys + 0.1}]
                set pn [expr {$name eq "busy" ? "ext_busy" : $name}]
                lappend pins [list $pn met2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] 0.3 output signal]
            }
            up { dict set xtr _tclr_ys $ys }
        }
    }
    # ---- supplies: straps, stubs to the core's pins, met5 lines to the sequencer's stripes
    set ysb [expr {[dict exists $cp vdd] ? 0.9 : 0.9}]
    set ytopst [expr {max([lindex [dict get $cp vdd] 5], [lindex [dict get $cp vss] 5]) + 0.6}]
    foreach {net xst y5} [list vss $xvss 1.6 vdd $xvdd 4.8] {
        odt::rect m4 [expr {$xst - 0.6}] 0.8 [expr {$xst + 0.6}] $ytopst
        set c [dict get $cp $net]
        set yc [expr {([lindex $c 3] + [lindex $c 5])/2.0}]
        v34 $xland $yc
        odt::rect m4 [expr {$XE - 0.3}] [expr {$yc - 0.15}] [expr {$xland + 0.165}] [expr {$yc + 0.15}]
        odt::rect m3 [expr {$xland - 0.15}] [expr {$yc - 0.15}] [expr {$xst + 0.15}] [expr {$yc + 0.15}]
        v34 $xst $yc
        # met5 along the bottom from the strap over the sequencer's stripes of this net
        set xsl {}
        foreach sx [dict get $seq $net] { lappend xsl [expr {$xs + $sw - $sx}] }
        v45 $xst $y5
        odt::rect m5 [expr {$xst - 0.8}] [expr {$y5 - 0.8}] [expr {[tcl::mathfunc::max {*}$xsl] + 0.8}] [expr {$y5 + 0.8}]
        foreach x $xsl { v45 $x $y5 }
        dict set xtr _stripes_$net $xsl
    }
    # ---- the timer above the sequencer: tick/tclr and its supplies in the gap
    set tp [dict get $tim pins]
    # gap levels (bottom up): vdd (met4), vss (met4), tclr (met3), tick (met3)
    set yg0 [expr {$ytop_seq + 0.9}]
    set lv [dict create vdd $yg0 vss [expr {$yg0 + 1.0}] tclr [expr {$yg0 + 2.0}] tick [expr {$yg0 + 2.9}]]
    set yt [odt::g [expr {$yg0 + 3.6}]]
    # the timer over the sequencer's middle: its vdd pin above a vdd stripe
    lassign [dict get $tp vdd] a b c d
    set xpv [expr {($a + $c)/2.0}]
    set best ""
    foreach x [dict get $xtr _stripes_vdd] { if {$best eq "" || abs($x - ($xs + $sw/2.0)) < abs($best - ($xs + $sw/2.0))} { set best $x } }
    set xt [odt::g [expr {$best - $xpv}]]
    place gctimer $xt $yt 0
    foreach net {vdd vss tclr tick} {
        lassign [dict get $tp $net] a b c d
        set x [expr {$xt + ($a + $c)/2.0}]
        set y [dict get $lv $net]
        odt::rect m2 [expr {$x - 0.07}] [expr {$y - 0.2}] [expr {$x + 0.07}] [expr {$yt + $b + 0.1}]
        switch $net {
            vdd - vss {
                up24 $x $y
                # to the nearest stripe of the net, the stripe extended up to this level
                set sx ""
                foreach s [dict get $xtr _stripes_$net] { if {$sx eq "" || abs($s - $x) < abs($sx - $x)} { set sx $s } }
                odt::rect m4 [expr {min($sx,$x) - 0.165}] [expr {$y - 0.15}] [expr {max($sx,$x) + 0.165}] [expr {$y + 0.15}]
                odt::rect m4 [expr {$sx - 0.8}] [expr {$ytop_seq - 0.5}] [expr {$sx + 0.8}] [expr {$y + 0.15}]
                dict set xtr _tim_$net [list $x $sx $y]
            }
            tclr {
                odt::via2 $x $y x
                set xc [dict get $xtr tclr]
                odt::rect m3 [expr {$xc - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
                odt::via2 $xc $y x
                set ys [dict get $xtr _tclr_ys]
                odt::rect m2 [expr {$xc - 0.07}] [expr {$ys - 0.1}] [expr {$xc + 0.07}] [expr {$y + 0.1}]
            }
            tick {
                odt::via2 $x $y x
                # the sequencer's tick pin: mirrored to its far (left in DEF) edge, x = xs + sw - 0.4
                lassign [dict get $sp tick] px py
                set xr [expr {$xs + $sw + 0.6}]
                odt::rect m3 [expr {$xs + $sw - 0.8}] [expr {$py - 0.15}] [expr {$xr + 0.15}] [expr {$py + 0.15}]
                odt::via2 $xr $py x
                odt::rect m2 [expr {$xr - 0.07}] [expr {$py - 0.1}] [expr {$xr + 0.07}] [expr {$y + 0.1}]
                odt::via2 $xr $y x
                odt::rect m3 [expr {min($x,$xr) - 0.15}] [expr {$y - 0.15}] [expr {max($x,$xr) + 0.15}] [expr {$y + 0.15}]
            }
        }
    }
    # the vdd and vss levels must not cross the other net's stripe extension
    lassign [dict get $xtr _tim_vdd] x1 s1 y1
    lassign [dict get $xtr _tim_vss] x2 s2 y2
    if {$s2 > min($x1,$s1) - 1.3 && $s2 < max($x1,$s1) + 1.3} { error "gca::ctrl_top: the timer's vdd line crosses the vss stripe extension" }
    # ---- the block's pins on the sequencer's inputs (met3 boxes on its outer edge)
    foreach {dn bn} {ext_clk ext_clk ext_rst_n ext_rst_n ext_req ext_req ext_we ext_we} {
        lassign [dict get $sp $dn] px py
        lappend pins [list $bn met3 [expr {$xs + $sw - 0.8}] [expr {$py - 0.15}] [expr {$xs + $sw}] [expr {$py + 0.15}] input signal]
    }
    for {set k 0} {[dict exists $sp "ext_addr\[$k\]"]} {incr k} {
        lassign [dict get $sp "ext_addr\[$k\]"] px py
        lappend pins [list "ext_addr<$k>" met3 [expr {$xs + $sw - 0.8}] [expr {$py - 0.15}] [expr {$xs + $sw}] [expr {$py + 0.15}] input signal]
    }
    lassign [dict get $tim size] tw th
    return [dict create xs $xs pins $pins bbox [list $XE 0 [expr {$xs + $sw + 0.9}] [expr {max($HT, $yt + $th)}]] \
        timer [list $xt $yt] tracks $xtr]
}

# The timer cell's pins (label boxes, um, cell coordinates) and size: dict pins {name {x1 y1 x2 y2}} size {w h}
proc gca::tim_info {} {
    load gctimer
    units internal
    set g $::odt::GRID
    set pins [dict create]
    foreach n {vdd vss tclr tick} {
        findlabel $n
        lassign [magic::box values] a b c d
        dict set pins $n [list [expr {$a*$g}] [expr {$b*$g}] [expr {$c*$g}] [expr {$d*$g}]]
    }
    select top cell
    lassign [magic::box values] a b c d
    select clear
    if {$a != 0 || $b != 0} { error "gca::tim_info: gctimer's origin is not its lower left corner ($a $b)" }
    return [dict create pins $pins size [list [expr {$c*$g}] [expr {$d*$g}]]]
}
