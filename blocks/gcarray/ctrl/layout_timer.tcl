# blocks/gcarray/ctrl/layout_timer.tcl -- Magic Tcl: the refresh timer gctimer, hand-painted from
# the geometry of timer_geom.tcl (shared with the sizing); the MIM is the kit's device generator
# cell (FLOW-NOTES).  Pins on met2 at the bottom edge: tick, tclr, vdd, vss.
# Needs lib/magic/magic.tcl (namespace odt) and timer_geom.tcl sourced first.
#
#   gctimer::draw SIZES ?NAME? ?FAULT?
#     FAULT: "" | open (stack output not joined to x) | short (x bus strapped to vss) |
#            spacing (m1 bar 0.10 um from the y track) | wide (a current-source device 4x wide)

namespace eval gctimer {}

proc gctimer::R {layers x1 y1 x2 y2} { odt::rect $layers $x1 $y1 $x2 $y2 }
# via3 (Magic type 0.32 square incl. enclosure) with met3 and met4 pads
proc gctimer::via3 {cx cy} {
    R m3 [expr {$cx - 0.25}] [expr {$cy - 0.25}] [expr {$cx + 0.25}] [expr {$cy + 0.25}]
    R m4 [expr {$cx - 0.2}] [expr {$cy - 0.2}] [expr {$cx + 0.2}] [expr {$cy + 0.2}]
    R via3 [expr {$cx - 0.16}] [expr {$cy - 0.16}] [expr {$cx + 0.16}] [expr {$cy + 0.16}]
}

proc gctimer::draw {s {name gctimer} {fault ""}} {
    odt::init
    set g [::gctg::cell $s]
    odt::newcell $name
    set W [dict get $g w]; set H [dict get $g h]
    set ws [dict get $s ws]; set ls [dict get $s ls]; set n [dict get $s n]
    lassign [dict get $g nrow] yn0 yn1
    lassign [dict get $g prow] yp0 yp1
    lassign [dict get $g ptap] ya0 ya1
    lassign [dict get $g ntap] yt0 yt1
    set pcy [dict get $g pcy]; set ytrk [dict get $g ytrk]; set ttrk [dict get $g ttrk]
    set xtrk $ttrk
    set xd0 [dict get $g xd0]; set xn1 [dict get $g xn1]; set xp1 [dict get $g xp1]
    set bx [dict get $g bus x]; set bvdd [dict get $g bus vdd]; set bvss [dict get $g bus vss]
    set nmid [::gctg::snap [expr {($yn0 + $yn1)/2.0}]]; set pmid [::gctg::snap [expr {($yp0 + $yp1)/2.0}]]
    lassign [dict get $g stack] ys0 ys1 end
    # ---------------------------------------------------------------- wells and taps
    R nwell 0 [dict get $g nwell0] $W [expr {$ys1 + 0.18}]
    R psd 0.2 $ya0 [expr {$W - 0.2}] $ya1
    R li 0.2 $ya0 [expr {$W - 0.2}] $ya1
    set yam [::gctg::snap [expr {($ya0+$ya1)/2.0}]]
    for {set x 0.45} {$x < $W - 0.4} {set x [expr {$x + 0.6}]} { odt::licon psc [::gctg::snap $x] $yam x }
    R nsd 0.2 $yt0 [expr {$W - 0.2}] $yt1
    R li 0.2 $yt0 [expr {$W - 0.2}] $yt1
    set ytm [::gctg::snap [expr {($yt0+$yt1)/2.0}]]
    for {set x 0.45} {$x < $W - 0.4} {set x [expr {$x + 0.6}]} { odt::licon nsc [::gctg::snap $x] $ytm x }
    # ---------------------------------------------------------------- detector rows
    R ndiff $xd0 $yn0 $xn1 $yn1
    R pdiff $xd0 $yp0 $xp1 $yp1
    set gx [dict create]
    foreach item [dict get $g cols] {
        lassign $item kind nm x0 x1
        switch $kind {
            g {
                dict set gx $nm [list $x0 $x1]
                R nfet $x0 $yn0 $x1 $yn1
                R poly $x0 [expr {$yn0 - 0.13}] $x1 $yn0
                if {$nm in {N2 N1}} {
                    R poly $x0 $yn1 $x1 $yp0
                    R pfethvt $x0 $yp0 $x1 $yp1
                    R poly $x0 $yp1 $x1 [expr {$yp1 + 0.13}]
                } else {
                    R poly $x0 $yn1 $x1 [expr {$pcy + 0.135}]
                }
            }
            ct {
                set cx [dict get $g cc $nm]
                dict set gx c_$nm $cx
                odt::licon ndc $cx $nmid y
                if {$cx < $xp1} { odt::licon pdc $cx $pmid y }
            }
        }
    }
    # gate pads: poly 0.33 x 0.27 around a pc licon, in the band between the rows
    set pads [dict create]
    foreach {nm side} {N2 c N1 r NF c NX c MR c} {
        lassign [dict get $gx $nm] x0 x1
        set cx [::gctg::snap [expr {$side eq "r" ? $x1 - 0.165 : ($x0 + $x1)/2.0}]]
        R poly [expr {$cx - 0.165}] [expr {$pcy - 0.135}] [expr {$cx + 0.165}] [expr {$pcy + 0.135}]
        odt::licon pc $cx $pcy y
        dict set pads $nm $cx
    }
    set cy [dict get $gx c_y]; set ct [dict get $gx c_tick]; set cxx [dict get $gx c_x]
    set pN2 [dict get $pads N2]; set pN1 [dict get $pads N1]; set pNF [dict get $pads NF]
    set pNX [dict get $pads NX]; set pMR [dict get $pads MR]
    # ---------------------------------------------------------------- detector wiring
    # y: drains (li column), gate of N2/P2 via the low m1 track
    R li [expr {$cy - 0.085}] $nmid [expr {$cy + 0.085}] $pmid
    odt::mcon $cy $ytrk x
    odt::mcon $pN2 $pcy y
    R m1 [expr {$pN2 - 0.115}] [expr {$ytrk - 0.115}] [expr {$cy + 0.145}] [expr {$ytrk + 0.115}]
    R m1 [expr {$pN2 - 0.115}] [expr {$ytrk - 0.115}] [expr {$pN2 + 0.115}] $pcy
    if {$fault eq "spacing"} {
        # a floating m1 bar 0.10 um under the y track (met1.2 asks 0.14)
        R m1 [expr {$pN2 - 0.115}] [expr {$ytrk - 0.445}] [expr {$cy + 0.145}] [expr {$ytrk - 0.215}]
    }
    # tick: drains (li column); NF's gate over m2 (via at the pad, track above the pads)
    R li [expr {$ct - 0.085}] $nmid [expr {$ct + 0.085}] $pmid
    odt::mcon $ct $ttrk y
    odt::via1 $ct $ttrk y
    odt::mcon $pNF $pcy y
    odt::via1 $pNF $pcy y
    R m2 [expr {$ct - 0.1}] [expr {$ttrk - 0.1}] [expr {$pNF + 0.1}] [expr {$ttrk + 0.1}]
    R m2 [expr {$pNF - 0.1}] $pcy [expr {$pNF + 0.1}] [expr {$ttrk + 0.1}]
    # tick pin: m2 down from the track
    R m2 [expr {$ct - 0.1}] 0 [expr {$ct + 0.1}] $ttrk
    # tclr: MR's pad -> m2 down to the pin
    odt::mcon $pMR $pcy y
    odt::via1 $pMR $pcy y
    R m2 [expr {$pMR - 0.1}] 0 [expr {$pMR + 0.1}] $pcy
    # vss: NMOS sources down to the p-tap strip (li)
    foreach c {c_vss0 c_vss1} {
        set cx [dict get $gx $c]
        R li [expr {$cx - 0.085}] $ya1 [expr {$cx + 0.085}] $nmid
    }
    # vdd: PMOS source up to the n-tap strip (li)
    set cv [dict get $gx c_vss0]
    R li [expr {$cv - 0.085}] $pmid [expr {$cv + 0.085}] $yt0
    # x: N1 and NX pads and the MR drain on the high m1 track, to the x bus (m2)
    foreach xx [list $pN1 $pNX] {
        odt::mcon $xx $pcy y
        R m1 [expr {$xx - 0.115}] $pcy [expr {$xx + 0.115}] $xtrk
    }
    set cx2 [::gctg::snap [expr {$cxx + 0.45}]]
    R li [expr {$cxx - 0.085}] [expr {$nmid - 0.085}] [expr {$cx2 + 0.085}] [expr {$nmid + 0.085}]
    R li [expr {$cx2 - 0.085}] $nmid [expr {$cx2 + 0.085}] $xtrk
    odt::mcon $cx2 $xtrk x
    R m1 [expr {$pN1 - 0.115}] [expr {$xtrk - 0.115}] [expr {$bx + 0.145}] [expr {$xtrk + 0.115}]
    odt::via1 $bx $xtrk y
    # ---------------------------------------------------------------- stack
    set strips [dict get $g strips]
    lassign [dict get $g plate] px0 py0 px1 py1
    set wsd $ws
    if {$fault eq "wide"} { set wsd [expr {4*$ws}] }
    set k 0
    foreach xs $strips {
        # fault "wide": the last strip drawn 4x wide (into the poly contact's side)
        set w [expr {$k == $n - 1 ? $wsd : $ws}]
        R pdiff $xs $ys0 [expr {$xs + $w}] $ys1
        R [expr {[dict exists $s dev] && [dict get $s dev] eq "pfet_01v8_lvt" ? "pfetlvt" : "pfet"}] $xs $py0 [expr {$xs + $w}] $py1
        set cx [::gctg::snap [expr {$xs + $ws/2.0}]]
        odt::licon pdc $cx [expr {$ys0 + 0.145}] x
        odt::licon pdc $cx [expr {$ys1 - 0.145}] x
        incr k
    }
    R poly $px0 $py0 [lindex $strips 0] $py1
    for {set k 0} {$k < $n - 1} {incr k} { R poly [expr {[lindex $strips $k] + $ws}] $py0 [lindex $strips [expr {$k+1}]] $py1 }
    set xsr [expr {[lindex $strips end] + $wsd}]
    lassign [dict get $g platec] pcx pcyy
    if {$fault eq "wide"} { set pcx [::gctg::snap [expr {$xsr + 0.235 + 0.085}]] }
    R poly $xsr $py0 [expr {$pcx + 0.165}] $py1
    R poly $xsr $py0 [expr {$pcx + 0.165}] [expr {$pcyy + 0.135}]
    odt::licon pc $pcx $pcyy y
    for {set k 0} {$k < $n - 1} {incr k} {
        set a [::gctg::snap [expr {[lindex $strips $k] + $ws/2.0}]]
        set b [::gctg::snap [expr {[lindex $strips [expr {$k+1}]] + $ws/2.0}]]
        set yy [expr {$k % 2 == 0 ? $ys1 - 0.145 : $ys0 + 0.145}]
        R li [expr {$a - 0.085}] [expr {$yy - 0.085}] [expr {$b + 0.085}] [expr {$yy + 0.085}]
    }
    set a [::gctg::snap [expr {[lindex $strips 0] + $ws/2.0}]]
    R li [expr {$a - 0.085}] $yt1 [expr {$a + 0.085}] [expr {$ys0 + 0.145}]
    # x: the free end of the last strip -> m2 -> x bus
    set b [::gctg::snap [expr {[lindex $strips end] + $ws/2.0}]]
    set yo [expr {$n % 2 == 0 ? $ys0 + 0.145 : $ys1 - 0.145}]
    odt::mcon $b $yo y
    odt::via1 $b $yo y
    if {$fault ne "open"} {
        R m2 [expr {$b - 0.1}] [expr {$yo - 0.1}] [expr {$bx + 0.1}] [expr {$yo + 0.1}]
    }
    # plate (gate = vss) -> m2 -> vss bus
    odt::mcon $pcx $pcyy y
    odt::via1 $pcx $pcyy y
    R m2 [expr {$pcx - 0.1}] [expr {$pcyy - 0.1}] [expr {$bvss + 0.1}] [expr {$pcyy + 0.1}]
    # ---------------------------------------------------------------- MIM over the cell
    lassign [dict get $g mim] mx0 my0 mw mh
    set mimw [dict get $s mim_w]; set miml [dict get $s mim_l]
    set before [cellname list allcells]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CT w $mimw l $miml
    set def ""
    foreach c [cellname list allcells] { if {$c ni $before && [string match sky130_fd_pr__cap_mim_m3_1* $c]} { set def $c } }
    if {$def eq ""} { foreach c [cellname list allcells] { if {[string match sky130_fd_pr__cap_mim_m3_1* $c]} { set def $c } } }
    load $name
    select clear
    catch {select cell CT; delete}
    select clear
    # the generator's met3 plate spans -(W/2+0.93) .. +(W/2+0.93), -(L/2+0.2) .. +(L/2+0.2)
    set ox [expr {$mx0 + $mimw/2.0 + 0.93}]; set oy [expr {$my0 + $miml/2.0 + 0.2}]
    getcell $def 0 child 0 0 parent [odt::iu $ox] [odt::iu $oy]
    identify CT
    # flattened in place, so the extracted netlist holds the MIM as a device of gctimer
    flatten -doinplace CT
    select clear
    # capm spans ox - W/2 - 0.73 .. ox + W/2 - 0.73; top plate on met4 over it
    set cc [expr {$ox - 0.73}]
    set yb [expr {$my0 - 0.55}]
    R m4 [expr {$cc - 0.2}] [expr {$yb - 0.15}] [expr {$cc + 0.2}] [expr {$oy - $miml/2.0 + 0.3}]
    R m4 [expr {$cc - 0.2}] [expr {$yb - 0.15}] [expr {$bx + 0.2}] [expr {$yb + 0.15}]
    via3 $bx $yb
    odt::via2 $bx $yb y
    # the x bus: from the m1 track up to the stack output and the MIM's island
    set xtop [expr {max($yo, $yb)}]
    R m2 [expr {$bx - 0.1}] [expr {min($xtrk, $yb) - 0.1}] [expr {$bx + 0.1}] [expr {$xtop + 0.1}]
    # bottom plate -> vss: via2 on the plate (between capm and its via strip) at the height of
    # the plate contact's vss wire, which it joins (that height is above the x and vdd buses)
    set vx [expr {$ox + $mimw/2.0 - 0.73 + 0.45}]
    set vy $pcyy
    if {$vy < $my0 + 0.3 || $vy > $my0 + $mh - 0.3} { error "gctimer: the MIM does not reach the vss wire at y $vy" }
    odt::via2 $vx $vy x
    R m2 [expr {min($vx, $pcx) - 0.1}] [expr {$vy - 0.1}] [expr {$bvss + 0.1}] [expr {$vy + 0.1}]
    # ---------------------------------------------------------------- buses and pins
    # vss bus: from the p-tap strip (via) to the plate contact and the MIM
    odt::mcon $bvss $yam x
    odt::via1 $bvss $yam x
    R m2 [expr {$bvss - 0.1}] 0 [expr {$bvss + 0.1}] [expr {max($pcyy, $vy) + 0.1}]
    # vdd bus: from the n-tap strip down to the pin
    odt::mcon $bvdd $ytm x
    odt::via1 $bvdd $ytm x
    R m2 [expr {$bvdd - 0.1}] 0 [expr {$bvdd + 0.1}] $ytm
    if {$fault eq "short"} {
        # x bus strapped to the vss bus on met2 above the stack output
        R m2 $bx [expr {$xtop + 0.3}] $bvss [expr {$xtop + 0.5}]
        R m2 [expr {$bx - 0.1}] $xtop [expr {$bx + 0.1}] [expr {$xtop + 0.5}]
    }
    odt::pin vdd met2 [expr {$bvdd - 0.1}] 0 [expr {$bvdd + 0.1}] 0.2 inout power
    odt::pin vss met2 [expr {$bvss - 0.1}] 0 [expr {$bvss + 0.1}] 0.2 inout ground
    odt::pin tclr met2 [expr {$pMR - 0.1}] 0 [expr {$pMR + 0.1}] 0.2 input
    odt::pin tick met2 [expr {$ct - 0.1}] 0 [expr {$ct + 0.1}] 0.2 output
    # internal names for the benches and the extraction
    odt::box [expr {$bx - 0.05}] [expr {$xtrk - 0.05}] [expr {$bx + 0.05}] [expr {$xtrk + 0.05}]
    label x c m1
    odt::box 0 0 $W $H
    property FIXED_BBOX "0 0 [odt::iu $W] [odt::iu $H]"
    save $name
    return [dict create w $W h $H]
}
