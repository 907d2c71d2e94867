# blocks/filter/toplayout.tcl -- the filter top in Magic Tcl (sky130A): floor plan, placement and
# top-level routing of the blocks' own cells (issue 11).  Magic side; the tclsh side is
# blocks/filter/top.tcl.  Every coordinate comes from the blocks' drawn cells (their bounding
# boxes and port labels, read from their .mag files) and from the tap slice's geometry dict.
#
# Floor plan (the modular bar of the CCD/MOS reference, Hewes et al. Fig. 10: analog and digital
# in separate bands of one bar, the buses between them), x to the right, y up:
#
#   | left column      | 8 tap slices, abutted              | gap | right column                    |
#   |  delay line      |  MDAC arrays (analog; sum on met4) | col | amplifier (analog)  | wsel      |
#   |  (its taps ->    |  MDAC channels: rotating tap bus   |     |   sum at a strap row| fan-out   |
#   |   slice 0)       |  MDAC switch rows                  |     | (hole: memory pins, | gcarray   |
#   |  clkgen          |  weight flops + track band (dig.)  |     |  supplies, q bus)   | ctrl|core |
#   | vdd (met2) and vss (met1) rails along the bottom edge; the bottom channel over them (met3/4) |
#
#   analog above, digital below in every column.  The right column: the charge amplifier at its
#   top left (its pins face the gap column), the memory (the gcarray top cell: core, refresh
#   timer and sequencer) mirrored so its core lies right of the amplifier's width, the weight
#   selector wsel directly above the core's weight outputs (blocks/gcarray/core.tcl puts
#   w<71:0> on the core's top edge), the memory's external pins down to the tile's bottom edge.
#
# Routing (all by the rules of the layers it uses; met5 only for the memory's supply lines):
#   taps: met2 down from the line's bottom edge, via2/via3, met4 to slice 0's tap bus (ti<k>).
#   weights: the fan-out (ftop::fanout) from the memory's w pins (met2/met3/met4 triplets at
#     0.72 um) up to wsel's pins (the same layer each, spread to 1.38 um): every wire on its own
#     layer, a staircase per layer, no via.  wsel's q<8:0> and rclk run left in a channel above
#     the memory's controller (under the amplifier), down the hole to the register band, q on
#     the nine met4 wrap tracks over the band (the ring opened at slice 7) to slice 0's inputs,
#     rclk onto the slices' clk track (met3) at slice 7's right edge.
#   sum: slice 7's met4 strap at the row level with the amplifier's sum pin, via stack to met1.
#   supplies: slices through their rows' rails (vss, met1) and their vdd verticals (met2) into
#     the bottom rails; the line, the amplifier by their own wires to the rails; the memory by its
#     own met5 supply lines carried into the hole and down to the rails; wsel by met4 from its
#     left strap pair along the channel and down the hole.
#
# Needs lib/magic/magic.tcl sourced first (and blocks/tapslice/layout.tcl for ts::*).

namespace eval ftop {
    variable G
    # the bottom channel (clkgen's slot<2:0> on met4, amp az rst on met3, over the rails: above
    # the vdd rail (met2 to 1.0 um) by the via pads, under the slices' clk track)
    variable btrack [dict create slot0 1.5 slot1 2.2 slot2 2.9 amp 1.5 az 2.2 rst 2.9]
}

proc ftop::R {layers x1 y1 x2 y2} { odt::rect $layers [odt::g $x1] [odt::g $y1] [odt::g $x2] [odt::g $y2] }

proc ftop::bb {cell} {
    load $cell; select top cell
    units internal
    lassign [magic::box values] x1 y1 x2 y2
    select clear
    set g $::odt::GRID
    return [list [expr {$x1*$g}] [expr {$y1*$g}] [expr {$x2*$g}] [expr {$y2*$g}]]
}

# Port labels of a cell from its .mag (in the working directory): dict name {layer x1 y1 x2 y2} (um)
proc ftop::ports {cell} {
    set fh [open $cell.mag]; set txt [read $fh]; close $fh
    set sc 1.0
    if {[regexp {magscale (\d+) (\d+)} $txt -> a b]} { set sc [expr {double($a)/$b}] }
    set u [expr {0.01*$sc}]
    set out [dict create]
    set lines [split $txt \n]
    for {set i 0} {$i < [llength $lines] - 1} {incr i} {
        set l [lindex $lines $i]
        if {![string match "port *" [lindex $lines $i+1]]} continue
        if {[regexp {^[rf]label (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $l -> lay a b c d n]} {
            dict set out $n [list $lay [expr {$a*$u}] [expr {$b*$u}] [expr {$c*$u}] [expr {$d*$u}]]
        }
    }
    return $out
}
# centre of a port, moved to the parent by (ox, oy); mirrored (x -> ox - x) when mx is 1
proc ftop::pc {ports name ox oy {mx 0}} {
    if {![dict exists $ports $name]} { error "filter top: no port $name" }
    lassign [dict get $ports $name] l a b c d
    set x [expr {($a+$c)/2.0}]
    return [list [expr {$mx ? $ox - $x : $ox + $x}] [expr {$oy + ($b+$d)/2.0}] $l]
}
# a port's box in the parent {layer x1 y1 x2 y2}
proc ftop::pbox {ports name ox oy {mx 0}} {
    lassign [dict get $ports $name] l a b c d
    if {$mx} { return [list $l [expr {$ox - $c}] [expr {$oy + $b}] [expr {$ox - $a}] [expr {$oy + $d}]] }
    return [list $l [expr {$ox + $a}] [expr {$oy + $b}] [expr {$ox + $c}] [expr {$oy + $d}]]
}
proc ftop::short {lay} { return [dict get {metal1 m1 metal2 m2 metal3 m3 metal4 m4 metal5 m5 met1 m1 met2 m2 met3 m3 met4 m4 met5 m5} $lay] }

proc ftop::place {cell x y {orient 0}} {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [odt::iu $x] [odt::iu $y]
    select clear
}

# via3 (Magic's 0.32 via3 type: cut 0.2 + 0.06) with its met3 and met4 pads
# (met3 pad 0.4 x 0.6 along y, 0.76 x 0.32 along x (between tracks 0.65 apart): via3.5 and
# the met3 minimum area 0.24 um2)
proc ftop::via3 {x y {dir y}} {
    set x [odt::g $x]; set y [odt::g $y]
    if {$dir eq "y"} { set ex 0.2; set ey 0.3 } else { set ex 0.38; set ey 0.16 }
    R m3 [expr {$x-$ex}] [expr {$y-$ey}] [expr {$x+$ex}] [expr {$y+$ey}]
    R m4 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    R via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
# via4 with its met4 and met5 pads (met4 1.18, met5 1.6)
proc ftop::via4 {x y} {
    set x [odt::g $x]; set y [odt::g $y]
    R m4 [expr {$x-0.59}] [expr {$y-0.59}] [expr {$x+0.59}] [expr {$y+0.59}]
    R m5 [expr {$x-0.8}] [expr {$y-0.8}] [expr {$x+0.8}] [expr {$y+0.8}]
    R via4 [expr {$x-0.59}] [expr {$y-0.59}] [expr {$x+0.59}] [expr {$y+0.59}]
}
# via stack between two of m1..m4 at (x, y)
proc ftop::stack {x y a b {dir y}} {
    set x [odt::g $x]; set y [odt::g $y]
    set lv {m1 1 m2 2 m3 3 m4 4}
    set i [dict get $lv $a]; set j [dict get $lv $b]
    if {$i > $j} { lassign [list $i $j] j i }
    for {set k $i} {$k < $j} {incr k} {
        switch $k {
            1 { odt::via1 $x $y $dir }
            2 { odt::via2 $x $y $dir }
            3 { via3 $x $y $dir }
        }
    }
}
# a wire of width w (um) on layer from (x1, y1) to (x2, y2), horizontal or vertical
proc ftop::wire {layer w x1 y1 x2 y2} {
    set h [expr {$w/2.0}]
    R $layer [expr {min($x1,$x2)-$h}] [expr {min($y1,$y2)-$h}] [expr {max($x1,$x2)+$h}] [expr {max($y1,$y2)+$h}]
}
# minimum line width of a routing layer used here
proc ftop::lw {l} { return [dict get {m1 0.14 m2 0.14 m3 0.3 m4 0.3} $l] }

# ---------------------------------------------------------------- the weight fan-out
# From the memory's weight pins (met2/met3/met4, triplets 0.72 um apart on its top edge, the
# memory mirrored) to wsel's weight pins on its bottom edge (the same layers, 0.46 um apart in
# the order of the memory's pins: pin plan of blocks/filter/wsel/wsel.tcl).  Per layer the 24
# wires keep their order, so a staircase routes them without crossing: a wire runs up from its
# memory pin to its level, along it to its wsel pin's x and up to the pin.  Wires moving right
# take lower levels the further right they start, wires moving left lower levels the further
# left (a wire's level lies above every level whose vertical starts under its horizontal).
# mp, wp: dict name {layer x1 y1 x2 y2} of the memory's and wsel's w pins, in the parent.
# ybase: the lowest level (above the memory's edge); pitch 0.6.  Returns the highest level.
proc ftop::fanout {mp wp ybase ywsel} {
    set P 0.6
    set top $ybase
    foreach lay {metal2 metal3 metal4} {
        set L [short $lay]; set w [lw $L]
        set wires {}
        dict for {n b} $mp {
            if {[lindex $b 0] ne $lay} continue
            if {![dict exists $wp $n]} { error "filter top: wsel has no pin $n" }
            lassign $b - a0 b0 c0 d0
            lassign [dict get $wp $n] lw_ a1 b1 c1 d1
            if {$lw_ ne $lay} { error "filter top: $n is on $lay at the memory, on $lw_ at wsel" }
            lappend wires [list $n [expr {($a0+$c0)/2.0}] [expr {($b0+$d0)/2.0}] [expr {($a1+$c1)/2.0}] [expr {($b1+$d1)/2.0}]]
        }
        # the same order at both ends, or the staircase would cross
        set s0 [lmap x [lsort -real -index 1 $wires] {lindex $x 0}]
        set s1 [lmap x [lsort -real -index 3 $wires] {lindex $x 0}]
        if {$s0 ne $s1} { error "filter top: the $lay weight pins of wsel are not in the memory's order" }
        set right {}; set left {}; set straight {}
        foreach x $wires {
            lassign $x n xm ym xw yw
            if {$xw > $xm + 0.005} { lappend right $x } elseif {$xw < $xm - 0.005} { lappend left $x } else { lappend straight $x }
        }
        set lv [dict create]
        set k 0
        foreach x [lsort -real -decreasing -index 1 $right] { dict set lv [lindex $x 0] $k; incr k }
        set k 0
        foreach x [lsort -real -increasing -index 1 $left] { dict set lv [lindex $x 0] $k; incr k }
        foreach x $wires {
            lassign $x n xm ym xw yw
            set xm [odt::g $xm]; set xw [odt::g $xw]
            if {[dict exists $lv $n]} {
                set y [odt::g [expr {$ybase + [dict get $lv $n]*$P}]]
                set top [expr {max($top, $y)}]
                wire $L $w $xm $ym $xm $y
                wire $L $w $xm $y $xw $y
                wire $L $w $xw $y $xw $yw
            } else {
                wire $L $w $xm $ym $xm $yw
            }
        }
    }
    return $top
}

# ---------------------------------------------------------------- the control channel
# wsel's control pins (bottom edge, left end; met2, 0.92 um apart) -> horizontal tracks going
# left to the hole.  Planar: the pins, left to right, take tracks from the top down, alternately
# on met2 and met4 (a met4 wire goes up a via stack at its own track's corner, where no track
# above it passes: those end further left); met3 stays out of the channel (the amplifier's and
# the refresh timer's MIM capacitors lie 1.34 um or less from it: capm.11).  names: the pins left
# to right; ytop: the top track; xend: dict name x where each track ends on the left (the further
# left, the higher the track).  Returns dict name {layer y}.
proc ftop::ctrl_channel {wp names ytop xend} {
    set out [dict create]
    # a met4 wire changes layer right under wsel's edge, above every track (its met2/met3 pads
    # would sit too close to the tracks just under a corner); nothing of ours but the pin's own
    # layer enters wsel's outline (its routing reaches the pins from inside)
    set yv 1e9
    foreach n $names { set yv [expr {min($yv, [lindex [dict get $wp $n] 2])}] }
    set yv [odt::g [expr {$yv - 0.4}]]
    set i 0
    foreach n $names {
        lassign [dict get $wp $n] lay a b c d
        set x [odt::g [expr {($a+$c)/2.0}]]
        set y [odt::g [expr {$ytop - 0.3*$i}]]
        set yp [expr {($b+$d)/2.0}]
        if {$i % 2 == 0} {
            wire m2 0.14 $x $yp $x $y
            wire m2 0.14 [dict get $xend $n] $y $x $y
            dict set out $n [list m2 $y]
        } else {
            wire m2 0.14 $x $yp $x $yv
            stack $x $yv m2 m4 x
            wire m4 0.3 $x $yv $x $y
            wire m4 0.3 [dict get $xend $n] $y $x $y
            dict set out $n [list m4 $y]
        }
        incr i
    }
    return $out
}

# The top.  p: dict with
#   slice_geom (the tap slice's geometry dict), nslice, cells {slice line amp mem wsel},
#   mdac_py, clk (1: clkgen placed, else its signals are pins), slice_cells (faults)
proc ftop::draw {p {name filter_top}} {
    variable G
    set sg [dict get $p slice_geom]
    set ns [dict get $p nslice]
    lassign [dict get $p cells] cs cl ca cm cw cc
    set clk [expr {[dict exists $p clk] && [dict get $p clk]}]
    set W [dict get $sg w]
    set xL [dict get $sg xL]; set yB0 [dict get $sg yB0]
    lassign [bb $cs] sx0 sy0 sx1 sy1
    lassign [bb $cl] lx0 ly0 lx1 ly1
    lassign [bb $ca] ax0 ay0 ax1 ay1
    lassign [bb $cm] mx0 my0 mx1 my1
    lassign [bb $cw] wx0 wy0 wx1 wy1
    set pl [ports $cl]; set pa [ports $ca]; set pm [ports $cm]; set pw [ports $cw]
    set tr [dict get $sg tr]
    set md [dict get $sg mdac]
    set py [dict get $p mdac_py]
    set tys [dict get $sg tys]
    # ---- bottom rails: vdd (met2) 0 .. 1, vss (met1) 1.3 .. slices' row-0 VGND rail top
    set yvdd0 0.0; set yvdd1 1.0
    set yvss0 1.3
    set OY [odt::g [expr {$yvss0 + 1.0 + 0.24 - $yB0}]]
    set yvss1 [expr {$OY + $yB0 + 0.24}]
    set yvddm [expr {($yvdd0+$yvdd1)/2.0}]; set yvssm [expr {($yvss0+$yvss1)/2.0}]
    # ---- left column
    if {!$clk} {
        # the line above the slices' tap bus, its pins on the left edge
        set LX 1.5
        # (the line's capacitors 1.34 um from the tap stacks' met3: capm.11)
        set LY [odt::g [expr {$OY + [lindex $tys end] + 2.2 - $ly0}]]
        set OX [odt::g [expr {$LX + ($lx1 - $lx0) + 1.5 - $xL}]]
    } else {
        # clkgen mirrored (its level shifters at the left edge, clkdig's pins facing the
        # slices) on the rails; the line above it, right-aligned; between clkgen and slice 0 the
        # channel: clk, rst_n (to the bottom edge), slot<2:0> amp az rst (to the bottom
        # channel), p1 p2 (to the band), the taps (to the tap bus); at the left edge the bundle of
        # the sampling clocks s<7:0>, sin (up past the line to its top edge)
        lassign [bb $cc] cx0 cy0 cx1 cy1
        set pk [ports $cc]
        set CXo [odt::g [expr {6.5 + $cx1}]]
        set CY [odt::g [expr {$yvss1 + 0.6 - $cy0}]]
        set xcr [expr {$CXo - $cx0}]
        set xc0 [odt::g [expr {$xcr + 0.6}]]
        set LX [odt::g [expr {$xcr - ($lx1 - $lx0)}]]
        set LY [odt::g [expr {$CY + $cy1 + 1.0 - $ly0}]]
        set OX [odt::g [expr {$xc0 + 14.8 - $xL}]]
    }
    set X0 [expr {$OX + $xL}]
    set XR8 [expr {$X0 + $ns*$W}]
    # ---- the gap column and the right column
    # gap column (x from XR8): spare-track comb 0.6, vref 1.3, the amplifier's signals 2.0 +
    # 0.6 k, its supplies 5.8 / 6.4, the sum stack at GX - 0.6
    set GX [expr {$XR8 + 7.5}]
    # the amplifier at the highest strap row of the slices (its bottom then clears the memory
    # and the channel above it)
    lassign [pc $pa sum 0 0] - ysum
    set nrow [expr {[llength [dict get $md yv]] - 2}]
    set rsum $nrow
    set AY [odt::g [expr {$OY + $rsum*$py - $ysum}]]
    set AX [odt::g [expr {$GX - $ax0}]]
    set ybot_a [expr {$AY + $ay0}]
    # wsel right of the amplifier, above the memory's core; the memory mirrored (its core at the
    # right), its core's weight pins centred under wsel's weight pins
    set WX [odt::g [expr {$AX + $ax1 + 1.0 - $wx0}]]
    set wn {}; set mn {}
    dict for {n b} $pw { if {[string match {w\[*\]} $n]} { lappend wn [expr {([lindex $b 1] + [lindex $b 3])/2.0}] } }
    dict for {n b} $pm { if {[string match {w<*>} $n]} { lappend mn [expr {([lindex $b 1] + [lindex $b 3])/2.0}] } }
    if {[llength $wn] != 72 || [llength $mn] != 72} { error "filter top: 72 weight pins expected at wsel ([llength $wn]) and the memory ([llength $mn])" }
    set cwc [expr {([tcl::mathfunc::min {*}$wn] + [tcl::mathfunc::max {*}$wn])/2.0}]
    set cmc [expr {([tcl::mathfunc::min {*}$mn] + [tcl::mathfunc::max {*}$mn])/2.0}]
    # mirrored memory: its (0,0) at MXo, x_tile = MXo - x_cell
    set MXo [odt::g [expr {$WX + $cwc + $cmc}]]
    set MY [odt::g [expr {0.1 - $my0}]]
    set Lm [expr {$MXo - $mx1}]
    set Rm [expr {$MXo - $mx0}]
    set gtop [expr {$MY + $my1}]
    if {$Lm < $GX + 20} { error "filter top: the memory ([format %.1f $Lm]) reaches into the gap column" }
    # the core's top edge (its weight pins' level) and the fan-out levels above it
    set ycore 0
    dict for {n b} $pm { if {[string match {w<*>} $n]} { set ycore [expr {max($ycore, [lindex $b 4])}] } }
    set ybase [odt::g [expr {$MY + $ycore + 2.3}]]
    # the control channel's top track just under the amplifier; wsel's pins above it
    set ych1 [odt::g [expr {$ybot_a - 0.45}]]
    set WY [odt::g [expr {max($ybase + 11*0.6 + 0.45, $ych1 + 0.8) - $wy0}]]
    set YT [odt::g [expr {max($OY + $sy1, $AY + $ay1, $WY + $wy1, $clk ? $LY + $ly1 + 6.8 : 0) + 1.0}]]
    set XT [odt::g [expr {max($Rm, $WX + $wx1) + 0.5}]]
    # ---- cells
    odt::newcell $name
    odt::init
    for {set k 0} {$k < $ns} {incr k} {
        set c $cs
        if {[dict exists $p slice_cells]} { set c [lindex [dict get $p slice_cells] $k] }
        place $c [expr {$OX + $k*$W}] $OY
    }
    place $cl [expr {$LX - $lx0}] $LY
    place $ca $AX $AY
    place $cm $MXo $MY h
    place $cw $WX $WY
    if {$clk} { place $cc $CXo $CY h }
    load $name
    # ---- bottom rails (drawn at the end, up to the memory's supply drops in the hole); vss on
    # met1 reaches down over the vdd rail (the tile's met1 density, 35 % by the kit's check)
    R m2 0 $yvdd0 1.0 $yvdd1
    R m1 0 $yvdd0 1.0 $yvss1
    odt::pin vdd met2 0 $yvdd0 0.4 $yvdd1 inout power
    odt::pin vss met1 0 $yvss0 0.4 $yvss1 inout ground
    # slices' vdd verticals down to the vdd rail (from their lowest VPWR rail)
    set rows [dict get $sg rows]
    set yvp 1e9
    foreach rw $rows {
        set sgn [expr {[dict get $rw flip] ? -1 : 1}]
        set yvp [expr {min($yvp, [dict get $rw y0] + $sgn*2.72)}]
    }
    for {set k 0} {$k < $ns} {incr k} {
        set x [expr {$OX + $k*$W + [dict get $sg xvdd]}]
        R m2 [expr {$x-0.13}] $yvddm [expr {$x+0.13}] [expr {$OY + $yvp}]
    }
    # ---- taps: line bottom edge -> slice 0's tap bus (met4); with clkgen through the channel
    set lox [expr {$LX - $lx0}]
    for {set k 0} {$k < [llength $tys]} {incr k} {
        lassign [pc $pl tap$k $lox $LY] x y
        set yt [expr {$OY + [lindex $tys $k]}]
        if {$clk} {
            # down into clkgen's empty corner above clkdig, met3 to the channel, met2 down
            set yk [odt::g [expr {$CY + 50.4 + 0.7*$k}]]
            set xt [odt::g [expr {$xc0 + 6.8 + 0.8*$k}]]
            R m2 [expr {$x-0.07}] $yk [expr {$x+0.07}] [expr {$LY + $ly0 + 0.3}]
            odt::via2 [odt::g $x] $yk y
            R m3 $x [expr {$yk-0.15}] $xt [expr {$yk+0.15}]
            odt::via2 $xt $yk y
            set x $xt
            R m2 [expr {$x-0.07}] $yt [expr {$x+0.07}] $yk
        } else {
            R m2 [expr {$x-0.13}] $yt [expr {$x+0.13}] [expr {$LY + $ly0 + 0.3}]
        }
        stack $x $yt m2 m4
        R m4 $x [expr {$yt-0.15}] [expr {$X0 + 0.3}] [expr {$yt+0.15}]
    }
    # ---- line: s0..s7, sin up to the top edge (without clkgen); vin, ibias to the left edge;
    # vdd, vss to the rails
    if {!$clk} {
        foreach n {sin s0 s1 s2 s3 s4 s5 s6 s7} {
            lassign [pc $pl $n $lox $LY] x y
            R m2 [expr {$x-0.13}] [expr {$y-0.1}] [expr {$x+0.13}] $YT
            odt::pin $n met2 [expr {$x-0.13}] [expr {$YT-0.4}] [expr {$x+0.13}] $YT input
        }
    }
    foreach n {vin ibias} {
        lassign [pc $pl $n $lox $LY] x y
        R m1 0 [expr {$y-0.15}] [expr {$x+0.1}] [expr {$y+0.15}]
        odt::pin $n met1 0 [expr {$y-0.15}] 0.4 [expr {$y+0.15}] input
    }
    lassign [pc $pl vdd $lox $LY] x y
    R m1 0.35 [expr {$y-0.15}] [expr {$x+0.1}] [expr {$y+0.15}]
    stack 0.5 $y m1 m2
    R m2 0.37 $yvddm 0.63 $y
    lassign [pc $pl vss $lox $LY] x y
    R m1 0.85 [expr {$y-0.15}] [expr {$x+0.1}] [expr {$y+0.15}]
    stack 1.0 $y m1 m2
    R m2 0.87 $yvssm 1.13 $y
    stack 1.0 $yvssm m1 m2
    # ---- slices' phase tracks to the left edge (p1, p2 pins); the ring entry: the wrap tracks
    # (met4 over the band, right above their own met3 tracks) down onto slice 0's inputs
    if {!$clk} {
        foreach n {p1 p2} {
            set y [expr {$OY + [dict get $tr $n]}]
            R m3 0 [expr {$y-0.15}] [expr {$X0 + 0.3}] [expr {$y+0.15}]
            odt::pin $n met3 0 [expr {$y-0.15}] 0.4 [expr {$y+0.15}] input
        }
    }
    set ring [lsearch -all -inline -not -regexp [dict keys $tr] {^(clk|p1|p2)$}]
    set i 0
    set xw0 [dict create]
    foreach n $ring {
        set y [expr {$OY + [dict get $tr $n]}]
        # (via3 columns staggered: the pads of neighbouring tracks 0.65 apart would be too close)
        set x [expr {$X0 - 0.8 - 0.9*($i % 2)}]
        R m3 [expr {$x - 0.3}] [expr {$y-0.15}] [expr {$X0 + 0.3}] [expr {$y+0.15}]
        via3 $x $y x
        dict set xw0 $n $x
        incr i
    }
    # ---- the tap bus's spare tracks: every track that leaves slice 7 on the right carries no tap
    # (each tap dropped at its slice); they are tied to vss here (a met4 comb to slice 7's vss
    # rail), so no track of the bus floats next to the arrays and the sum node
    set ypt [expr {$OY + [dict get $md ypt]}]
    set xb [expr {$XR8 + 0.6}]
    for {set i 0} {$i < [llength $tys] - 1} {incr i} {
        set y [expr {$OY + [lindex $tys $i]}]
        R m4 [expr {$XR8 - 0.3}] [expr {$y-0.15}] $xb [expr {$y+0.15}]
    }
    R m4 [expr {$xb-0.15}] $ypt [expr {$xb+0.15}] [expr {$OY + [lindex $tys end-1] + 0.15}]
    R m2 [expr {$XR8 - 0.3}] [expr {$ypt-0.2}] [expr {$xb+0.2}] [expr {$ypt+0.2}]
    stack $xb $ypt m2 m4
    # ---- vref: slice 7's vref bus (met2, right edge) -> met3 up to the top edge
    set yvr [expr {$OY + [dict get $md ty vref]}]
    set xv [expr {$XR8 + 1.3}]
    R m2 [expr {$XR8 - 0.3}] [expr {$yvr-0.1}] [expr {$xv + 0.1}] [expr {$yvr+0.1}]
    stack $xv $yvr m2 m3
    R m3 [expr {$xv-0.15}] $yvr [expr {$xv+0.15}] $YT
    odt::pin vref met3 [expr {$xv-0.15}] [expr {$YT-0.4}] [expr {$xv+0.15}] $YT input
    # ---- sum: slice 7's strap at row rsum -> the amplifier's sum pin
    set ys [expr {$OY + $rsum*$py}]
    set xs [expr {$GX - 0.6}]
    R m4 [expr {$XR8 - 0.3}] [expr {$ys-0.2}] $xs [expr {$ys+0.2}]
    stack $xs $ys m1 m4
    lassign [pc $pa sum $AX $AY] x y
    R m1 $xs [expr {$y-0.15}] [expr {$x+0.1}] [expr {$y+0.15}]
    # ---- amplifier signals: met1 to the gap column, met2 up to the top edge (az also to wsel);
    # with clkgen rst az amp come from the bottom channel instead
    set k 0
    set xaz ""
    set xamp [dict create]
    foreach n {out vcm vref rst az amp} {
        lassign [pc $pa $n $AX $AY] x y
        set xk [expr {$XR8 + 2.0 + 0.6*$k}]
        R m1 [expr {$xk-0.1}] [expr {$y-0.15}] [expr {$x+0.1}] [expr {$y+0.15}]
        stack $xk $y m1 m2
        set tn [expr {$n eq "vref" ? "avref" : $n}]
        if {$n eq "az"} { set xaz $xk; set yaz $y }
        dict set xamp $n [list $xk $y]
        if {!$clk || $n in {out vcm vref}} {
            R m2 [expr {$xk-0.13}] $y [expr {$xk+0.13}] $YT
            odt::pin $tn met2 [expr {$xk-0.13}] [expr {$YT-0.4}] [expr {$xk+0.13}] $YT [expr {$n eq "out" ? "output" : "input"}]
        }
        incr k
    }
    # amplifier vdd, vss: met1 to the gap column, met2 down to the rails
    set xad [expr {$XR8 + 5.8}]; set xas [expr {$XR8 + 6.4}]
    lassign [pc $pa vdd $AX $AY] x y
    R m1 [expr {$xad-0.1}] [expr {$y-0.15}] [expr {$x+0.1}] [expr {$y+0.15}]
    stack $xad $y m1 m2
    R m2 [expr {$xad-0.13}] $yvddm [expr {$xad+0.13}] $y
    lassign [pc $pa vss $AX $AY] x y
    R m1 [expr {$xas-0.1}] [expr {$y-0.15}] [expr {$x+0.1}] [expr {$y+0.15}]
    stack $xas $y m1 m2
    R m2 [expr {$xas-0.13}] $yvssm [expr {$xas+0.13}] $y
    stack $xas $yvssm m1 m2
    # ---- the weight fan-out: memory pins -> wsel pins
    set mw [dict create]; set ww [dict create]
    dict for {n b} $pm {
        if {[regexp {^w<(\d+)>$} $n -> i]} { dict set mw "w\[$i\]" [pbox $pm $n $MXo $MY 1] }
    }
    dict for {n b} $pw {
        if {[string match {w\[*\]} $n]} { dict set ww $n [pbox $pw $n $WX $WY] }
    }
    set ftop_ [fanout $mw $ww $ybase $WY]
    # ---- the control channel: wsel's az, slot, q, rclk pins to the hole, above the memory's
    # controller and under the amplifier (ftop::ctrl_channel: planar, az's track the highest)
    set cn {az}
    foreach i {0 1 2} { lappend cn "slot\[$i\]" }
    for {set i 0} {$i < 9} {incr i} { lappend cn "q\[$i\]" }
    lappend cn rclk
    set cp [dict create]
    foreach n $cn { dict set cp $n [pbox $pw $n $WX $WY] }
    set ych0 [expr {$ych1 - 0.3*([llength $cn] - 1)}]
    if {$ych0 - 0.15 < $gtop + 0.3} { error "filter top: the control channel ([format %.2f $ych0]..[format %.2f $ych1]) does not clear the memory's top ([format %.2f $gtop])" }
    # the hole's verticals, left to right in the pins' order (each track ends at its own
    # vertical, so no vertical meets a track below it): slot<2:0> (met2, down to the bottom),
    # q<8:0> (met3, down to their wrap tracks), rclk (met3, down to the clk track)
    set xh [odt::g [expr {$GX + 1.5}]]
    set xv [dict create]
    set k 0
    foreach n [lrange $cn 1 end] { dict set xv $n [odt::g [expr {$xh + 0.9*$k}]]; incr k }
    # az: on to the amplifier's az line in the gap column: down the hole's left edge (met2) to
    # well under the amplifier, met3 across the gap column's met2 lines
    set xaz_end [odt::g [expr {$xh - 0.9}]]
    dict set xv az $xaz_end
    set chan [ctrl_channel $cp $cn $ych1 $xv]
    lassign [dict get $chan az] L y
    set yx [odt::g [expr {$ybot_a - 9.0}]]
    R m2 [expr {$xaz_end-0.07}] $yx [expr {$xaz_end+0.07}] $y
    odt::via2 $xaz_end $yx y
    R m3 [expr {$xaz - 0.15}] [expr {$yx-0.15}] $xaz_end [expr {$yx+0.15}]
    odt::via2 $xaz $yx y
    R m2 [expr {$xaz-0.13}] [expr {$yx-0.2}] [expr {$xaz+0.13}] $yaz
    # each hole vertical on its track's layer (a via at the junction would sit under the track
    # just above it)
    # q<b> -> the wrap track of ring net b0..b7, sign: down to the band, onto met4, along the
    # band to slice 0
    set qn [dict create 0 b0 1 b1 2 b2 3 b3 4 b4 5 b5 6 b6 7 b7 8 sign]
    # (in the band every vertical is met2: the wrap tracks (met4) cross them)
    set yq [expr {$OY + [dict get $tr p2] + 1.7}]
    for {set b 0} {$b < 9} {incr b} {
        lassign [dict get $chan "q\[$b\]"] L y
        set n [dict get $qn $b]
        set yt [expr {$OY + [dict get $tr $n]}]
        set x [dict get $xv "q\[$b\]"]
        set y2 $y
        if {$L eq "m4"} {
            wire m4 0.3 $x $yq $x $y
            stack $x $yq m2 m4 x
            set y2 $yq
        }
        wire m2 0.14 $x $yt $x $y2
        stack $x $yt m2 m4 x
        R m4 [dict get $xw0 $n] [expr {$yt-0.15}] $x [expr {$yt+0.15}]
    }
    # rclk -> the clk track at slice 7's right edge (met3; the track runs through every slice)
    lassign [dict get $chan rclk] L y
    set yc [expr {$OY + [dict get $tr clk]}]
    set xr [dict get $xv rclk]
    wire $L [lw $L] $xr $yc $xr $y
    stack $xr $yc $L m3 x
    R m3 [expr {$XR8 - 0.3}] [expr {$yc-0.15}] $xr [expr {$yc+0.15}]
    # slot<2:0>: met2 down the hole to just above the rails, met3 over them to the bottom edge
    set yslot 2.5
    set bend [dict create]
    # slot<2:0>: down the hole (met3 ones to met2 above the band: rclk's met3 runs under them),
    # then to the bottom edge (met3 over the rails) or to the bottom channel (clkgen)
    set yband [expr {$OY + [dict get $tr p2] + 1.0}]
    foreach i {0 1 2} {
        set n "slot\[$i\]"
        lassign [dict get $chan $n] L y
        set x [dict get $xv $n]
        if {$L eq "m4"} {
            # (met4 would cross the q wrap tracks in the band, met3 rclk's track under it)
            wire m4 0.3 $x $yband $x $y
            stack $x $yband m2 m4 x
        }
        set ytop [expr {$L eq "m4" ? $yband : $y}]
        if {$clk} {
            # from the bottom channel (met4 track, via stack)
            set yb [dict get $::ftop::btrack slot$i]
            R m2 [expr {$x-0.07}] $yb [expr {$x+0.07}] $ytop
            stack $x $yb m2 m4 x
            dict set bend slot$i $x
            continue
        }
        R m2 [expr {$x-0.07}] $yslot [expr {$x+0.07}] $ytop
        odt::via2 $x $yslot y
        R m3 [expr {$x-0.15}] 0 [expr {$x+0.15}] $yslot
        odt::pin slot$i met3 [expr {$x-0.15}] 0 [expr {$x+0.15}] 0.3 input
    }
    # ---- wsel's supplies: via4 on its left strap pair (met4; wsel has no met5), met5 down past
    # the control channel and left over the memory (above its core's met5 row lines, under the
    # amplifier) into the hole, via4/via3, met3 down to the rails (the channel's met4 tracks
    # cross the hole above them)
    set ws [dict get $p wsel_straps]
    set xsup [odt::g [expr {$xr + 2.0}]]
    # the leftmost strap of wsel takes the higher met5 level and the left drop; the other net
    # its first strap far enough right for met5's spacing (1.6 um)
    set all {}
    dict for {net xs} $ws { foreach sx [lindex $xs 0] { lappend all [list $net $sx] } }
    set all [lsort -real -index 1 $all]
    lassign [lindex $all 0] n0 x0s
    set n1 [expr {$n0 eq "VDD" ? "VSS" : "VDD"}]
    set x1s ""
    foreach a $all { if {[lindex $a 0] eq $n1 && [lindex $a 1] >= $x0s + 3.3} { set x1s [lindex $a 1]; break } }
    if {$x1s eq ""} { error "filter top: no $n1 strap of wsel for its supply line" }
    set sty0 [lindex [dict get $ws $n0] 1]
    set k 0
    set y5 [odt::g [expr {$ych0 - 0.15 - 0.3 - 0.59}]]
    foreach net [list $n0 $n1] sx0_ [list $x0s $x1s] {
        set rail [expr {$net eq "VDD" ? "m2" : "m1"}]
        set yr [expr {$net eq "VDD" ? $yvddm : $yvssm}]
        set sx [odt::g [expr {$WX + $sx0_}]]
        set yl [odt::g [expr {$y5 - 3.2*$k}]]
        set xd [odt::g [expr {$xsup + 2.0*$k}]]
        set yv [odt::g [expr {$WY + $sty0 + 1.0}]]
        via4 $sx $yv
        R m5 [expr {$sx - 0.8}] [expr {$yl - 0.8}] [expr {$sx + 0.8}] $yv
        R m5 [expr {$xd - 0.8}] [expr {$yl - 0.8}] [expr {$sx + 0.8}] [expr {$yl + 0.8}]
        via4 $xd $yl
        via3 $xd $yl
        R m3 [expr {$xd - 0.15}] $yr [expr {$xd + 0.15}] $yl
        stack $xd $yr $rail m3
        incr k
    }
    # ---- the memory: its supply lines (met5, under its sequencer) carried into the hole and
    # down to the rails; vneg by met4 from the core's pin through the channel beside the
    # straps down to the bottom edge; its data and control pins straight down to the bottom edge
    lassign [dict get $pm vss] - vx0 - vx1 -
    set XE $vx1
    set xmd [odt::g [expr {$xsup + 5.0}]]
    foreach net {vss vdd} ym {1.6 4.8} xst {1.6 3.2} rail {m1 m2} yr [list $yvssm $yvddm] {
        set y [expr {$MY + $ym}]
        set xd [odt::g [expr {$xmd + ($net eq "vdd" ? 2.0 : 0.0)}]]
        R m5 [expr {$xd - 0.8}] [expr {$y - 0.8}] [expr {$MXo - ($XE + $xst)}] [expr {$y + 0.8}]
        via4 $xd $y
        if {$net eq "vss"} {
            stack $xd $y m1 m4
        } else {
            R m4 [expr {$xd-0.3}] [expr {$yr-0.3}] [expr {$xd+0.3}] $y
            stack $xd $yr m2 m4
        }
    }
    set xrail [expr {$xmd + 3.5}]
    set xneg [odt::g [expr {$MXo - ($XE + 4.3)}]]
    lassign [pc $pm vneg $MXo $MY 1] xp yp
    R m4 $xneg [expr {$yp - 0.15}] [expr {$xp + 0.15}] [expr {$yp + 0.15}]
    R m4 [expr {$xneg - 0.15}] 0 [expr {$xneg + 0.15}] [expr {$yp + 0.15}]
    odt::pin vneg met4 [expr {$xneg - 0.15}] 0 [expr {$xneg + 0.15}] 0.3 inout power
    # ext_* (met3 on the sequencer's outer edge, now the memory's left edge): met3 left to their
    # verticals, met2 down to the bottom edge
    set ext {}
    dict for {n b} $pm { if {[string match ext_* $n] && [lindex $b 0] eq "metal3"} { lappend ext [list $n [lindex $b 2]] } }
    set ext [lmap x [lsort -real -index 1 $ext] {lindex $x 0}]
    set xe0 [odt::g [expr {$xrail + 1.0}]]
    set k 0
    foreach n $ext {
        lassign [pbox $pm $n $MXo $MY 1] - a b c d
        set y [odt::g [expr {($b+$d)/2.0}]]
        set x [odt::g [expr {$xe0 + 0.6*$k}]]
        R m3 [expr {$x - 0.15}] [expr {$y-0.15}] [expr {$a + 0.3}] [expr {$y+0.15}]
        odt::via2 $x $y y
        R m2 [expr {$x-0.07}] 0 [expr {$x+0.07}] $y
        odt::pin $n met2 [expr {$x-0.07}] 0 [expr {$x+0.07}] 0.3 input
        incr k
    }
    if {$xe0 + 0.6*$k > $Lm - 0.5} { error "filter top: the memory's pins do not fit the hole" }
    dict for {n b} $pm {
        if {![regexp {^(din|dout)<\d+>$|^ext_ack$|^ext_busy$} $n]} continue
        lassign [pbox $pm $n $MXo $MY 1] lay a b c d
        if {$lay ne "metal2"} { error "filter top: the memory's $n is on $lay" }
        R m2 $a 0 $c $d
        odt::pin $n met2 $a 0 $c 0.3 [expr {[string match din* $n] ? "input" : "output"}]
    }
    # ---- rails over the whole left part, up to the memory's supply drops
    R m2 0 $yvdd0 $xrail $yvdd1
    R m1 0 $yvdd0 $xrail $yvss1
    # ---- clkgen: its supplies, pins, outputs (the left column's channel, the bottom channel)
    if {$clk} {
        set cpc {apply {{pk n CXo CY} { lassign [dict get $pk $n] l a b c d; list [expr {$CXo - ($a+$c)/2.0}] [expr {$CY + ($b+$d)/2.0}] }}}
        # supplies: a vss and a vdd stripe of clkdig (met4, full height) down to the rails
        lassign [dict get $p clk_stripes] vsx vdx
        set x [odt::g [expr {$CXo - $vsx}]]
        R m4 [expr {$x-0.3}] $yvssm [expr {$x+0.3}] [expr {$CY + 1.0}]
        stack $x $yvssm m1 m4
        set x [odt::g [expr {$CXo - $vdx}]]
        R m4 [expr {$x-0.3}] $yvddm [expr {$x+0.3}] [expr {$CY + 1.0}]
        stack $x $yvddm m2 m4
        # vboost: met2 down under clkgen, met3 over the rails to the bottom edge
        lassign [{*}$cpc $pk vboost $CXo $CY] x y
        set x [odt::g $x]
        R m2 [expr {$x-0.07}] 2.6 [expr {$x+0.07}] $y
        odt::via2 $x 2.6 y
        R m3 [expr {$x-0.15}] 0 [expr {$x+0.15}] 2.6
        odt::pin vboost met3 [expr {$x-0.15}] 0 [expr {$x+0.15}] 0.3 inout power
        # clk, rst_n: met3 from clkgen's edge into the channel, met2 down, met3 to the bottom edge
        foreach n {clk rst_n} xv [list $xc0 [expr {$xc0 + 0.9}]] {
            lassign [dict get $pk $n] l a b c d
            set y [odt::g [expr {$CY + ($b+$d)/2.0}]]
            set xv [odt::g $xv]
            R m3 [expr {$CXo - $c + 0.1}] [expr {$y-0.15}] [expr {$xv+0.15}] [expr {$y+0.15}]
            odt::via2 $xv $y y
            R m2 [expr {$xv-0.07}] 2.5 [expr {$xv+0.07}] $y
            odt::via2 $xv 2.5 y
            R m3 [expr {$xv-0.15}] 0 [expr {$xv+0.15}] 2.5
            odt::pin $n met3 [expr {$xv-0.15}] 0 [expr {$xv+0.15}] 0.3 input
        }
        # the digital outputs: up from clkdig's top edge to their levels (the rightmost pin the
        # lowest), met3 right to their channel verticals (in the same order), met2 down
        set dn {slot0 slot1 slot2 amp az rst p1 p2}
        set i 0
        foreach n $dn {
            lassign [{*}$cpc $pk $n $CXo $CY] x y
            set x [odt::g $x]
            set yl [odt::g [expr {$CY + 44.4 + 0.7*$i}]]
            set xv [odt::g [expr {$xc0 + 1.8 + 0.6*$i}]]
            R m2 [expr {$x-0.07}] [expr {$y-0.1}] [expr {$x+0.07}] $yl
            odt::via2 $x $yl y
            R m3 $x [expr {$yl-0.15}] $xv [expr {$yl+0.15}]
            odt::via2 $xv $yl y
            if {$n in {p1 p2}} {
                set yt [expr {$OY + [dict get $tr $n]}]
                R m2 [expr {$xv-0.07}] $yt [expr {$xv+0.07}] $yl
                odt::via2 $xv $yt y
                R m3 $xv [expr {$yt-0.15}] [expr {$X0 + 0.3}] [expr {$yt+0.15}]
            } else {
                set yb [dict get $::ftop::btrack $n]
                R m2 [expr {$xv-0.07}] $yb [expr {$xv+0.07}] $yl
                if {[string match slot* $n]} {
                    stack $xv $yb m2 m4 x
                    R m4 $xv [expr {$yb-0.15}] [dict get $bend $n] [expr {$yb+0.15}]
                } else {
                    odt::via2 $xv $yb y
                    lassign [dict get $xamp $n] xk ya
                    R m3 $xv [expr {$yb-0.15}] $xk [expr {$yb+0.15}]
                    odt::via2 $xk $yb y
                    R m2 [expr {$xk-0.13}] $yb [expr {$xk+0.13}] $ya
                }
            }
            incr i
        }
        # the sampling clocks: the column's outputs (clkgen's left edge) left into the bundle
        # (s0 outermost), up past the line to levels above it (s0 highest), met3 to over their
        # pins on the line's top edge, met2 down (met2 up and down, met3 across: no crossing)
        set sn {s0 s1 s2 s3 s4 s5 s6 s7 sin}
        set i 0
        foreach n $sn {
            lassign [{*}$cpc $pk $n $CXo $CY] x y
            set xb [odt::g [expr {1.5 + 0.5*$i}]]
            set yl [odt::g [expr {$LY + $ly1 + 0.8 + 0.7*(8 - $i)}]]
            lassign [pc $pl $n $lox $LY] xp yp
            set xp [odt::g $xp]
            R m2 $xb [expr {$y-0.07}] [expr {$x+0.07}] [expr {$y+0.07}]
            R m2 [expr {$xb-0.07}] [expr {$y-0.07}] [expr {$xb+0.07}] $yl
            odt::via2 $xb $yl y
            R m3 $xb [expr {$yl-0.15}] $xp [expr {$yl+0.15}]
            odt::via2 $xp $yl y
            R m2 [expr {$xp-0.07}] [expr {$yp-0.1}] [expr {$xp+0.07}] $yl
            incr i
        }
    }
    set G [dict create XT $XT YT $YT OX $OX OY $OY X0 $X0 XR8 $XR8 LX $LX LY $LY GX $GX AX $AX AY $AY \
        MXo $MXo MY $MY Lm $Lm Rm $Rm WX $WX WY $WY rsum $rsum ych [list $ych0 $ych1] fan_top $ftop_ \
        bb_slice [list $sx0 $sy0 $sx1 $sy1] bb_line [list $lx0 $ly0 $lx1 $ly1] bb_amp [list $ax0 $ay0 $ax1 $ay1] \
        bb_mem [list $mx0 $my0 $mx1 $my1] bb_wsel [list $wx0 $wy0 $wx1 $wy1] \
        hole [list $GX 0 $Lm $ybot_a] fanout [list [expr {$WX + $wx0}] [expr {$MY + $ycore}] [expr {$WX + $wx1}] [expr {$WY + $wy0}]]]
    if {$clk} { dict set G bb_clk [list $cx0 $cy0 $cx1 $cy1]; dict set G clk [list $CXo $CY] }
    property FIXED_BBOX "0 0 [odt::iu $XT] [odt::iu $YT]"
    save $name
    return $G
}
