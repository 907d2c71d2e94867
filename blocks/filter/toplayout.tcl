# blocks/filter/toplayout.tcl -- the filter top in Magic Tcl (sky130A): floor plan, placement and
# top-level routing of the blocks' own cells (issue 11).  Magic side; the tclsh side is
# blocks/filter/top.tcl.  Every coordinate comes from the blocks' drawn cells (their bounding
# boxes and port labels, read from their .mag files) and from the tap slice's geometry dict.
#
# Floor plan (the modular bar of the CCD/MOS reference, Hewes et al. Fig. 10: analog and digital
# in separate bands of one bar, the buses between them), x to the right, y up:
#
#   | left column       | 8 tap slices, abutted                | gap | right column          |
#   | s0..s7, sin pins  |  MDAC arrays (analog; sum on met4)   | col | charge amp (analog)   |
#   | delay line strip  |  MDAC channels: rotating tap bus      |     |   sum at a strap row  |
#   |   taps -> slice 0 |  MDAC switch rows                    |     | gain-cell array core  |
#   | clkgen region     |  weight flops + track band (digital) |     |   + controller region |
#   | vdd (met2) and vss (met1) rails along the bottom edge, under everything                  |
#
#   analog above, digital below in every column: the slices' digital band (flops, clock and ring
#   tracks) faces the bottom rails and the memory; the arrays, the delay line and the amplifier
#   face each other across the top half.
#
# Routing (all by the rules of the layers it uses; met5 is not used):
#   taps: met2 down from the line's bottom edge, via2/via3, met4 to slice 0's tap bus (ti<k>).
#   ring wrap: the nine weight nets from slice 7's right edge (met3) back to slice 0's left edge,
#     on met4 right above their own met3 tracks (the register band has no met4), via3 at both ends.
#   sum: slice 7's met4 strap at the row level with the amplifier's sum pin, via stack to met1.
#   supplies: slices through their rows' rails (vss, met1) and their vdd verticals (met2) into the
#     bottom rails; the line, the amplifier and the memory by their own wires to the rails.
#   pins on the tile's edges: left (vin ibias clk p1 p2 vdd vss), top (s0..s7 sin, the
#   amplifier's signals, vref), bottom (vneg).
#
# Needs lib/magic/magic.tcl sourced first.

namespace eval ftop {
    variable G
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
# centre of a port, moved to the parent by (ox, oy)
proc ftop::pc {ports name ox oy} {
    lassign [dict get $ports $name] l a b c d
    return [list [expr {$ox + ($a+$c)/2.0}] [expr {$oy + ($b+$d)/2.0}] $l]
}

proc ftop::place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [odt::iu $x] [odt::iu $y]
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
# via stack between two of m1..m4 at (x, y)
proc ftop::stack {x y a b} {
    set x [odt::g $x]; set y [odt::g $y]
    set lv {m1 1 m2 2 m3 3 m4 4}
    set i [dict get $lv $a]; set j [dict get $lv $b]
    if {$i > $j} { lassign [list $i $j] j i }
    for {set k $i} {$k < $j} {incr k} {
        switch $k {
            1 { odt::via1 $x $y y }
            2 { odt::via2 $x $y y }
            3 { via3 $x $y }
        }
    }
}
# a wire of width w (um) on layer from (x1, y1) to (x2, y2), horizontal or vertical
proc ftop::wire {layer w x1 y1 x2 y2} {
    set h [expr {$w/2.0}]
    R $layer [expr {min($x1,$x2)-$h}] [expr {min($y1,$y2)-$h}] [expr {max($x1,$x2)+$h}] [expr {max($y1,$y2)+$h}]
}

# The top.  p: dict with
#   slice geom (the tap slice's geometry dict), nslice, cells {slice line amp mem},
#   mem_slot {w h} (the controller's region right of the core), clk_slot {w h}
proc ftop::draw {p {name filter_top}} {
    variable G
    set sg [dict get $p slice_geom]
    set ns [dict get $p nslice]
    lassign [dict get $p cells] cs cl ca cm
    set W [dict get $sg w]
    set xL [dict get $sg xL]; set yB0 [dict get $sg yB0]
    lassign [bb $cs] sx0 sy0 sx1 sy1
    lassign [bb $cl] lx0 ly0 lx1 ly1
    lassign [bb $ca] ax0 ay0 ax1 ay1
    lassign [bb $cm] mx0 my0 mx1 my1
    set pl [ports $cl]; set pa [ports $ca]; set pm [ports $cm]
    lassign [dict get $p mem_slot] msw msh
    lassign [dict get $p clk_slot] csw csh
    # ---- bottom rails: vdd (met2) 0 .. 1, vss (met1) 1.3 .. slices' row-0 VGND rail top
    set yvdd0 0.0; set yvdd1 1.0
    set yvss0 1.3
    set OY [odt::g [expr {$yvss0 + 1.0 + 0.24 - $yB0}]]
    set yvss1 [expr {$OY + $yB0 + 0.24}]
    # ---- left column: the line above the slices' tap bus, its pins on the left edge
    set tys [dict get $sg tys]
    set LX 1.5
    # (the line's capacitors 1.34 um from the tap stacks' met3: capm.11)
    set LY [odt::g [expr {$OY + [lindex $tys end] + 2.2 - $ly0}]]
    # the clock generator's region: above the ring's load selectors and their pin tracks, under
    # the line; its cell (blocks/clkgen, when there) sets the column's width and the line's height
    set rl [expr {[dict exists $p ring_load] && [dict get $p ring_load]}]
    set tr [dict get $sg tr]
    set yclk0 [expr {$yvss1 + 0.6}]
    if {$rl} { set yclk0 [expr {$OY + [dict get $sg yj] + 0.65*([llength [dict keys $tr]] - 2) + 0.6}] }
    set clk [file exists clkgen.mag]
    set cw 0
    if {$clk} {
        lassign [bb clkgen] cx0 cy0 cx1 cy1
        set cw [expr {$cx1 - $cx0}]
        set LY [odt::g [expr {max($LY, $yclk0 + ($cy1 - $cy0) + 1.0 - $ly0)}]]
    }
    set OX [odt::g [expr {$LX + max($lx1 - $lx0, $cw) + 1.5 - $xL}]]
    set X0 [expr {$OX + $xL}]
    set XR8 [expr {$X0 + $ns*$W}]
    # ---- right column: memory at the bottom, amplifier above it; the gap column between
    set GX [expr {$XR8 + 7.5}]
    set MX [odt::g [expr {$GX - $mx0}]]
    set MY [odt::g [expr {$yvss1 + 0.6 - $my0}]]
    # the amplifier: its sum pin on a strap row of the slices, its bottom (vss pin) 1.0 above the
    # memory, the lowest such row
    lassign [pc $pa sum 0 0] - ysum
    lassign [pc $pa vss 0 0] - yvs
    set md [dict get $sg mdac]
    set py [dict get $p mdac_py]
    set nrow [expr {[llength [dict get $md yv]] - 2}]
    set ybot_a [expr {$MY + $my1 + 1.0}]
    set AY ""
    for {set r 1} {$r <= $nrow} {incr r} {
        set y [expr {$OY + $r*$py}]
        set ay [expr {$y - $ysum}]
        if {$ay + min($ay0, $yvs - 0.2) >= $ybot_a} { set AY [odt::g $ay]; set rsum $r; break }
    }
    if {$AY eq ""} { error "filter top: no strap row of the slices clears the memory for the amplifier" }
    set AX [odt::g [expr {$GX - $ax0}]]
    set YT [odt::g [expr {max($OY + $sy1, $AY + $ay1) + 1.0}]]
    set XT [odt::g [expr {max($AX + $ax1, $MX + $mx1 + $msw) + 0.5}]]
    # ---- cell
    odt::newcell $name
    odt::init
    # (slice_cells: the cell of each slice when they differ, e.g. a faulty copy of one slice)
    for {set k 0} {$k < $ns} {incr k} {
        set c $cs
        if {[dict exists $p slice_cells]} { set c [lindex [dict get $p slice_cells] $k] }
        place $c [expr {$OX + $k*$W}] $OY
    }
    place $cl [expr {$LX - $lx0}] $LY
    place $cm $MX $MY
    place $ca $AX $AY
    # the memory's controller region (filled by the gcarray helper's gca::place_ctrl when the
    # controller's cells are there) and the clock generator's region: reserved here
    set ctrl [expr {[info commands ::gca::place_ctrl] ne "" && [file exists gctimer.mag] && [file exists gcseq.mag]}]
    if {$ctrl} { gca::place_ctrl $name [expr {$MX + $mx1}] $MY $msw $msh; load $name }
    if {$clk} { place clkgen [expr {$LX - $cx0}] [expr {$yclk0 - $cy0}]; load $name }
    # ---- bottom rails over the whole width
    R m2 0 $yvdd0 $XT $yvdd1
    # (vss on met1 reaches down over the vdd rail: the tile's met1 density, 35 % by the kit's check)
    R m1 0 $yvdd0 $XT $yvss1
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
        R m2 [expr {$x-0.13}] [expr {($yvdd0+$yvdd1)/2.0}] [expr {$x+0.13}] [expr {$OY + $yvp}]
    }
    # ---- taps: line bottom edge -> slice 0's tap bus (met4)
    set lox [expr {$LX - $lx0}]
    for {set k 0} {$k < [llength $tys]} {incr k} {
        lassign [pc $pl tap$k $lox $LY] x y
        set yt [expr {$OY + [lindex $tys $k]}]
        R m2 [expr {$x-0.13}] $yt [expr {$x+0.13}] [expr {$LY + $ly0 + 0.3}]
        stack $x $yt m2 m4
        R m4 $x [expr {$yt-0.15}] [expr {$X0 + 0.3}] [expr {$yt+0.15}]
    }
    # ---- line: s0..s7, sin up to the top edge; vin, ibias to the left edge; vdd, vss to the rails
    foreach n {sin s0 s1 s2 s3 s4 s5 s6 s7} {
        lassign [pc $pl $n $lox $LY] x y
        R m2 [expr {$x-0.13}] [expr {$y-0.1}] [expr {$x+0.13}] $YT
        odt::pin $n met2 [expr {$x-0.13}] [expr {$YT-0.4}] [expr {$x+0.13}] $YT input
    }
    foreach n {vin ibias} {
        lassign [pc $pl $n $lox $LY] x y
        R m1 0 [expr {$y-0.15}] [expr {$x+0.1}] [expr {$y+0.15}]
        odt::pin $n met1 0 [expr {$y-0.15}] 0.4 [expr {$y+0.15}] input
    }
    lassign [pc $pl vdd $lox $LY] x y
    R m1 0.35 [expr {$y-0.15}] [expr {$x+0.1}] [expr {$y+0.15}]
    stack 0.5 $y m1 m2
    R m2 0.37 [expr {($yvdd0+$yvdd1)/2.0}] 0.63 $y
    lassign [pc $pl vss $lox $LY] x y
    R m1 0.85 [expr {$y-0.15}] [expr {$x+0.1}] [expr {$y+0.15}]
    stack 1.0 $y m1 m2
    R m2 0.87 [expr {($yvss0+$yvss1)/2.0}] 1.13 $y
    stack 1.0 [expr {($yvss0+$yvss1)/2.0}] m1 m2
    # ---- slices' clock and phase tracks to the left edge; the ring wrap (met4)
    set tr [dict get $sg tr]
    foreach n {clk p1 p2} {
        set y [expr {$OY + [dict get $tr $n]}]
        R m3 0 [expr {$y-0.15}] [expr {$X0 + 0.3}] [expr {$y+0.15}]
        odt::pin $n met3 0 [expr {$y-0.15}] 0.4 [expr {$y+0.15}] input
    }
    # (via3 columns staggered: the pads of neighbouring tracks 0.65 apart would be too close)
    # With the ring's load selector (ring_load): the wrap ends at the selectors' A0 inputs in the
    # left column, their outputs feed slice 0 (ftop::loadmux); without it the wrap closes on
    # slice 0's inputs directly.
    if {$rl} { set lm [loadmux $p $OY $X0 $yvdd0 $yvdd1 $yvss0 $yvss1] }
    set i 0
    foreach n [dict keys $tr] {
        if {$n in {clk p1 p2}} continue
        set y [expr {$OY + [dict get $tr $n]}]
        set xw0 [expr {$X0 - 0.8 - 0.9*($i % 2)}]; set xw1 [expr {$XR8 + 0.8 + 0.9*($i % 2)}]
        if {$rl} {
            set xw0 [dict get $lm a0 $n]
        } else {
            R m3 [expr {$xw0 - 0.3}] [expr {$y-0.15}] [expr {$X0 + 0.3}] [expr {$y+0.15}]
            via3 $xw0 $y x
        }
        R m3 [expr {$XR8 - 0.3}] [expr {$y-0.15}] [expr {$xw1 + 0.3}] [expr {$y+0.15}]
        via3 $xw1 $y x
        R m4 $xw0 [expr {$y-0.15}] $xw1 [expr {$y+0.15}]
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
    # ---- amplifier signals: met1 to the gap column, met2 up to the top edge
    set k 0
    foreach n {out vcm vref rst az amp} {
        lassign [pc $pa $n $AX $AY] x y
        set xk [expr {$XR8 + 2.0 + 0.6*$k}]
        R m1 [expr {$xk-0.1}] [expr {$y-0.15}] [expr {$x+0.1}] [expr {$y+0.15}]
        stack $xk $y m1 m2
        R m2 [expr {$xk-0.13}] $y [expr {$xk+0.13}] $YT
        set tn [expr {$n eq "vref" ? "avref" : $n}]
        odt::pin $tn met2 [expr {$xk-0.13}] [expr {$YT-0.4}] [expr {$xk+0.13}] $YT [expr {$n eq "out" ? "output" : "input"}]
        incr k
    }
    # amplifier vdd, vss: met1 to the gap column, met2 down to the rails
    set xad [expr {$XR8 + 5.8}]; set xas [expr {$XR8 + 6.4}]
    lassign [pc $pa vdd $AX $AY] x y
    R m1 [expr {$xad-0.1}] [expr {$y-0.15}] [expr {$x+0.1}] [expr {$y+0.15}]
    stack $xad $y m1 m2
    R m2 [expr {$xad-0.13}] [expr {($yvdd0+$yvdd1)/2.0}] [expr {$xad+0.13}] $y
    lassign [pc $pa vss $AX $AY] x y
    R m1 [expr {$xas-0.1}] [expr {$y-0.15}] [expr {$x+0.1}] [expr {$y+0.15}]
    stack $xas $y m1 m2
    R m2 [expr {$xas-0.13}] [expr {($yvss0+$yvss1)/2.0}] [expr {$xas+0.13}] $y
    stack $xas [expr {($yvss0+$yvss1)/2.0}] m1 m2
    # ---- memory supplies and vneg: met4 stubs into the controller region, down to the rails
    set xm1 [expr {$MX + $mx1}]
    set k 0
    foreach {n to} {vss m1 vdd m2 vneg -} {
        lassign [pc $pm $n $MX $MY] x y
        set xk [expr {$xm1 + 0.8 + 1.0*$k}]
        R m4 [expr {$x - 0.15}] [expr {$y-0.15}] [expr {$xk+0.2}] [expr {$y+0.15}]
        if {$to eq "m1"} { set yb [expr {($yvss0+$yvss1)/2.0}] } elseif {$to eq "m2"} { set yb [expr {($yvdd0+$yvdd1)/2.0}] } else { set yb 0 }
        R m4 [expr {$xk-0.2}] $yb [expr {$xk+0.2}] [expr {$y+0.15}]
        if {$to ne "-"} { stack $xk $yb $to m4 } else { odt::pin vneg met4 [expr {$xk-0.2}] 0 [expr {$xk+0.2}] 0.4 inout power }
        incr k
    }
    property FIXED_BBOX "0 0 [odt::iu $XT] [odt::iu $YT]"
    set G [dict create XT $XT YT $YT OX $OX OY $OY X0 $X0 XR8 $XR8 LX $LX LY $LY MX $MX MY $MY AX $AX AY $AY \
        rsum $rsum ctrl $ctrl clk $clk ring_load $rl sel_taps [expr {$rl ? [llength [dict get $lm taps]] : 0}] \
        slot_mem [list [expr {$MX + $mx1}] $MY [expr {$MX + $mx1 + $msw}] [expr {$MY + $msh}]] \
        slot_clk [list $LX $yclk0 [expr {$X0 - 1.5}] [expr {$LY + $ly0 - 1.0}]] \
        bb_slice [list $sx0 $sy0 $sx1 $sy1] bb_line [list $lx0 $ly0 $lx1 $ly1] bb_amp [list $ax0 $ay0 $ax1 $ay1] bb_mem [list $mx0 $my0 $mx1 $my1]]
    save $name
    return $G
}

# The ring's load selector: one sky130_fd_sc_hd__mux2_1 per weight bit in the left column, in the
# slices' bottom two rows (the same rails: VGND of the lower row on the vss rail), mirrored so
# that X faces slice 0.  X -> slice 0's wi track (met3, the ring net's own track); A0 <- the ring
# wrap from slice 7 (met4 on the same track, via3/via2 down); A1 <- wl<b> and S <- ld, met2 up
# above the register band and met3 to the left edge.  Cells are placed left to right in the
# lower free row where their pin verticals keep met2 spacing from those placed before.
# Returns dict a0 {net x} (where the wrap comes down).
proc ftop::loadmux {p OY X0 yvdd0 yvdd1 yvss0 yvss1} {
    set sg [dict get $p slice_geom]
    set tr [dict get $sg tr]
    set mc [ts::stdcell sky130_fd_sc_hd__mux2_1]
    set tc [ts::stdcell sky130_fd_sc_hd__tapvpwrvgnd_1]
    set fw [dict get $mc w]; set rh [dict get $mc h]; set tw [dict get $tc w]
    # pins of the mirrored cell (x -> fw - x); the right-hand S label, the upper A1 label
    set pin {apply {{mc n} {lassign [dict get $mc pins $n] x y; list [expr {[dict get $mc w] - $x}] $y}}}
    set pX [{*}$pin $mc X]; set pA0 [{*}$pin $mc A0]; set pA1 [{*}$pin $mc A1]; set pS [{*}$pin $mc S]
    set yB0 [expr {$OY + [dict get $sg yB0]}]
    set rows [list [dict create y0 $yB0 flip 0] [dict create y0 [expr {$yB0 + 2*$rh}] flip 1]]
    set fy {apply {{rw y} {expr {[dict get $rw flip] ? [dict get $rw y0] - $y : [dict get $rw y0] + $y}}}}
    # above the band: ld, then wl<b>
    set yj [expr {$OY + [dict get $sg yj]}]
    set nets [lsearch -all -inline -not -regexp [dict keys $tr] {^(clk|p1|p2)$}]
    set yld [expr {$yj + 0.65}]
    set ya1 [dict create]; set i 1
    foreach n $nets { dict set ya1 $n [expr {$yld + 0.65*$i}]; incr i }
    set xs 3.0
    set cur [dict create 0 [expr {$xs + $tw}] 1 [expr {$xs + $tw}]]
    set lt [dict create 0 [expr {$xs + $tw}] 1 [expr {$xs + $tw}]]
    set taps [list [list 0 $xs] [list 1 $xs]]
    set vert {}
    set placed {}
    foreach n $nets {
        set yn [expr {$OY + [dict get $tr $n]}]
        set best ""
        foreach r {0 1} {
            set rw [lindex $rows $r]
            for {set x [dict get $cur $r]} {$x < $X0 - 6.0} {set x [expr {$x + $tw}]} {
                set nt [expr {$x + $fw - [dict get $lt $r] > 14.0}]
                if {$nt && $x - $tw < [dict get $cur $r] - 1e-6} continue
                set vs {}
                foreach {pp nn yt} [list $pX x_$n $yn $pA0 a0_$n $yn $pA1 wl_$n [dict get $ya1 $n] $pS ld $yld] {
                    set y [{*}$fy $rw [lindex $pp 1]]
                    lappend vs [list $nn [odt::g [expr {$x + [lindex $pp 0]}]] [expr {min($y,$yt)}] [expr {max($y,$yt)}]]
                }
                set bad 0
                foreach v $vs {
                    lassign $v n1 x1 a1 b1
                    foreach u $vert {
                        lassign $u n2 x2 a2 b2
                        if {$n1 ne $n2 && abs($x1 - $x2) < 0.455 && $a1 < $b2 + 0.5 && $a2 < $b1 + 0.5} { set bad 1 }
                    }
                }
                if {!$bad} break
            }
            if {$x >= $X0 - 6.0} continue
            if {$best eq "" || $x < $bx} { set best $r; set bx $x; set bvs $vs; set bnt $nt }
        }
        if {$best eq ""} { error "filter top: no room for the load selector of $n" }
        lappend vert {*}$bvs
        lappend placed [list $n $best $bx]
        dict set cur $best [expr {$bx + $fw}]
        if {$bnt} { lappend taps [list $best [expr {$bx - $tw}]]; dict set lt $best $bx }
    }
    # cells (mirrored: "h"; flipped rows "180" = mirrored and upside down)
    foreach t $taps {
        lassign $t r x
        set rw [lindex $rows $r]
        getcell sky130_fd_sc_hd__tapvpwrvgnd_1 [expr {[dict get $rw flip] ? "v" : 0}] child 0 0 parent [odt::iu $x] [odt::iu [dict get $rw y0]]
        select clear
    }
    set a0 [dict create]
    foreach pl $placed {
        lassign $pl n r x
        set rw [lindex $rows $r]
        # mirrored about the cell's own width: its origin moves to x + fw
        getcell sky130_fd_sc_hd__mux2_1 [expr {[dict get $rw flip] ? 180 : "h"}] child 0 0 parent [odt::iu [expr {$x + $fw}]] [odt::iu [dict get $rw y0]]
        select clear
        set yn [expr {$OY + [dict get $tr $n]}]
        set xx [expr {$x + [lindex $pX 0]}]; set xa0 [expr {$x + [lindex $pA0 0]}]
        set xa1 [expr {$x + [lindex $pA1 0]}]; set xsl [expr {$x + [lindex $pS 0]}]
        ts::pinup $xx [{*}$fy $rw [lindex $pX 1]] $yn
        R m3 [expr {$xx - 0.165}] [expr {$yn-0.15}] [expr {$X0 + 0.3}] [expr {$yn+0.15}]
        ts::pinup $xa0 [{*}$fy $rw [lindex $pA0 1]] $yn
        via3 $xa0 $yn x
        dict set a0 $n $xa0
        ts::pinup $xa1 [{*}$fy $rw [lindex $pA1 1]] [dict get $ya1 $n]
        R m3 0 [expr {[dict get $ya1 $n]-0.15}] [expr {$xa1 + 0.165}] [expr {[dict get $ya1 $n]+0.15}]
        set pn [expr {$n eq "sign" ? "wlsg" : "wl[string range $n 1 end]"}]
        odt::pin $pn met3 0 [expr {[dict get $ya1 $n]-0.15}] 0.4 [expr {[dict get $ya1 $n]+0.15}] input
        ts::pinup $xsl [{*}$fy $rw [lindex $pS 1]] $yld
        lappend xsel $xsl
    }
    R m3 0 [expr {$yld-0.15}] [expr {[tcl::mathfunc::max {*}$xsel] + 0.165}] [expr {$yld+0.15}]
    odt::pin ld met3 0 [expr {$yld-0.15}] 0.4 [expr {$yld+0.15}] input
    # rows' wells and rails; VPWR (shared) to the vdd rail, the upper VGND to the vss rail
    lassign [dict get $mc nwell] nw0 nw1
    set xe [tcl::mathfunc::max {*}[dict values $cur]]
    set xv 1.7; set xg 2.3
    foreach rw $rows r {0 1} {
        set sgn [expr {[dict get $rw flip] ? -1 : 1}]
        set y0 [dict get $rw y0]
        set ya [expr {$y0 + $sgn*$nw0}]; set yb [expr {$y0 + $sgn*$nw1}]
        R nwell [expr {$xs - [dict get $mc nwx]}] [expr {min($ya,$yb)}] [expr {[dict get $cur $r] + [dict get $mc nwx]}] [expr {max($ya,$yb)}]
        R m1 [expr {$xg - 0.15}] [expr {$y0-0.24}] [dict get $cur $r] [expr {$y0+0.24}]
        R m1 [expr {$xv - 0.15}] [expr {$y0+$sgn*$rh-0.24}] [dict get $cur $r] [expr {$y0+$sgn*$rh+0.24}]
    }
    set yvp [expr {$yB0 + $rh}]; set yg1 [expr {$yB0 + 2*$rh}]
    odt::via1 [odt::g $xv] [odt::g $yvp] y
    R m2 [expr {$xv-0.13}] [expr {($yvdd0+$yvdd1)/2.0}] [expr {$xv+0.13}] $yvp
    odt::via1 [odt::g $xg] [odt::g $yg1] y
    odt::via1 [odt::g $xg] [odt::g [expr {($yvss0+$yvss1)/2.0}]] y
    R m2 [expr {$xg-0.13}] [expr {($yvss0+$yvss1)/2.0}] [expr {$xg+0.13}] $yg1
    return [dict create a0 $a0 placed $placed taps $taps xe $xe]
}
