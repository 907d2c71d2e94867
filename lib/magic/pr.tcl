# lib/magic/pr.tcl -- a small transistor placer and grid router for leaf cells (namespace odtpr).
# Sourced inside Magic after lib/magic/magic.tcl.
#
# A leaf is a list of device rows; each row holds transistors (one tile each, no diffusion shared
# between devices) or taps, left to right.  Every tile puts its terminals on grid points:
#   source/drain contact columns on grid columns, their li strips reaching down to the tile's
#   bottom grid row, where an mcon makes the terminal a met1 pin;
#   the gate(s) joined by a poly bar above the diffusion with one poly contact on a grid point of
#   the tile's top grid row (li + mcon: a met1 pin).
# Then every net is routed on the grid, met1 preferred horizontal and met2 vertical, by shortest
# paths from the growing tree to each remaining pin (Dijkstra); a grid node belongs to one net.
# The pitch (0.46 um by default) keeps every pair of neighbouring wires and via pads of
# different nets DRC clean (met1/met2 0.14 wide, pads 0.26 x 0.32, spacing >= 0.14).
#
#   odtpr::leaf NAME SPEC  -> dict (width height pins)
#   SPEC keys: gx gy (pitches), nx ny (grid size), rows {ROW ...}, pins {PIN ...}, wmax (finger W)
#     ROW = {j J kind n|p|nv|pt|nt|vt x0 I0 items {DEV ...}}   j: bottom grid row of the tiles
#       kind n: nfet rows in the p-substrate, p: pfet rows (n-well drawn around them), nv: nfets
#       in an isolated p-well (deep n-well drawn around with its n-well ring by the caller);
#       DEV = {name model d g s w l} or {tap NET} (p-tap in n/nv rows, n-tap in p rows)
#     PIN = {net layer i j ?side?}: a boundary or fixed pin at grid node (i, j) on met1 or met2
#   Magic device types: nfet_01v8 nfet, nfet_01v8_lvt nfetlvt, pfet_01v8 pfet, pfet_01v8_hvt pfethvt.

namespace eval odtpr {
    variable occ
    variable segs
}

variable x0 0.0
proc odtpr::x {i} { return [expr {$::odtpr::x0 + $i * $::odtpr::gx}] }
proc odtpr::y {j} { return [odt::g [expr {$j * $::odtpr::gy}]] }

# number of fingers and finger width for W (fingers of at most wmax, on the 0.005 grid)
proc odtpr::fingers {w wmax} {
    set nf [expr {int(ceil($w / $wmax - 1e-9))}]
    set wf [odt::g [expr {$w / $nf}]]
    return [list $nf $wf]
}

# contact pitch (grid columns) for gate length L: licon 0.17 + 2 x 0.055 + L
proc odtpr::cpitch {l} { return [expr {int(ceil(($l + 0.28) / $::odtpr::gx - 1e-9))}] }

# width in grid columns of a device tile (first to last contact column)
proc odtpr::tile_cols {dev wmax} {
    if {[lindex $dev 0] eq "tap"} { return 0 }
    lassign $dev name model d g s w l
    lassign [fingers $w $wmax] nf wf
    return [expr {$nf * [cpitch $l]}]
}

# tile height in grid rows above its bottom row (gate pin row offset)
proc odtpr::gate_row {wf {clear 0.295}} {
    # diffusion from 0.125 beyond the pin row; the poly contact centre >= clear past its far end
    set top [expr {-0.125 + $wf}]
    return [expr {int(ceil(($top + $clear) / $::odtpr::gy - 1e-9))}]
}

# paint one transistor tile with its first contact column at grid (i0, j); register its pins.
# Returns the list of pins {net i j}.
proc odtpr::paint_mos {dev i0 j kind wmax {sy 1}} {
    variable gx; variable gy
    lassign $dev name model d g s w l
    lassign [fingers $w $wmax] nf wf
    set cp [cpitch $l]
    set y0 [y $j]
    # the diffusion from 0.125 below the pin row (sy = 1) or above it (sy = -1), wf wide
    set ya [expr {$y0 - $sy*0.125}]; set yb [expr {$ya + $sy*$wf}]
    set yd0 [expr {min($ya,$yb)}]; set yd1 [expr {max($ya,$yb)}]
    set jg [expr {$j + $sy*[gate_row $wf]}]
    set yg [y $jg]
    set xa [expr {[x $i0] - 0.125}]
    set xb [expr {[x [expr {$i0 + $nf*$cp}]] + 0.125}]
    set dl [dict get {nfet_01v8 ndiff nfet_01v8_lvt ndiff pfet_01v8 pdiff pfet_01v8_hvt pdiff} $model]
    set gl [dict get {nfet_01v8 nfet nfet_01v8_lvt nfetlvt pfet_01v8 pfet pfet_01v8_hvt pfethvt} $model]
    set ct [dict get {ndiff ndc pdiff pdc} $dl]
    odt::rect $dl $xa $yd0 $xb $yd1
    set pins {}
    # licons along each contact column: 0.17 on a 0.34 pitch, >= 0.06 from the diffusion ends
    set nl [expr {max(1, int(floor(($wf - 0.12 + 0.17) / 0.34)))}]
    set span [expr {($nl - 1) * 0.34}]
    set lc0 [expr {($yd0 + $yd1)/2.0 - $span/2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set cx [x [expr {$i0 + $k*$cp}]]
        for {set m 0} {$m < $nl} {incr m} {
            set cy [odt::g [expr {$lc0 + $m*0.34}]]
            odt::rect $ct [expr {$cx-0.085}] [expr {$cy-0.085}] [expr {$cx+0.085}] [expr {$cy+0.085}]
        }
        set lhi [expr {max([odt::g [expr {$lc0 + $span + 0.085 + 0.08}]], $y0 + 0.085)}]
        set llo [expr {min([odt::g [expr {$lc0 - 0.085 - 0.08}]], $y0 - 0.085)}]
        odt::rect li [expr {$cx-0.085}] $llo [expr {$cx+0.085}] $lhi
        odt::mcon $cx $y0 y
        lappend pins [list [expr {$k % 2 ? $d : $s}] [expr {$i0 + $k*$cp}] $j]
    }
    # gates: fingers between the contact columns, a poly bar at the gate row, contact at column i0
    for {set k 0} {$k < $nf} {incr k} {
        set xc [expr {[x [expr {$i0 + $k*$cp}]] + $cp*$gx/2.0}]
        set g0 [odt::g [expr {$xc - $l/2.0}]]; set g1 [odt::g [expr {$g0 + $l}]]
        odt::rect $gl $g0 $yd0 $g1 $yd1
        if {$sy > 0} {
            odt::rect poly $g0 [expr {$yd0 - 0.13}] $g1 $yd0
            odt::rect poly $g0 $yd1 $g1 [expr {$yg + 0.135}]
        } else {
            odt::rect poly $g0 $yd1 $g1 [expr {$yd1 + 0.13}]
            odt::rect poly $g0 [expr {$yg - 0.135}] $g1 $yd0
        }
        set glast $g1
    }
    set xp [x $i0]
    odt::rect poly [expr {$xp - 0.135}] [expr {$yg - 0.165}] [expr {max($xp + 0.135, $glast)}] [expr {$yg + 0.165}]
    odt::licon pc $xp $yg y
    odt::mcon $xp $yg y
    lappend pins [list $g $i0 $jg]
    return $pins
}

# a chain: devices in a row sharing diffusion between neighbours, NET0 DEV1 NET1 DEV2 NET2 ...
# (each DEV one finger, its drain/source the nets on its two sides, in either order); each device
# keeps its own W (the diffusion steps at the shared contact).  Pins: every contact column, and
# each gate at the contact column left of it.  Returns {pins ncols ybot ytop}.
proc odtpr::paint_chain {items i0 j sy} {
    variable gx; variable gy
    set nets [list [lindex $items 0]]
    set devs {}
    foreach {dev net} [lrange $items 1 end] {
        lassign $dev name model d g s w l
        set left [lindex $nets end]
        if {!(($d eq $left && $s eq $net) || ($s eq $left && $d eq $net))} {
            error "odtpr: chain device $name ($d/$s) does not sit between $left and $net"
        }
        lappend devs $dev; lappend nets $net
    }
    set y0 [y $j]
    set col $i0
    set cols [list $col]
    foreach dev $devs { incr col [cpitch [lindex $dev 6]]; lappend cols $col }
    set pins {}
    set ybot 1e9; set ytop -1e9
    # diffusion segments and gates
    set k 0
    foreach dev $devs {
        lassign $dev name model d g s w l
        set wf [odt::g $w]
        set dl [dict get {nfet_01v8 ndiff nfet_01v8_lvt ndiff pfet_01v8 pdiff pfet_01v8_hvt pdiff} $model]
        set gl [dict get {nfet_01v8 nfet nfet_01v8_lvt nfetlvt pfet_01v8 pfet pfet_01v8_hvt pfethvt} $model]
        set ya [expr {$y0 - $sy*0.125}]; set yb [expr {$ya + $sy*$wf}]
        set yd0 [expr {min($ya,$yb)}]; set yd1 [expr {max($ya,$yb)}]
        set ybot [expr {min($ybot,$yd0)}]; set ytop [expr {max($ytop,$yd1)}]
        set xa [expr {[x [lindex $cols $k]] - 0.125}]; set xb [expr {[x [lindex $cols $k+1]] + 0.125}]
        # next to a narrower neighbour the wider segment ends at the shared licon's edge (the
        # narrower one encloses it), 0.08 from the neighbour's gate (poly.4)
        if {$k > 0 && [lindex $devs [expr {$k-1}] 5] < $w} { set xa [expr {[x [lindex $cols $k]] - 0.085}] }
        if {$k + 1 < [llength $devs] && [lindex $devs [expr {$k+1}] 5] < $w} { set xb [expr {[x [lindex $cols $k+1]] + 0.085}] }
        odt::rect $dl $xa $yd0 $xb $yd1
        set xc [expr {([x [lindex $cols $k]] + [x [lindex $cols $k+1]])/2.0}]
        set g0 [odt::g [expr {$xc - $l/2.0}]]; set g1 [odt::g [expr {$g0 + $l}]]
        # the gate contact straight above the gate (0.48 from the next one: poly.2 0.21), a met1
        # stub from it to the grid column on its left, where the gate's pin is; the li of the
        # contact clears the source/drain strips by 0.17 (gate row >= 0.375 past the diffusion)
        # (odd devices of the chain one grid row further out: neighbouring contacts' met1 pads
        # would otherwise be 0.055 apart)
        set jg [expr {$j + $sy*([gate_row $wf 0.375] + ($k % 2))}]
        set yg [y $jg]
        odt::rect $gl $g0 $yd0 $g1 $yd1
        set xp [x [lindex $cols $k]]
        set xc [odt::g $xc]
        if {$sy > 0} {
            odt::rect poly $g0 [expr {$yd0 - 0.13}] $g1 $yd0
            odt::rect poly $g0 $yd1 $g1 $yg
        } else {
            odt::rect poly $g0 $yd1 $g1 [expr {$yd1 + 0.13}]
            odt::rect poly $g0 $yg $g1 $yd0
        }
        odt::rect poly [expr {$xc - 0.135}] [expr {$yg - 0.165}] [expr {$xc + 0.135}] [expr {$yg + 0.165}]
        odt::licon pc $xc $yg y
        odt::mcon $xc $yg y
        odt::rect m1 [expr {$xp - 0.07}] [expr {$yg - 0.145}] [expr {$xc + 0.115}] [expr {$yg + 0.145}]
        # the grid node right of the contact is kept free of met1 (the pad reaches within 0.06)
        lappend ::odtpr::keepout [list [expr {[lindex $cols $k] + 1}] $jg 0]
        lappend pins [list $g [lindex $cols $k] $jg]
        set ct($k) [dict get {ndiff ndc pdiff pdc} $dl]
        set wseg($k) $wf
        incr k
    }
    # contacts: licons within the narrower neighbouring segment
    for {set m 0} {$m <= [llength $devs]} {incr m} {
        set wl [expr {$m > 0 ? $wseg([expr {$m-1}]) : 1e9}]
        set wr [expr {$m < [llength $devs] ? $wseg($m) : 1e9}]
        set wf [expr {min($wl, $wr)}]
        set type [expr {$m < [llength $devs] ? $ct($m) : $ct([expr {$m-1}])}]
        set ya [expr {$y0 - $sy*0.125}]; set yb [expr {$ya + $sy*$wf}]
        set yd0 [expr {min($ya,$yb)}]; set yd1 [expr {max($ya,$yb)}]
        set nl [expr {max(1, int(floor(($wf - 0.12 + 0.17) / 0.34)))}]
        set span [expr {($nl - 1) * 0.34}]
        set lc0 [expr {($yd0 + $yd1)/2.0 - $span/2.0}]
        set cx [x [lindex $cols $m]]
        for {set q 0} {$q < $nl} {incr q} {
            set cy [odt::g [expr {$lc0 + $q*0.34}]]
            odt::rect $type [expr {$cx-0.085}] [expr {$cy-0.085}] [expr {$cx+0.085}] [expr {$cy+0.085}]
        }
        set lhi [expr {max([odt::g [expr {$lc0 + $span + 0.085 + 0.08}]], $y0 + 0.085)}]
        set llo [expr {min([odt::g [expr {$lc0 - 0.085 - 0.08}]], $y0 - 0.085)}]
        odt::rect li [expr {$cx-0.085}] $llo [expr {$cx+0.085}] $lhi
        odt::mcon $cx $y0 y
        lappend pins [list [lindex $nets $m] [lindex $cols $m] $j]
    }
    return [list $pins [expr {[lindex $cols end] - $i0}] $ybot $ytop]
}

# a tap tile: one contact column at grid (i0, j): p-tap (psd/psc) or n-tap (nsd/nsc)
proc odtpr::paint_tap {net i0 j ntap} {
    set cx [x $i0]; set cy [y $j]
    set sd [expr {$ntap ? "nsd" : "psd"}]; set sc [expr {$ntap ? "nsc" : "psc"}]
    odt::rect $sd [expr {$cx-0.125}] [expr {$cy-0.205}] [expr {$cx+0.125}] [expr {$cy+0.205}]
    odt::rect $sc [expr {$cx-0.085}] [expr {$cy-0.085}] [expr {$cx+0.085}] [expr {$cy+0.085}]
    odt::rect li [expr {$cx-0.085}] [expr {$cy-0.165}] [expr {$cx+0.085}] [expr {$cy+0.165}]
    odt::mcon $cx $cy y
    return [list [list $net $i0 $j]]
}

# ---------------------------------------------------------------- router
proc odtpr::key {i j l} { return "$i,$j,$l" }

# Route one net on the current costs (negotiated congestion, PathFinder): hard obstacles are
# blocked nodes and other nets' pins (pin($k)); a node another net uses costs extra (pres) plus
# its history (hist).  Returns the list of unit segments {a b}.
proc odtpr::route_net {net pins pfac} {
    variable nx; variable ny; variable pin; variable use; variable hist
    set segs {}
    if {[llength $pins] < 2} { return {} }
    set tree [dict create]
    lassign [lindex $pins 0] i j l
    dict set tree [key $i $j $l] 1
    set todo [lrange $pins 1 end]
    while {[llength $todo]} {
        set targets [dict create]
        foreach p $todo { lassign $p i j l; dict set targets [key $i $j $l] $p }
        array unset dist; array unset prev
        set buckets [dict create]
        foreach k [dict keys $tree] { set dist($k) 0; dict lappend buckets 0 $k }
        set found ""
        while {$found eq "" && [dict size $buckets]} {
            set c [tcl::mathfunc::min {*}[dict keys $buckets]]
            set q [dict get $buckets $c]
            dict unset buckets $c
            foreach k $q {
                if {$dist($k) != $c} continue
                if {[dict exists $targets $k]} { set found $k; break }
                lassign [split $k ,] i j l
                set ch [expr {$l == 0 ? 2 : 4}]; set cv [expr {$l == 0 ? 4 : 2}]
                foreach n [list [list [expr {$i+1}] $j $l $ch] [list [expr {$i-1}] $j $l $ch] \
                               [list $i [expr {$j+1}] $l $cv] [list $i [expr {$j-1}] $l $cv] [list $i $j [expr {1-$l}] 3]] {
                    lassign $n a b m w
                    if {$a < 0 || $b < 0 || $a >= $nx || $b >= $ny} continue
                    set kk [key $a $b $m]
                    if {[info exists pin($kk)] && $pin($kk) ne $net} continue
                    if {$m != $l} {
                        set ko [key $a $b $l]
                        if {[info exists pin($ko)] && $pin($ko) ne $net} continue
                    }
                    set u [expr {[info exists use($kk)] ? [llength [lsearch -all -inline -not -exact $use($kk) $net]] : 0}]
                    set h [expr {[info exists hist($kk)] ? $hist($kk) : 0}]
                    set nc [expr {$c + $w + $h + int($pfac * $u * 10)}]
                    if {![info exists dist($kk)] || $nc < $dist($kk)} {
                        set dist($kk) $nc; set prev($kk) $k
                        dict lappend buckets $nc $kk
                    }
                }
            }
        }
        if {$found eq ""} { error "odtpr: cannot route net $net to [lindex $todo 0]" }
        set k $found
        while {![dict exists $tree $k]} {
            set p $prev($k)
            lappend segs [list $p $k]
            dict set tree $k 1
            set k $p
        }
        set todo [lsearch -all -inline -not -exact $todo [dict get $targets $found]]
    }
    return $segs
}

# paint the recorded segments: wires 0.14 wide on the grid, via1 where the layer changes
proc odtpr::paint_segs {} {
    variable segs
    foreach s $segs {
        lassign $s net a b
        lassign [split $a ,] i1 j1 l1
        lassign [split $b ,] i2 j2 l2
        if {$l1 != $l2} {
            # via direction: along the wire that continues on met1 or met2 (either works on the grid)
            odt::via1 [x $i1] [y $j1] y
            continue
        }
        set lay [expr {$l1 == 0 ? "m1" : "m2"}]
        set xa [x [expr {min($i1,$i2)}]]; set xb [x [expr {max($i1,$i2)}]]
        set ya [y [expr {min($j1,$j2)}]]; set yb [y [expr {max($j1,$j2)}]]
        odt::rect $lay [expr {$xa-0.07}] [expr {$ya-0.07}] [expr {$xb+0.07}] [expr {$yb+0.07}]
    }
}

# ---------------------------------------------------------------- a leaf
proc odtpr::leaf {name spec} {
    variable occ; variable segs; variable gx; variable gy; variable nx; variable ny
    odt::init
    set gx [dict get $spec gx]; set gy [dict get $spec gy]
    set nx [dict get $spec nx]; set ny [dict get $spec ny]
    variable x0 [expr {[dict exists $spec x0] ? [dict get $spec x0] : 0.0}]
    set wmax [dict get $spec wmax]
    array unset occ; set segs {}
    variable keepout {}
    odt::newcell $name
    set netpins [dict create]
    set wells {}
    foreach row [dict get $spec rows] {
        set j [dict get $row j]; set kind [dict get $row kind]; set i [dict get $row x0]
        set sy [expr {[dict exists $row flip] && [dict get $row flip] ? -1 : 1}]
        set xa ""; set xb ""; set ytop [y $j]; set ybot [y $j]
        foreach dev [dict get $row items] {
            if {[lindex $dev 0] eq "chain"} {
                lassign [paint_chain [lrange $dev 1 end] $i $j $sy] ps w bot top
            } elseif {[lindex $dev 0] eq "tap"} {
                set ps [paint_tap [lindex $dev 1] $i $j [expr {$kind eq "p"}]]
                set w 0; set top [expr {[y $j] + 0.205}]; set bot [expr {[y $j] - 0.205}]
            } else {
                set ps [paint_mos $dev $i $j $kind $wmax $sy]
                set w [tile_cols $dev $wmax]
                lassign [fingers [lindex $dev 5] $wmax] nf wf
                set a [expr {[y $j] - $sy*0.125}]; set b [expr {$a + $sy*$wf}]
                set top [expr {max($a,$b)}]; set bot [expr {min($a,$b)}]
            }
            if {$xa eq ""} { set xa [expr {[x $i] - 0.125}] }
            set xb [expr {[x [expr {$i + $w}]] + 0.125}]
            set ytop [expr {max($ytop, $top)}]; set ybot [expr {min($ybot, $bot)}]
            foreach p $ps { lassign $p net pi pj; dict lappend netpins $net [list $pi $pj 0] }
            set i [expr {$i + $w + ([dict exists $row gap] ? [dict get $row gap] : 2)}]
        }
        if {$xa ne ""} { lappend wells [list $kind $xa $ybot $xb $ytop] }
    }
    # fixed pins (boundary): {net layer i j}
    foreach p [dict get $spec pins] {
        lassign $p net lay i j
        dict lappend netpins $net [list $i $j [expr {$lay eq "m2" ? 1 : 0}]]
    }
    # blocked nodes {i j l} (the caller's own wires pass there)
    if {[dict exists $spec block]} {
        foreach b [dict get $spec block] { lassign $b i j l; set occ([key $i $j $l]) "#blocked" }
    }
    # pins and blocked nodes are hard obstacles; the nets are routed again and again, each node's
    # price rising with its history of over-use, until no node carries two nets
    variable pin; variable use; variable hist
    array unset pin; array unset use; array unset hist
    foreach {k v} [array get occ] { set pin($k) $v }
    foreach ko $keepout { lassign $ko i j l; set pin([key $i $j $l]) "#keepout" }
    dict for {net ps} $netpins {
        foreach p $ps { lassign $p i j l; set pin([key $i $j $l]) $net }
    }
    # a fixed pin on the grid's edge also owns its inward neighbour on its layer (its only way in)
    foreach p [dict get $spec pins] {
        lassign $p net lay i j
        set l [expr {$lay eq "m2" ? 1 : 0}]
        set a $i; set b $j
        if {$i == 0} { set a 1 } elseif {$i == $nx-1} { set a [expr {$nx-2}] } elseif {$j == 0} { set b 1 } elseif {$j == $ny-1} { set b [expr {$ny-2}] } else continue
        set k [key $a $b $l]
        if {![info exists pin($k)]} { set pin($k) $net }
    }
    set nets0 {}
    dict for {net ps} $netpins { lappend nets0 [list $net [lsort -unique $ps]] }
    # a few seeds of the pass order, 120 passes each
    foreach seed {11 23 37 41 53 67 71 83 97 101} {
        set nets $nets0
        array unset use; array unset hist
        expr {srand($seed)}
        set pfac 0.5
        set route [dict create]
        for {set it 0} {$it < 120} {incr it} {
            # a fresh net order every pass breaks ties that would otherwise repeat
            if {$it > 0} {
                set sh {}
                foreach x $nets { lappend sh [list [expr {rand()}] $x] }
                set nets [lmap x [lsort -real -index 0 $sh] {lindex $x 1}]
            }
            foreach np $nets {
                lassign $np net ps
                if {[dict exists $route $net]} {
                    foreach sg [dict get $route $net] {
                        foreach k $sg { if {[info exists use($k)]} { set use($k) [lsearch -all -inline -not -exact $use($k) $net] } }
                    }
                }
                set sg [route_net $net $ps $pfac]
                dict set route $net $sg
                foreach x $sg { foreach k $x { if {![info exists use($k)] || $net ni $use($k)} { lappend use($k) $net } } }
            }
            set over 0
            foreach k [array names use] {
                if {[llength $use($k)] > 1} {
                    incr over
                    set hist($k) [expr {([info exists hist($k)] ? $hist($k) : 0) + 2}]
                }
            }
            if {$over == 0} break
            set pfac [expr {min($pfac * 1.3, 1000.0)}]
        }
        if {$over == 0} break
    }
    if {$over} { error "odtpr: leaf $name does not route ($over grid nodes still shared)" }
    set segs {}
    dict for {net sg} $route { foreach x $sg { lappend segs [list $net {*}$x] } }
    paint_segs
    # n-wells around the p rows; consecutive p rows (no n row between them) share one well
    # (autowell 0: the caller draws the wells)
    set groups {}; set cur {}; set drawn {}
    set auto [expr {!([dict exists $spec autowell] && ![dict get $spec autowell])}]
    foreach w [expr {$auto ? [lsort -real -index 2 $wells] : {}}] {
        if {[lindex $w 0] eq "p"} { lappend cur $w } else { if {[llength $cur]} { lappend groups $cur }; set cur {} }
    }
    if {[llength $cur]} { lappend groups $cur }
    foreach gr $groups {
        set xa 1e9; set ya 1e9; set xb -1e9; set yb -1e9
        foreach w $gr {
            lassign $w kind a b c d
            set xa [expr {min($xa,$a)}]; set ya [expr {min($ya,$b)}]; set xb [expr {max($xb,$c)}]; set yb [expr {max($yb,$d)}]
        }
        set xa [expr {$xa - 0.18}]; set xb [expr {$xb + 0.18}]
        if {[dict exists $spec wellx]} { lassign [dict get $spec wellx] xa xb }
        odt::rect nwell $xa [expr {$ya - 0.18}] $xb [expr {$yb + 0.18}]
        lappend drawn [list $xa [expr {$ya - 0.18}] $xb [expr {$yb + 0.18}]]
    }
    # a pin of a net with no other pin (a series node) gets a met1 pad of the minimum area
    dict for {net ps} $netpins {
        set ps [lsort -unique $ps]
        if {[llength $ps] == 1} {
            lassign [lindex $ps 0] i j l
            odt::rect m1 [expr {[x $i] - 0.145}] [expr {[y $j] - 0.145}] [expr {[x $i] + 0.145}] [expr {[y $j] + 0.145}]
        }
    }
    return [dict create wells $wells netpins $netpins nwells $drawn]
}
