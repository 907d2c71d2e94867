# blocks/tapslice/layout.tcl -- the tap slice in Magic Tcl (sky130A): one MDAC (blocks/mdac,
# drawn by mdac::draw from its sizes) over a two-row register of sky130_fd_sc_hd__dfxtp_1 flops
# (instanced by reference: the one kit-cell exception), the slice's share of the rotating weight
# ring, and the slice's share of the rotating tap bus.  Eight slices abut left to right.
#
# Why a register per slice: the delay line is a rotating bank (docs/hand-analysis.md sec. 7, D0
# d): the samples stay in their slots and the weights rotate, MDAC k applying w_((n-k) mod 8) in
# period n.  The nine weight bits of a slice (b0..b7, sign) are flops whose D comes from the
# previous slice's Q: the eight slices' registers form nine 8-stage rings; one clock per sample
# period (clk) moves every weight one slice on.  The ring is loaded through slice 0's inputs
# (wi*), at the top's ring entry (filter top: the load multiplexer in the digital band).
#
# Rotating tap bus: eight met4 tracks t0..t7 in the MDAC's channel (under the array's bottom
# dummy row, over the channel's met2 buses, where no met4 is drawn); in every slice track 0 drops
# to the MDAC's vin bus and tracks 1..7 step down one position (a planar staircase at the right
# edge), so identical slices abutted give slice k the tap that entered slice 0 on track k.
#
# All coordinates come from the MDAC's drawn geometry (mdac::draw's returned dict, its bounding
# box) and from the kit cell's own .mag (pins, size), never typed in: see ts::stdcell.
#
# Register band under the MDAC (y grows upward):
#   row B (flipped: VPWR at the bottom edge, VGND at its top) | row A (normal: VGND shared, VPWR
#   on top) | the rest of the track band | the MDAC pins' via row | the MDAC.
#   Tracks (met3, one per net, pitch PT) over the rows: the nine ring nets (D part from the left
#   edge to the flop's D, Q part from the flop's Q / the MDAC pin to the right edge: the same
#   track, so the next slice's D part abuts it), clk, p1, p2 (whole width).  Verticals on met2:
#   from each flop pin (mcon, met1 pad, via1) up to its track (via2), and from each MDAC pin
#   (its met1 line drawn down below the MDAC, via1) down to its track.
#   Supplies: MDAC met2 rails drawn out to the slice's left edge (abut); rows' VPWR joined to
#   the MDAC's vdd rail by a met2 vertical, VGND to its vss rail by a met1 vertical between two
#   tap columns of the MDAC (right of the rows).
#
# Needs lib/magic/magic.tcl and blocks/mdac/layout.tcl sourced first.

namespace eval ts {
    variable G          ;# geometry of the last drawing (faults, reports)
    variable PT 0.65    ;# met3 track pitch: 0.30 line + 0.30 space, via2 pads 0.33
}

proc ts::R {layers x1 y1 x2 y2} { odt::rect $layers [odt::g $x1] [odt::g $y1] [odt::g $x2] [odt::g $y2] }

# Bounding box (um) of a cell: x1 y1 x2 y2
proc ts::bb {cell} {
    load $cell; select top cell
    units internal
    lassign [magic::box values] x1 y1 x2 y2
    select clear
    set g $::odt::GRID
    return [list [expr {$x1*$g}] [expr {$y1*$g}] [expr {$x2*$g}] [expr {$y2*$g}]]
}

# A kit standard cell read from its own .mag: width, height (FIXED_BBOX) and the centre of each
# locali pin label (um).  Returns dict w h pins {NAME {x y} ...}
proc ts::stdcell {name} {
    set f [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag $name.mag]
    set fh [open $f]; set txt [read $fh]; close $fh
    set sc 1.0
    if {[regexp {magscale (\d+) (\d+)} $txt -> a b]} { set sc [expr {double($a)/$b}] }
    set u [expr {0.01*$sc}]     ;# lambda 0.01 um at magscale 1 1
    if {![regexp {FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $txt -> x1 y1 x2 y2]} { error "no FIXED_BBOX in $f" }
    set pins [dict create]
    foreach line [split $txt \n] {
        if {[regexp {^flabel locali s (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> a b c d n]} {
            dict set pins $n [list [expr {($a+$c)/2.0*$u}] [expr {($b+$d)/2.0*$u}]]
        }
    }
    # the cell's n-well (its y range, and how far it reaches past the cell's sides)
    set nw {}; set nwx 0
    if {[regexp {<< nwell >>\nrect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $txt -> a b c d]} {
        set nw [list [expr {$b*$u}] [expr {$d*$u}]]; set nwx [expr {-$a*$u}]
    }
    return [dict create w [expr {($x2-$x1)*$u}] h [expr {($y2-$y1)*$u}] pins $pins nwell $nw nwx $nwx]
}

# pin access on a std cell's li pin: mcon (met1 pad along x), via1; then met2 up/down to yt,
# via2 onto the met3 track.  Returns the met2 vertical {x y0 y1}.
proc ts::pinup {x y yt} {
    set x [odt::g $x]; set y [odt::g $y]
    odt::mcon $x $y x
    odt::via1 $x $y x
    R m2 [expr {$x-0.16}] [expr {min($y,$yt)}] [expr {$x+0.16}] [expr {max($y,$yt)}]
    odt::via2 $x [odt::g $yt] y
    return [list $x [expr {min($y,$yt)}] [expr {max($y,$yt)}]]
}

# The slice.  p: dict mdac (mdac::draw parameters), flop, tap (kit cell names).
proc ts::draw {p {name tapslice}} {
    variable G; variable PT
    set md [dict get $p mdac]
    # the MDAC's cell name (a faulty copy of the slice draws its own MDAC)
    set mc [expr {[dict exists $p mdac_cell] ? [dict get $p mdac_cell] : "mdac"}]
    set g [mdac::draw $md $mc]
    lassign [bb $mc] mx0 my0 mx1 my1
    set fl [stdcell [dict get $p flop]]
    set tp [stdcell [dict get $p tap]]
    set fw [dict get $fl w]; set rh [dict get $fl h]; set tw [dict get $tp w]
    set pD [dict get $fl pins D]; set pQ [dict get $fl pins Q]; set pC [dict get $fl pins CLK]
    set pins [dict get $g pins]
    set ybot [dict get $g ybot]
    set xL $mx0; set xR $mx1
    set N [dict get $md bits]
    # ring nets: b0..b<N-1>, sign; their MDAC pin x
    set bits {}
    for {set k 0} {$k < $N} {incr k} { lappend bits [list b$k [dict get $pins b$k]] }
    lappend bits [list sign [dict get $pins sign]]
    set bits [lsort -real -index 1 $bits]
    # ---- vertical frame
    set ntr [expr {[llength $bits] + 3}]
    # (T2) the band: the tracks with the via row above them, or the rows if they are higher;
    # as many rows as the band holds (at least two)
    set htr [expr {0.6 + ($ntr - 1)*$PT + 0.65 + 0.4}]
    set nrows [expr {max(2, int(floor($htr/$rh + 1e-9)))}]
    # (the top row's VPWR rail keeps clear of the MDAC pins' via row: 0.24 + 0.14 + 0.27 + 0.4)
    set yB0 [odt::g [expr {$ybot - max($nrows*$rh + 1.05, $htr)}]]
    # row i (0 = bottom): its base, whether flipped (the top row is upright: VPWR on top), the
    # y of a cell's origin (child 0 0: the base, or the row's top for a flipped row)
    set rows {}
    for {set i 0} {$i < $nrows} {incr i} {
        set fl_ [expr {($nrows - 1 - $i) % 2}]
        set base [expr {$yB0 + $i*$rh}]
        lappend rows [dict create base $base flip $fl_ y0 [expr {$fl_ ? $base + $rh : $base}]]
    }
    # the MDAC pins' via row 0.4 below the MDAC, the tracks from 0.65 below it downward
    set yj [odt::g [expr {$ybot - 0.4}]]
    set ytop [expr {$yj - 0.65}]
    set tr [dict create]
    set i 0
    foreach n [concat clk [lreverse [lmap b $bits {lindex $b 0}]] p1 p2] {
        dict set tr $n [odt::g [expr {$ytop - ($ntr - 1 - $i)*$PT}]]
        incr i
    }
    # the MDAC pins' met2 verticals (from the via row down to the net's track)
    set cpins {}
    foreach b $bits { lappend cpins $b }
    foreach n {p1 p2} { lappend cpins [list $n [dict get $pins $n]] }
    set vert {}
    foreach c $cpins { lassign $c net xm; lappend vert [list $net $xm [dict get $tr $net] $yj] }
    # ---- placement: two rows, a tap cell first, then the flops in the order of their MDAC pins;
    # a flop goes where its D pin is at least 1 um left of its MDAC pin (its track's Q part starts
    # there) and its three pin verticals (D, Q to the ring track, CLK to clk) keep met2 spacing
    # from every vertical placed so far; else one site further right (the gap keeps the row's
    # well and rails, drawn over the whole row)
    set fy {apply {{rw y} {expr {[dict get $rw flip] ? [dict get $rw y0] - $y : [dict get $rw y0] + $y}}}}
    set clash {apply {{vs v} {
        lassign $v n x a b
        foreach u $vs {
            lassign $u n2 x2 a2 b2
            if {$n ne $n2 && abs($x - $x2) < 0.47 && $a < $b2 + 0.5 && $a2 < $b + 0.5} { if {[info exists ::ts::DEBUG]} { puts "clash $v with $u" }; return 1 }
        }
        return 0
    }}}
    set cur [dict create]; set lt [dict create]; set taps {}
    for {set i 0} {$i < $nrows} {incr i} {
        dict set cur $i [expr {$xL + $tw}]; dict set lt $i [expr {$xL + $tw}]
        lappend taps [list $i $xL]
    }
    set place {}
    foreach b $bits {
        lassign $b net xm
        set best ""
        for {set r 0} {$r < $nrows} {incr r} {
            for {set x [dict get $cur $r]} {$x + [lindex $pD 0] <= $xm - 0.65} {set x [expr {$x + $tw}]} {
                # a tap cell just left of the flop when its far side would be 14 um or more from
                # the row's last tap (latch-up rules LU.2, LU.3: 15 um)
                set nt [expr {$x + $fw - [dict get $lt $r] > 14.0}]
                if {$nt && $x - $tw < [dict get $cur $r] - 1e-6} continue
                set vs {}
                foreach {pp nn} [list $pD $net $pQ $net $pC clk] {
                    set y [{*}$fy [lindex $rows $r] [lindex $pp 1]]
                    set yt [dict get $tr $nn]
                    lappend vs [list $nn [odt::g [expr {$x + [lindex $pp 0]}]] [expr {min($y,$yt)}] [expr {max($y,$yt)}]]
                }
                set bad 0
                foreach v $vs { if {[{*}$clash $vert $v]} { set bad 1 } }
                if {!$bad} break
            }
            if {$x + [lindex $pD 0] > $xm - 0.65 || $x + $fw > $xR - 3.0} continue
            if {$best eq "" || $x < $bx} { set best $r; set bx $x; set bvs $vs; set bnt $nt }
        }
        if {$best eq ""} { error "tapslice: no register slot left of the MDAC pin $net (x $xm); placed: $place; rows end at $cur" }
        lappend place [list $net $best $bx $xm]
        lappend vert {*}$bvs
        dict set cur $best [expr {$bx + $fw}]
        if {$bnt} { lappend taps [list $best [expr {$bx - $tw}]]; dict set lt $best $bx }
    }
    # ---- cell
    odt::newcell $name
    odt::init
    box 0 0 0 0
    getcell $mc child 0 0 parent 0 0
    select clear
    # rows: tap cells at the left, then the flops
    foreach t $taps {
        lassign $t r x
        set rw [lindex $rows $r]
        getcell [dict get $p tap] [expr {[dict get $rw flip] ? "v" : 0}] child 0 0 parent [odt::iu $x] [odt::iu [dict get $rw y0]]
        select clear
    }
    foreach pl $place {
        lassign $pl net r x xm
        set rw [lindex $rows $r]
        getcell [dict get $p flop] [expr {[dict get $rw flip] ? "v" : 0}] child 0 0 parent [odt::iu $x] [odt::iu [dict get $rw y0]]
        select clear
        # pins: D, Q, CLK
        set xd [expr {$x + [lindex $pD 0]}]; set yd [{*}$fy $rw [lindex $pD 1]]
        set xq [expr {$x + [lindex $pQ 0]}]; set yq [{*}$fy $rw [lindex $pQ 1]]
        set xc [expr {$x + [lindex $pC 0]}]; set yc [{*}$fy $rw [lindex $pC 1]]
        set yt [dict get $tr $net]
        pinup $xd $yd $yt
        pinup $xq $yq $yt
        pinup $xc $yc [dict get $tr clk]
        # the ring track: D part, Q part (from the Q pin or the MDAC pin, whichever is left)
        set a [expr {min($xq, $xm)}]
        R m3 $xL [expr {$yt-0.15}] [expr {$xd+0.165}] [expr {$yt+0.15}]
        R m3 [expr {$a-0.165}] [expr {$yt-0.15}] $xR [expr {$yt+0.15}]
    }
    # MDAC pins: met1 line down to the via row, via1, met2 down to the track, via2
    foreach c $cpins {
        lassign $c net xm
        set yt [dict get $tr $net]
        R m1 [expr {$xm-0.115}] [expr {$yj-0.2}] [expr {$xm+0.115}] [expr {$ybot+0.2}]
        odt::via1 [odt::g $xm] $yj y
        R m2 [expr {$xm-0.16}] $yt [expr {$xm+0.16}] $yj
        odt::via2 [odt::g $xm] $yt y
    }
    # each row's well and rails over its whole length (gaps left between flops by the placement);
    # the rails' y: VGND and VPWR of every row
    lassign [dict get $fl nwell] nw0 nw1
    set vgnd {}; set vpwr {}
    for {set r 0} {$r < $nrows} {incr r} {
        set rw [lindex $rows $r]
        set xe [dict get $cur $r]
        set sg [expr {[dict get $rw flip] ? -1 : 1}]
        set y0 [dict get $rw y0]
        set ya [expr {$y0 + $sg*$nw0}]; set yb [expr {$y0 + $sg*$nw1}]
        R nwell [expr {$xL - [dict get $fl nwx]}] [expr {min($ya,$yb)}] [expr {$xe + [dict get $fl nwx]}] [expr {max($ya,$yb)}]
        R m1 $xL [expr {$y0-0.24}] $xe [expr {$y0+0.24}]
        R m1 $xL [expr {$y0+$sg*$rh-0.24}] $xe [expr {$y0+$sg*$rh+0.24}]
        lappend vgnd [list $y0 $xe]
        lappend vpwr [list [expr {$y0 + $sg*$rh}] $xe]
    }
    foreach n {clk p1 p2} {
        set yt [dict get $tr $n]
        R m3 $xL [expr {$yt-0.15}] $xR [expr {$yt+0.15}]
    }
    # met2 verticals of different nets must keep met2 spacing (pads 0.26 + 0.14)
    for {set i 0} {$i < [llength $vert]} {incr i} {
        for {set j [expr {$i+1}]} {$j < [llength $vert]} {incr j} {
            lassign [lindex $vert $i] n1 x1 a1 b1
            lassign [lindex $vert $j] n2 x2 a2 b2
            if {$n1 eq $n2} continue
            if {abs($x1-$x2) < 0.47 && $a1 < $b2 + 0.5 && $a2 < $b1 + 0.5} {
                error "tapslice: met2 verticals of $n1 (x $x1) and $n2 (x $x2) collide"
            }
        }
    }
    # ---- supplies
    set ypt [dict get $g ypt]; set ynt [dict get $g ynt]
    set xa [expr {-0.9 - 0.3}]
    foreach y [list $ypt $ynt] { R m2 $xL [expr {$y-0.2}] $xa [expr {$y+0.2}] }
    set xend [tcl::mathfunc::max {*}[dict values $cur]]
    set px [dict get $md px]
    # the MDAC's met1 lines that run down through its row B (every pair's gates) and its tap
    # columns: the vss vertical keeps 0.5 um from them; the vdd vertical from every met2 vertical
    set glines {}
    dict for {nm pd} [dict get $g pinfo] { lappend glines [dict get $pd g1] [dict get $pd g2] }
    set xvdd [odt::g [expr {$xend + 0.8}]]
    while {[lsearch -exact [lmap v $vert {expr {abs([lindex $v 1] - $xvdd) < 0.5}}] 1] >= 0} { set xvdd [odt::g [expr {$xvdd + 0.1}]] }
    # vss vertical (met1) midway between two tap columns of the MDAC (they sit at j*px + px)
    set j [expr {int(ceil(($xvdd + 0.6)/$px - 1.5))}]
    while 1 {
        set xvss [odt::g [expr {($j + 1.5)*$px}]]
        if {[lsearch -exact [lmap x $glines {expr {abs($x - $xvss) < 0.5}}] 1] < 0} break
        incr j
    }
    if {$xvss > $xR - 0.5} { error "tapslice: no room for the vss vertical (x $xvss)" }
    # the top row's n-well joined to the MDAC's (they would be closer than nwell.2a allows)
    set rw [lindex $rows end]
    set ytw [expr {[dict get $rw y0] + $nw1}]
    set ynw [expr {$ynt - 0.345}]
    # (over the whole slice width: the neighbours' bridges abut, so no n-well edge of one slice
    # faces the next one's across the boundary)
    if {$ynw - $ytw < 1.27} {
        R nwell [expr {$xL - [dict get $fl nwx]}] [expr {$ytw - 0.1}] $xR [expr {$ynw + 0.1}]
    }
    # rails out to the verticals: VPWR to the vdd vertical (met2), VGND past it to the vss
    # vertical (met1, which no VPWR rail reaches)
    set ylo 1e9
    foreach v $vpwr {
        lassign $v y xe
        R m1 [expr {$xe - 0.1}] [expr {$y - 0.24}] [expr {$xvdd + 0.2}] [expr {$y + 0.24}]
        odt::via1 $xvdd [odt::g $y] y
        set ylo [expr {min($ylo, $y)}]
    }
    R m2 [expr {$xvdd-0.13}] $ylo [expr {$xvdd+0.13}] [expr {$ynt+0.2}]
    set ylo 1e9
    foreach v $vgnd {
        lassign $v y xe
        R m1 [expr {$xe - 0.1}] [expr {$y - 0.24}] [expr {$xvss + 0.15}] [expr {$y + 0.24}]
        set ylo [expr {min($ylo, $y)}]
    }
    R m1 [expr {$xvss-0.15}] [expr {$ylo-0.24}] [expr {$xvss+0.15}] [expr {$ypt}]
    odt::via1 $xvss $ypt y
    # ---- rotating tap bus in the channel (met4: the channel has none; met3 would come closer
    # than capm.11 allows to the bottom dummy row's capacitors)
    set ty [dict get $g ty]
    set yvin [dict get $ty vin]
    set ttop [odt::g [expr {[lindex [dict get $g yv] 0] - 0.3}]]
    set ntap 8
    set yt0 [odt::g [expr {$ttop - ($ntap - 1)*$PT}]]
    if {$yt0 < $yvin + 0.5} { error "tapslice: the tap bus does not fit above the vin bus" }
    set x0 [odt::g [expr {$xR - 0.3 - 0.165 - ($ntap - 1)*$PT}]]
    set tys {}
    for {set i 0} {$i < $ntap} {incr i} { lappend tys [odt::g [expr {$yt0 + $i*$PT}]] }
    # track 0: to the drop (met4 down to the vin bus: via3, via2); tracks i >= 1: left part at
    # y_i, jog at x_i, right part at y_(i-1)
    R m4 $xL [expr {$yt0-0.15}] [expr {$x0+0.165}] [expr {$yt0+0.15}]
    R m4 [expr {$x0-0.165}] [expr {$yvin-0.165}] [expr {$x0+0.165}] [expr {$yt0+0.15}]
    odt::via2 $x0 $yvin y
    R m3 [expr {$x0-0.2}] [expr {$yvin-0.3}] [expr {$x0+0.2}] [expr {$yvin+0.3}]
    R via3 [expr {$x0-0.16}] [expr {$yvin-0.16}] [expr {$x0+0.16}] [expr {$yvin+0.16}]
    for {set i 1} {$i < $ntap} {incr i} {
        set xi [odt::g [expr {$x0 + $i*$PT}]]
        set yi [lindex $tys $i]; set yl [lindex $tys [expr {$i-1}]]
        R m4 $xL [expr {$yi-0.15}] [expr {$xi+0.15}] [expr {$yi+0.15}]
        R m4 [expr {$xi-0.15}] [expr {$yl-0.15}] [expr {$xi+0.15}] [expr {$yi+0.15}]
        R m4 [expr {$xi-0.15}] [expr {$yl-0.15}] $xR [expr {$yl+0.15}]
    }
    # ---- vref out to the left edge (abuts the neighbour's), sum straps out to the right edge
    set yvr [dict get $ty vref]
    R m2 $xL [expr {$yvr-0.1}] [expr {$xL + 2.0}] [expr {$yvr+0.1}]
    set xs [lsort -real [dict get $g xspan vref]]
    R m2 [expr {$xL + 1.9}] [expr {$yvr-0.1}] [expr {[lindex $xs 0]}] [expr {$yvr+0.1}]
    set yv [dict get $g yv]
    set py [dict get $md py]
    for {set r 1} {$r < [llength $yv] - 1} {incr r} {
        set Y [expr {$r*$py}]
        R m4 [expr {$xR - 1.0}] [expr {$Y - 0.2}] $xR [expr {$Y + 0.2}]
    }
    # ---- pins
    set e 0.3
    odt::pin vss met2 $xL [expr {$ypt-0.2}] [expr {$xL+$e}] [expr {$ypt+0.2}] inout ground
    odt::pin vdd met2 $xL [expr {$ynt-0.2}] [expr {$xL+$e}] [expr {$ynt+0.2}] inout power
    odt::pin vref met2 $xL [expr {$yvr-0.1}] [expr {$xL+$e}] [expr {$yvr+0.1}] input
    R m4 [dict get $g xl] $py [expr {[dict get $g xl]+0.4}] [expr {$py+0.4}]
    odt::pin sum met4 [dict get $g xl] $py [expr {[dict get $g xl]+0.4}] [expr {$py+0.4}] inout
    foreach n {clk p1 p2} {
        set yt [dict get $tr $n]
        odt::pin $n met3 $xL [expr {$yt-0.15}] [expr {$xL+$e}] [expr {$yt+0.15}] input
    }
    foreach b $bits {
        set n [lindex $b 0]; set yt [dict get $tr $n]
        set pn [expr {$n eq "sign" ? "wisg" : "wi[string range $n 1 end]"}]
        set po [expr {$n eq "sign" ? "wosg" : "wo[string range $n 1 end]"}]
        odt::pin $pn met3 $xL [expr {$yt-0.15}] [expr {$xL+$e}] [expr {$yt+0.15}] input
        odt::pin $po met3 [expr {$xR-$e}] [expr {$yt-0.15}] $xR [expr {$yt+0.15}] output
    }
    for {set i 0} {$i < $ntap} {incr i} {
        set y [lindex $tys $i]
        odt::pin ti$i met4 $xL [expr {$y-0.15}] [expr {$xL+$e}] [expr {$y+0.15}] input
    }
    # (track i-1 at the right edge is the net of ti<i>: no label of its own there)
    # the slice's pitch is the MDAC's width: fix the bounding box to it
    property FIXED_BBOX "[odt::iu $xL] [odt::iu [expr {$yB0 - 0.24}]] [odt::iu $xR] [odt::iu $my1]"
    set G [dict create xL $xL xR $xR yB0 $yB0 rows $rows taps $taps ytop $my1 ybot $ybot yj $yj tr $tr place $place \
        xvdd $xvdd xvss $xvss tys $tys x0 $x0 mdac $g w [expr {$xR - $xL}] h [expr {$my1 - $yB0 + 0.24}]]
    save $name
    return $G
}
