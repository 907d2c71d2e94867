# lib/signoff/rules.tcl -- layout rule checks as geometry checks on the layout (tclsh side).
#
#   signoff::rules::common_centroid LAYDIR CELL ?TOL_UM? ?-dummy PATTERNS? ?-plate top|bottom?
#   signoff::rules::guard_ring      LAYDIR CELL GNDNET ?VDDNET?
#
# Both run Magic once (magicflow::run, lib/magic/rules.tcl): the cell is flattened, its
# rectangles read back, grouped into connected components, and each component's net
# taken from Magic's own connectivity (getnode).  Everything below works on that
# geometry; net names only come in through the labels the layout itself carries.
# Requires package oddtap::magic (magicflow::run) to be loaded.

namespace eval ::signoff::rules {
    # Default centroid tolerance (um).  A true common-centroid placement on the 0.005 um
    # grid is off by at most half a grid step (0.0025 um) from rounding of unit centres;
    # 0.01 um leaves room for that, while moving or swapping even one unit of a group of
    # N units on pitch p shifts its centroid by >= p/N (>= 0.1 um for p >= 2 um, N <= 16;
    # still 0.015 um for a 128-unit group at the 1.84 um minimum MIM pitch).  Against a
    # 1 %/mm gradient, 0.01 um of centroid offset is a 1e-7 ratio error: negligible.
    variable TOL 0.01
    # nets that make a unit a dummy (glob, case-insensitive)
    variable DUMMY {vss* gnd* avss* dvss* agnd* vgnd* *dum* sub* vsub*}
    # layers
    variable NDEV {*nmos* *nfet* ndiff ndiffc mvndiff mvndiffc}
    variable PDEV {*pmos* *pfet* pdiff pdiffc mvpdiff mvpdiffc}
}

# Run the Magic-side dump of CELL in LAYDIR.  SETS: {name layers queries} list (see
# odtr::dump).  Returns dict name -> list of components {rects {{layer x1 y1 x2 y2}..} nets {..}}.
proc ::signoff::rules::_dump {laydir cell sets} {
    set laydir [file normalize $laydir]
    if {![file exists [file join $laydir $cell.mag]]} {
        util::fail "layout not found: [file join $laydir $cell.mag]"
    }
    set wd [util::build rules_work [file tail $laydir]_$cell]
    file delete -force $wd
    set mr [file join [util::root] lib magic rules.tcl]
    set body "source [list $mr]\nodtr::dump [list $laydir] [list $cell] [list $sets]\n"
    set r [magicflow::run rules $wd $body]
    set res [dict get $r results]
    set out [dict create]
    foreach s $sets {
        set n [lindex $s 0]
        if {![dict exists $res comps_$n]} { util::fail "rules: Magic dump of $cell gave no '$n' (see $wd/run.log)" }
        dict set out $n [dict get $res comps_$n]
    }
    return $out
}

# bounding box {x1 y1 x2 y2} of a list of {layer x1 y1 x2 y2}
proc ::signoff::rules::_bbox {rects} {
    set x1 1e30; set y1 1e30; set x2 -1e30; set y2 -1e30
    foreach r $rects {
        lassign $r - a b c d
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}
proc ::signoff::rules::_r {x {d 4}} { return [format %.${d}f $x] }
proc ::signoff::rules::_anon {net} { return [expr {$net eq "" || [string match *#* $net]}] }

# --- rasterised region tests -------------------------------------------------------------
# Compressed-coordinate raster of COVER rects ({layer x1 y1 x2 y2}) whose grid lines also
# include the edges of EXTRA rects, so tests on EXTRA are exact.  Returns a state dict
# used by _inside: xs ys covered(array as dict) outside(flood-filled from beyond the bbox).
proc ::signoff::rules::_raster {cover extra} {
    set xs {}; set ys {}
    foreach r [concat $cover $extra] {
        lassign $r - a b c d
        lappend xs $a $c; lappend ys $b $d
    }
    set xs [lsort -real -unique $xs]; set ys [lsort -real -unique $ys]
    # frame one step beyond everything so the outside is one connected region
    set xs [linsert $xs 0 [expr {[lindex $xs 0]-1}]]; lappend xs [expr {[lindex $xs end]+1}]
    set ys [linsert $ys 0 [expr {[lindex $ys 0]-1}]]; lappend ys [expr {[lindex $ys end]+1}]
    set i 0; foreach x $xs { set ix($x) $i; incr i }
    set i 0; foreach y $ys { set iy($y) $i; incr i }
    set nx [expr {[llength $xs]-1}]; set ny [expr {[llength $ys]-1}]
    foreach r $cover {
        lassign $r - a b c d
        for {set i $ix($a)} {$i < $ix($c)} {incr i} {
            for {set j $iy($b)} {$j < $iy($d)} {incr j} { set cov($i,$j) 1 }
        }
    }
    # flood fill the outside (4-connected: a corner-touch counts as a gap being closed,
    # but such rects are separate components anyway, so each alone is an open ring)
    set stack [list 0 0]; set out(0,0) 1
    while {[llength $stack]} {
        set j [lindex $stack end]; set i [lindex $stack end-1]
        set stack [lrange $stack 0 end-2]
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
            set a [expr {$i+$di}]; set b [expr {$j+$dj}]
            if {$a < 0 || $b < 0 || $a >= $nx || $b >= $ny} continue
            if {[info exists cov($a,$b)] || [info exists out($a,$b)]} continue
            set out($a,$b) 1
            lappend stack $a $b
        }
    }
    return [dict create xs $xs ys $ys ix [array get ix] iy [array get iy] \
                cov [array get cov] out [array get out]]
}
# 1 when every part of RECTS lies in the enclosed interior (neither cover nor outside)
proc ::signoff::rules::_inside {st rects} {
    array set ix [dict get $st ix]; array set iy [dict get $st iy]
    array set cov [dict get $st cov]; array set out [dict get $st out]
    foreach r $rects {
        lassign $r - a b c d
        for {set i $ix($a)} {$i < $ix($c)} {incr i} {
            for {set j $iy($b)} {$j < $iy($d)} {incr j} {
                if {[info exists cov($i,$j)] || [info exists out($i,$j)]} { return 0 }
            }
        }
    }
    return 1
}
# 1 when every part of RECTS is covered by the cover rects of ST
proc ::signoff::rules::_covered {st rects} {
    array set ix [dict get $st ix]; array set iy [dict get $st iy]
    array set cov [dict get $st cov]
    foreach r $rects {
        lassign $r - a b c d
        for {set i $ix($a)} {$i < $ix($c)} {incr i} {
            for {set j $iy($b)} {$j < $iy($d)} {incr j} {
                if {![info exists cov($i,$j)]} { return 0 }
            }
        }
    }
    return 1
}

# --- common centroid ----------------------------------------------------------------------
# Units = connected components of capm (mimcap + mimcapcontact).  Each unit's weight net is
# the net of its top plate (or bottom plate, -plate bottom) from Magic's connectivity;
# units on nets matching -dummy patterns are dummies.  Pass when every weight group's
# centroid (mean of unit centres) is within TOL um of the centroid of all weight units,
# all units are the same size, the units sit on one regular lattice, and the lattice
# positions one pitch outside the weight units' bounding box are all dummies.
proc ::signoff::rules::common_centroid {laydir cell {tol ""} args} {
    variable TOL; variable DUMMY
    if {$tol eq ""} { set tol $TOL }
    set dpat $DUMMY; set plate top
    # (option names kept out of k: k() is the lattice index array below)
    foreach {opt v} $args {
        switch -- $opt {
            -dummy { set dpat $v }
            -plate { if {$v ni {top bottom}} { util::fail "-plate must be top or bottom" }; set plate $v }
            default { util::fail "common_centroid: unknown option $opt" }
        }
    }
    set d [_dump $laydir $cell {{units {mimcap mimcapcontact} {top * bottom metal3}}}]
    set reasons {}
    set units {}
    foreach c [dict get $d units] {
        set rs [dict get $c rects]
        lassign [_bbox $rs] x1 y1 x2 y2
        set a 0.0
        foreach r $rs { lassign $r - p q s t; set a [expr {$a + ($s-$p)*($t-$q)}] }
        set net [dict get $c nets $plate]
        lappend units [dict create cx [expr {($x1+$x2)/2.0}] cy [expr {($y1+$y2)/2.0}] \
                           area $a net $net]
    }
    set res [dict create pass 0 tol $tol plate $plate groups {} dummies {count 0 ring_complete 0} reasons {}]
    if {![llength $units]} {
        dict set res reasons [list "no MIM (capm) units in $cell"]
        return $res
    }
    # classify
    set ndum 0
    foreach u $units {
        set net [dict get $u net]
        set isd 0
        # match the leaf name: a label inside a subcell comes out as inst.name after flattening
        set leaf [lindex [split $net ./] end]
        foreach p $dpat { if {[string match -nocase $p $leaf]} { set isd 1 } }
        if {[_anon $net]} {
            lappend reasons "unit at ([_r [dict get $u cx] 3], [_r [dict get $u cy] 3]): $plate plate on unnamed net '$net' (floating or unlabelled), counted as a dummy"
            set isd 1
        }
        if {$isd} { incr ndum }
        lappend cls $isd
    }
    # equal unit size
    set a0 [dict get [lindex $units 0] area]
    foreach u $units {
        if {abs([dict get $u area] - $a0) > 1e-4} {
            lappend reasons "units differ in area ([_r $a0] vs [_r [dict get $u area]] um2 at ([_r [dict get $u cx] 3], [_r [dict get $u cy] 3])): equal units needed"
            break
        }
    }
    # lattice
    foreach axis {cx cy} {
        set v {}
        foreach u $units { lappend v [expr {round([dict get $u $axis]*1000)/1000.0}] }
        set v [lsort -real -unique $v]
        set pitch 0
        for {set i 1} {$i < [llength $v]} {incr i} {
            set dd [expr {[lindex $v $i]-[lindex $v $i-1]}]
            if {$pitch == 0 || $dd < $pitch} { set pitch $dd }
        }
        set pit($axis) $pitch; set org($axis) [lindex $v 0]
    }
    array set occ {}
    set ongrid 1
    foreach u $units isd $cls {
        foreach axis {cx cy} {
            set val [dict get $u $axis]
            if {$pit($axis) > 0} {
                set k($axis) [expr {int(round(($val-$org($axis))/$pit($axis)))}]
                if {abs($val - $org($axis) - $k($axis)*$pit($axis)) > 0.01} { set ongrid 0 }
            } else { set k($axis) 0 }
        }
        set occ($k(cx),$k(cy)) [expr {$isd ? "D" : "W"}]
    }
    if {!$ongrid} { lappend reasons "units are not on one regular lattice (pitch [_r $pit(cx) 3] x [_r $pit(cy) 3] um)" }
    # weight groups and centroids
    set sx 0.0; set sy 0.0; set nw 0
    set grp [dict create]
    foreach u $units isd $cls {
        if {$isd} continue
        dict lappend grp [dict get $u net] $u
        set sx [expr {$sx + [dict get $u cx]}]; set sy [expr {$sy + [dict get $u cy]}]; incr nw
    }
    set groups [dict create]
    if {$nw == 0} {
        lappend reasons "no weight units (every unit is on a dummy net)"
    } else {
        set ccx [expr {$sx/$nw}]; set ccy [expr {$sy/$nw}]
        dict set res centre [list [_r $ccx] [_r $ccy]]
        foreach net [lsort -dictionary [dict keys $grp]] {
            set us [dict get $grp $net]
            set gx 0.0; set gy 0.0
            foreach u $us { set gx [expr {$gx + [dict get $u cx]}]; set gy [expr {$gy + [dict get $u cy]}] }
            set n [llength $us]
            set gx [expr {$gx/$n}]; set gy [expr {$gy/$n}]
            set off [expr {hypot($gx-$ccx, $gy-$ccy)}]
            dict set groups $net [dict create n_units $n centroid_x [_r $gx] centroid_y [_r $gy] offset_um [_r $off]]
            if {$off > $tol} {
                lappend reasons "weight $net ($n units): centroid ([_r $gx 3], [_r $gy 3]) is [_r $off] um from the array centroid ([_r $ccx 3], [_r $ccy 3]), tolerance $tol um"
            }
        }
        if {[dict size $groups] < 2} { lappend reasons "only [dict size $groups] weight net(s) found: nothing to match" }
    }
    dict set res groups $groups
    # dummy ring: lattice ring one pitch outside the weight units' lattice bounding box
    set ring_ok 0; set missing {}
    if {$nw > 0} {
        set i0 1e9; set i1 -1e9; set j0 1e9; set j1 -1e9
        foreach key [array names occ] {
            if {$occ($key) ne "W"} continue
            lassign [split $key ,] i j
            set i0 [expr {min($i0,$i)}]; set i1 [expr {max($i1,$i)}]
            set j0 [expr {min($j0,$j)}]; set j1 [expr {max($j1,$j)}]
        }
        for {set i [expr {$i0-1}]} {$i <= $i1+1} {incr i} {
            for {set j [expr {$j0-1}]} {$j <= $j1+1} {incr j} {
                set edge [expr {$i < $i0 || $i > $i1 || $j < $j0 || $j > $j1}]
                set pos "([_r [expr {$org(cx)+$i*$pit(cx)}] 3], [_r [expr {$org(cy)+$j*$pit(cy)}] 3])"
                if {$edge} {
                    if {![info exists occ($i,$j)] || $occ($i,$j) ne "D"} { lappend missing $pos }
                } elseif {![info exists occ($i,$j)]} {
                    lappend reasons "hole in the array at $pos (no unit)"
                }
            }
        }
        set ring_ok [expr {[llength $missing] == 0 && $ongrid && $pit(cx) > 0 && $pit(cy) > 0}]
        if {[llength $missing]} {
            lappend reasons "dummy ring incomplete: [llength $missing] position(s) without a dummy unit: [join $missing {, }]"
        }
    }
    dict set res dummies [dict create count $ndum ring_complete $ring_ok missing $missing]
    dict set res pitch [list [_r $pit(cx) 3] [_r $pit(cy) 3]]
    dict set res reasons $reasons
    dict set res pass [expr {[llength $reasons] == 0}]
    return $res
}

# --- guard ring -----------------------------------------------------------------------------
# Devices = connected components of channel + source/drain diffusion that hold a channel.
# Rings = connected components of tap diffusion (psubdiff+psubdiffcont; nsubdiff+
# nsubdiffcont) with the net Magic gives them.  A device is guarded when all of it lies in
# the enclosed interior of one ring component (raster of the ring: not on it and not
# reachable from outside), that ring's net is GNDNET (p-tap, for nfets) or VDDNET (n-tap,
# for pfets), the ring carries licon, and (n-tap) the ring lies wholly inside n-well.
# Net names are compared exactly as Magic names the node in the flattened CELL: a ring
# labelled only inside a subcell shows up as inst.vss and does not count as CELL's vss.
proc ::signoff::rules::guard_ring {laydir cell gnd {vdd ""}} {
    variable NDEV; variable PDEV
    set d [_dump $laydir $cell [list \
        {ptap {psubdiff psubdiffcont} {net *}} \
        {ntap {nsubdiff nsubdiffcont} {net *}} \
        {nwell {nwell} {}} \
        [list ndev $NDEV {}] [list pdev $PDEV {}]]]
    set reasons {}
    set nwell {}
    foreach c [dict get $d nwell] { lappend nwell {*}[dict get $c rects] }
    set report [dict create]
    foreach {kind devset tapset want chan} [list nfet ndev ptap $gnd {*nmos* *nfet*} pfet pdev ntap $vdd {*pmos* *pfet*}] {
        set devs {}
        foreach c [dict get $d $devset] {
            set rs [dict get $c rects]
            set ch {}
            foreach r $rs { foreach p $chan { if {[string match $p [lindex $r 0]]} { lappend ch $r; break } } }
            if {[llength $ch]} { lappend devs [list $rs $ch] }
        }
        dict set report $kind [llength $devs]
        if {![llength $devs]} continue
        if {$want eq ""} { lappend reasons "[llength $devs] ${kind}(s) present but no supply net given for their n-tap ring"; continue }
        set rings [dict get $d $tapset]
        foreach dv $devs {
            lassign $dv rs ch
            lassign [_bbox $ch] a b c e
            set where "$kind at ([_r [expr {($a+$c)/2}] 3], [_r [expr {($b+$e)/2}] 3])"
            lassign [_bbox $rs] dx1 dy1 dx2 dy2
            set nets {}; set good 0; set notes {}
            foreach ring $rings {
                set rr [dict get $ring rects]
                lassign [_bbox $rr] rx1 ry1 rx2 ry2
                if {$dx1 <= $rx1 || $dy1 <= $ry1 || $dx2 >= $rx2 || $dy2 >= $ry2} continue
                set st [_raster $rr $rs]
                if {![_inside $st $rs]} continue
                set net [dict get $ring nets net]
                set ncont 0
                foreach r $rr { if {[string match *cont [lindex $r 0]]} { incr ncont } }
                set inwell 1
                if {$kind eq "pfet"} { set inwell [_covered [_raster $nwell $rr] $rr] }
                lappend nets $net
                if {$net eq $want && $ncont > 0 && $inwell} { set good 1; break }
                if {!$ncont} { lappend notes "ring has no licon" }
                if {!$inwell} { lappend notes "n-tap ring not wholly inside n-well" }
            }
            if {$good} continue
            if {![llength $nets]} {
                lappend reasons "$where: not enclosed by a closed [expr {$kind eq "nfet" ? "p-substrate" : "n-well"}] tap ring"
            } else {
                lappend reasons "$where: enclosed only by tap ring(s) on net(s) [join [lsort -unique $nets] {, }], none a contacted ring on $want[expr {[llength $notes] ? " ([join [lsort -unique $notes] {; }])" : ""}]"
            }
        }
    }
    if {[dict get $report nfet] + [dict get $report pfet] == 0} { lappend reasons "no transistors found in $cell" }
    return [dict create pass [expr {[llength $reasons] == 0}] reasons $reasons \
                nfets [dict get $report nfet] pfets [dict get $report pfet]]
}
