# blocks/delayline/layout.tcl -- the delay line for sky130A, Magic Tcl (hand-painted, no kit cells).
#
# Cell dlstage (one slot, px x py), everything computed from the sizes {ws ls wf lf wb lb side}:
#   gates run along x (poly horizontal), channels along y.  From the bottom:
#   - vss rail (met1) over a p-tap strip (every slot has its own tap: latch-up, and the substrate
#     of the native follower is this rail)
#   - MB  nfet_01v8 sink: source row at the bottom to the rail, gate = the nb poly bus that runs
#     through every slot (the mirror gate), drain row at the top
#   - MF  nfet_03v3_nvt follower, two fingers of wf/2: tap diffusion, gate, vdd diffusion (the vdd
#     rail, met1, runs over it), gate, tap diffusion; both gates joined by a poly strap at the left
#   - MS  nfet_01v8_lvt sampling switch: source = h at the bottom, drain = vin at the top (the
#     vin bus, met1, runs along the top edge), gate to the right through a poly contact
#   - CH  cap_mim_m3_1: the hold node h is the met3 bottom plate (over the sink and follower); its
#     top plate (vss) goes up to the met4 strap that runs through every slot and comes down to
#     the vss rail at the end of the line
#   met2 verticals: s (clock, from the top edge to the switch gate), tap (from the follower's tap
#   strap to the bottom edge), h (from the switch source to the plate's via2 tab).
# Cell delayline: the bias cell (the mirror diode MD, p-tap, the met4-to-vss stack, the ibias pin)
# at the left, then the eight slots abutted; pins vin, ibias, vdd, vss at the left edge, s0..s7
# along the top and tap0..tap7 along the bottom.
#
# Needs lib/magic/magic.tcl (namespace odt) sourced first.

namespace eval delayline {
    variable geo
}

# ---------------------------------------------------------------- geometry
proc delayline::geom {p} {
    foreach k {ws ls wf lf wb lb side} { set $k [odt::g [dict get $p $k]] }
    set wff [odt::g [expr {$wf/2.0}]]                ;# follower finger width
    set cr 0.265                                      ;# thin contacted diffusion: licon.5a 0.04 + 0.17 + licon.11 0.055
    set cm 0.29                                       ;# thick (mv) contacted diffusion (0.06 + 0.17 + 0.06)
    # x: the follower (the widest device) from x0f; poly strap of its gates at the left; the
    # tap li strap at the right; the plate over the middle
    set xf0 0.70                                      ;# follower diffusion left edge
    set xf1 [expr {$xf0 + $wff}]
    set plate [expr {$side + 0.28}]
    # pitch: the plate and capm.11 to the next slot's capm; or the devices
    set px [odt::g [expr {max($plate + 1.34 - 0.14, $xf1 + 0.36 + 0.30 + 0.40)}]]
    # y: the rows
    set y 0.0
    set rail_vss [list 0.0 0.40]
    set tap [list 0.065 0.335]                        ;# p-tap strip (psd)
    # sink: source row from 0.335 + 0.27 (diff spacing to the tap)
    set sb0 [expr {0.335 + 0.27}]
    set sg0 [expr {$sb0 + $cr}]; set sg1 [expr {$sg0 + $lb}]; set sb1 [expr {$sg1 + $cr}]
    # follower: 0.36 from thin diffusion (LV to MV ndiff)
    set f0 [expr {$sb1 + 0.60}]
    set fg0 [expr {$f0 + $cm}]; set fg1 [expr {$fg0 + $lf}]
    set fm0 $fg1; set fm1 [expr {$fm0 + $cm}]
    set fg2 [expr {$fm1 + $lf}]; set f1 [expr {$fg2 + $cm}]
    # switch: 0.60 above the follower
    set w0 [expr {$f1 + 0.60}]
    set wg0 [expr {$w0 + $cr}]; set wg1 [expr {$wg0 + $ls}]; set w1 [expr {$wg1 + $cr}]
    # vin bus (met1) along the top
    set vin0 [expr {$w1 + 0.14}]; set vin1 [expr {$vin0 + 0.30}]
    set py [odt::g [expr {$vin1 + 0.10}]]
    # x positions and contact rows (used by the stage and by the line's pins)
    set xs0 [odt::g [expr {($xf0 + $xf1)/2.0 - $wb/2.0}]]; set xs1 [expr {$xs0 + $wb}]
    set ysrc [expr {$sb0 + 0.04 + 0.085}]; set ydrn [expr {$sb1 - 0.04 - 0.085}]
    set xpl [expr {$xf0 - 0.13 - 0.40}]
    set yt0 [expr {$f0 + 0.06 + 0.085}]; set yt1 [expr {$f1 - 0.06 - 0.085}]; set yvd [expr {($fm0 + $fm1)/2.0}]
    set yph [expr {($fg0 + $fg1)/2.0}]; set xph [expr {$xpl + 0.20}]
    set xtl [expr {$xf1 + 0.20}]; set xtr [expr {$xtl + 0.30}]
    set xtp [odt::g [expr {($xtl + $xtr)/2.0}]]; set ytp [odt::g [expr {($ydrn + $yt0)/2.0}]]
    set xw0 [odt::g [expr {($xf0 + $xf1)/2.0 - $ws/2.0}]]; set xw1 [expr {$xw0 + $ws}]
    set xsg [expr {$xw1 + 0.13 + 0.40}]
    set ywh [expr {$w0 + 0.04 + 0.085}]; set ywv [expr {$w1 - 0.04 - 0.085}]
    set xwc [odt::g [expr {($xw0 + $xw1)/2.0}]]
    set ysg [expr {($wg0 + $wg1)/2.0}]
    set yvb [odt::g [expr {($vin0 + $vin1)/2.0}]]
    set cx0 [odt::g [expr {($px - $side)/2.0}]]; set cx1 [expr {$cx0 + $side}]
    set cy0 [odt::g [expr {$yvd - $side/2.0}]]; set cy1 [expr {$cy0 + $side}]
    set xv [odt::g [expr {$cx0 + 0.30}]]; set yv [odt::g [expr {$cy0 - 0.10 - 0.14}]]
    set ym4 [odt::g [expr {($cy0 + $cy1)/2.0}]]
    set g [dict create]
    foreach v [info locals] { if {$v ni {p g k v}} { dict set g $v [set $v] } }
    return $g
}

# ---------------------------------------------------------------- painting helpers
proc delayline::R {layers x1 y1 x2 y2} { odt::rect $layers [odt::g $x1] [odt::g $y1] [odt::g $x2] [odt::g $y2] }
# A row of contacts of TYPE centred on y between x1 and x2 (pitch 0.34) with one li pad over them
# (0.08 past the end contacts, li.5).  Returns the contact centres.
proc delayline::crow {type x1 x2 y} {
    set n [expr {max(1, int(floor(($x2 - $x1 - 0.17)/0.34 + 1e-6)) + 1)}]
    set span [expr {($n - 1)*0.34}]
    set xc0 [odt::g [expr {($x1 + $x2)/2.0 - $span/2.0}]]
    set xs {}
    for {set i 0} {$i < $n} {incr i} {
        set xc [odt::g [expr {$xc0 + $i*0.34}]]
        lappend xs $xc
        R $type [expr {$xc - 0.085}] [expr {$y - 0.085}] [expr {$xc + 0.085}] [expr {$y + 0.085}]
    }
    R li [expr {$xc0 - 0.165}] [expr {$y - 0.085}] [expr {[lindex $xs end] + 0.165}] [expr {$y + 0.085}]
    return $xs
}
# li -> met1 -> met2 (-> met3) stack at (x, y); top: m1 | m2 | m3
proc delayline::stack {x y top {dir y}} { odt::stack [odt::g $x] [odt::g $y] $top $dir }

# ---------------------------------------------------------------- one slot
# delayline::draw_stage P ?NAME? ?OPTS?  -> geometry.  opts (planted faults): open_h (the h met2
# line cut: the plate left floating), short_tap (tap strap tied to the vdd row), wide_sink (sink
# drawn 4x wide), spacing (a met1 bar 0.10 um from the vss rail).
proc delayline::draw_stage {p {name dlstage} {opts {}}} {
    variable geo
    odt::init
    if {"wide_sink" in $opts} { dict set p wb [expr {4*[dict get $p wb]}] }
    set g [geom $p]
    set geo($name) $g
    odt::newcell $name
    dict with g {
        # --- vss rail, p-tap strip -------------------------------------------------
        R m1 0 [lindex $rail_vss 0] $px [lindex $rail_vss 1]
        R psd 0 [lindex $tap 0] $px [lindex $tap 1]
        set ty [expr {([lindex $tap 0] + [lindex $tap 1])/2.0}]
        set tc [crow psc 0.30 [expr {$px - 0.30}] $ty]
        foreach xc [list [lindex $tc 0] [lindex $tc end]] { odt::mcon $xc [odt::g $ty] x }
        # --- sink (nfet_01v8) under the follower's middle ------------------------------
        R ndiff $xs0 $sb0 $xs1 $sb1
        R poly 0 $sg0 $px $sg1                        ;# the nb bus through every slot
        R nfet $xs0 $sg0 $xs1 $sg1
        set sc [crow ndc [expr {$xs0 + 0.04}] [expr {$xs1 - 0.04}] $ysrc]
        R li [expr {[lindex $sc 0] - 0.085}] $ty [expr {[lindex $sc end] + 0.085}] $ysrc
        set dc [crow ndc [expr {$xs0 + 0.04}] [expr {$xs1 - 0.04}] $ydrn]
        # --- follower (nfet_03v3_nvt), two fingers --------------------------------
        R mvndiff $xf0 $f0 $xf1 $f1
        R poly $xpl $fg0 [expr {$xf1 + 0.13}] $fg1
        R poly $xpl $fm1 [expr {$xf1 + 0.13}] $fg2
        R poly $xpl $fg0 [expr {$xpl + 0.40}] $fg2
        R nnfet $xf0 $fg0 $xf1 $fg1
        R nnfet $xf0 $fm1 $xf1 $fg2
        set t0 [crow mvndc [expr {$xf0 + 0.06}] [expr {$xf1 - 0.06}] $yt0]
        set t1 [crow mvndc [expr {$xf0 + 0.06}] [expr {$xf1 - 0.06}] $yt1]
        set vc [crow mvndc [expr {$xf0 + 0.06}] [expr {$xf1 - 0.06}] $yvd]
        # poly contact on the gate strap (h), at the lower gate
        odt::licon pc [odt::g $xph] [odt::g $yph] y
        # vdd rail over the middle diffusion
        R m1 0 [expr {$yvd - 0.15}] $px [expr {$yvd + 0.15}]
        foreach {xc -} $vc { odt::mcon $xc [odt::g $yvd] x }   ;# every other contact (mcon.2)
        # tap strap (li) at the right: both tap rows and the sink drain row
        R li [lindex $t0 end] [expr {$yt0 - 0.085}] $xtr [expr {$yt0 + 0.085}]
        R li [lindex $t1 end] [expr {$yt1 - 0.085}] $xtr [expr {$yt1 + 0.085}]
        R li [lindex $dc end] [expr {$ydrn - 0.085}] $xtr [expr {$ydrn + 0.085}]
        R li $xtl [expr {$ydrn - 0.085}] $xtr [expr {$yt1 + 0.085}]
        if {"short_tap" in $opts} { R li [lindex $vc end] [expr {$yvd - 0.085}] $xtl [expr {$yvd + 0.085}] }
        # tap line (met2) from the strap to the bottom edge
        stack $xtp $ytp m2
        R m2 [expr {$xtp - 0.07}] 0 [expr {$xtp + 0.07}] $ytp
        # --- switch (nfet_01v8_lvt) ------------------------------------------------
        R ndiff $xw0 $w0 $xw1 $w1
        R poly [expr {$xw0 - 0.13}] $wg0 [expr {$xsg + 0.20}] $wg1
        R nfetlvt $xw0 $wg0 $xw1 $wg1
        odt::licon ndc $xwc [odt::g $ywh] x
        odt::licon ndc $xwc [odt::g $ywv] x
        # gate: poly contact at the right, li, met1, met2 up to the top edge (s)
        R poly [expr {$xsg - 0.20}] [expr {$ysg - 0.165}] [expr {$xsg + 0.20}] [expr {$ysg + 0.165}]
        odt::licon pc [odt::g $xsg] [odt::g $ysg] y
        stack $xsg $ysg m2
        R m2 [expr {$xsg - 0.07}] $ysg [expr {$xsg + 0.07}] $py
        # drain to the vin bus along the top
        R m1 0 $vin0 $px $vin1
        R li [expr {$xwc - 0.085}] $ywv [expr {$xwc + 0.085}] $yvb
        odt::mcon $xwc $yvb x
        # h: switch source -> li down the left to the follower's gate contact
        R li [expr {$xph - 0.085}] $yph [expr {$xph + 0.085}] [expr {$ywh + 0.085}]
        R li [expr {$xph - 0.085}] [expr {$ywh - 0.085}] [expr {$xwc + 0.085}] [expr {$ywh + 0.085}]
        # --- hold capacitor: the plate (met3, h) over the follower -----------------------
        # via2 into the plate below the capm (capm.8: 0.10 from it)
        R m3 [expr {$cx0 - 0.14}] [expr {$yv - 0.165}] [expr {$cx1 + 0.14}] [expr {$cy1 + 0.14}]
        R mimcap $cx0 $cy0 $cx1 $cy1
        R mimcc [expr {$cx0 + 0.20}] [expr {$cy0 + 0.20}] [expr {$cx1 - 0.20}] [expr {$cy1 - 0.20}]
        R m4 [expr {$cx0 + 0.15}] [expr {$cy0 + 0.15}] [expr {$cx1 - 0.15}] [expr {$cy1 - 0.15}]
        R m4 0 [expr {$ym4 - 0.40}] $px [expr {$ym4 + 0.40}]   ;# the vss strap through every slot
        # h met2: from the gate contact down to the via row, across to the via
        stack $xph $yph m2
        odt::via2 $xv $yv x
        if {"open_h" ni $opts} {
            R m2 [expr {$xph - 0.07}] [expr {$yv - 0.07}] [expr {$xph + 0.07}] $yph
            R m2 [expr {$xph - 0.07}] [expr {$yv - 0.07}] $xv [expr {$yv + 0.07}]
        }
        if {"spacing" in $opts} { R m1 1.0 [expr {[lindex $rail_vss 1] + 0.10}] 2.0 [expr {[lindex $rail_vss 1] + 0.24}] }
        # the hold node's name for the benches (not a port)
        odt::box [expr {$xv - 0.05}] [expr {$yv - 0.05}] [expr {$xv + 0.05}] [expr {$yv + 0.05}]
        label h c m3
        # ports, in the schematic's order: vin s tap nb vdd vss.  The top plates' met4 strap is vss
        # as well (a second segment of the same port, joined to the rail at the line's end)
        odt::pin vin m1 0 $vin0 0.20 $vin1 input
        odt::pin s m2 [expr {$xsg - 0.07}] [expr {$py - 0.20}] [expr {$xsg + 0.07}] $py input
        odt::pin tap m2 [expr {$xtp - 0.07}] 0 [expr {$xtp + 0.07}] 0.20 output
        odt::pin nb poly 0 $sg0 0.15 $sg1 input
        odt::pin vdd m1 0 [expr {$yvd - 0.15}] 0.20 [expr {$yvd + 0.15}] inout power
        odt::pin vss m1 0 [lindex $rail_vss 0] 0.20 [lindex $rail_vss 1] inout ground
        odt::box 0 [expr {$ym4 - 0.20}] 0.20 [expr {$ym4 + 0.20}]
        label vss c m4
        select area label
        port make 6
        port class inout
        port use ground
        select clear
    }
    property FIXED_BBOX "0 0 [odt::iu [dict get $g px]] [odt::iu [dict get $g py]]"
    save $name
    return $g
}

# ---------------------------------------------------------------- the line
# Bias section at the left (width bw): the mirror diode MD (same device as the sinks) in the sink
# row, its gate the nb poly bus, its drain the ibias pin; the p-tap and rails continue; the met4
# strap comes down to the vss rail through a met3 island capm.11 (1.34 um) from slot 0's capm.
proc delayline::bias_width {g} {
    dict with g {
        return [odt::g [expr {max(0.40 + $wb + 0.60 + 0.60, 0.60 + 0.60 + 1.34 - $cx0 + 0.30)}]]
    }
}
proc delayline::line {name {stage dlstage} {nslots 8} {opts {}}} {
    variable geo
    odt::init
    set g $geo($stage)
    set bw [bias_width $g]
    odt::newcell $name
    box values 0 0 0 0
    dict with g {
        for {set k 0} {$k < $nslots} {incr k} {
            set cell $stage
            if {[dict exists $opts subst $k]} { set cell [dict get $opts subst $k] }
            getcell $cell child 0 0 parent [odt::iu [expr {$bw + $k*$px}]] 0
            identify xs$k
            select clear
        }
        set W [expr {$bw + $nslots*$px}]
        # rails and buses through the bias section
        R m1 0 [lindex $rail_vss 0] $bw [lindex $rail_vss 1]
        R psd 0.10 [lindex $tap 0] $bw [lindex $tap 1]
        set ty [expr {([lindex $tap 0] + [lindex $tap 1])/2.0}]
        set tc [crow psc 0.40 [expr {$bw - 0.10}] $ty]
        odt::mcon [lindex $tc 0] [odt::g $ty] x
        R m1 0 [expr {$yvd - 0.15}] $bw [expr {$yvd + 0.15}]
        R m1 0 $vin0 $bw $vin1
        R m4 [expr {$bw - 1.60}] [expr {$ym4 - 0.40}] $bw [expr {$ym4 + 0.40}]
        # the diode: diffusion in the sink row, gate on the bus
        set xd0 0.40; set xd1 [expr {$xd0 + $wb}]
        R ndiff $xd0 $sb0 $xd1 $sb1
        R poly 0.10 $sg0 $bw $sg1
        R nfet $xd0 $sg0 $xd1 $sg1
        set sc [crow ndc [expr {$xd0 + 0.04}] [expr {$xd1 - 0.04}] $ysrc]
        R li [expr {[lindex $sc 0] - 0.085}] $ty [expr {[lindex $sc end] + 0.085}] $ysrc
        set dc [crow ndc [expr {$xd0 + 0.04}] [expr {$xd1 - 0.04}] $ydrn]
        # diode connection: poly contact on the bus right of the diffusion, li up to the drain row
        set xpc [expr {$xd1 + 0.40}]
        set ypc [expr {($sg0 + $sg1)/2.0}]
        R poly [expr {$xpc - 0.20}] [expr {$ypc - 0.165}] [expr {$xpc + 0.20}] [expr {$ypc + 0.165}]
        odt::licon pc [odt::g $xpc] [odt::g $ypc] y
        R li [lindex $dc end] [expr {$ydrn - 0.085}] [expr {$xpc + 0.085}] [expr {$ydrn + 0.085}]
        R li [expr {$xpc - 0.085}] $ypc [expr {$xpc + 0.085}] $ydrn
        # ibias: met1 from the drain row to the left edge
        odt::mcon [lindex $dc 0] [odt::g $ydrn] x
        R m1 0 [expr {$ydrn - 0.15}] [expr {[lindex $dc 0] + 0.145}] [expr {$ydrn + 0.15}]
        # met4 strap -> via3 -> met3 island -> via2 -> met2 down to the vss rail
        set xi [odt::g [expr {$bw - (1.34 - $cx0) - 0.35}]]
        if {"no_vss_strap" ni $opts} {
            R m3 [expr {$xi - 0.30}] [expr {$ym4 - 0.40}] [expr {$xi + 0.30}] [expr {$ym4 + 0.40}]
            R via3 [expr {$xi - 0.16}] [expr {$ym4 + 0.05 - 0.16}] [expr {$xi + 0.16}] [expr {$ym4 + 0.05 + 0.16}]
            R m4 [expr {$xi - 0.30}] [expr {$ym4 - 0.40}] [expr {$bw - 1.60}] [expr {$ym4 + 0.40}]
            odt::via2 $xi [odt::g [expr {$ym4 - 0.20}]] y
            R m2 [expr {$xi - 0.07}] 0.20 [expr {$xi + 0.07}] [expr {$ym4 - 0.20}]
            odt::via1 $xi 0.20 y
        }
        # pins of the line
        odt::pin vin m1 0 $vin0 0.30 $vin1 input
        for {set k 0} {$k < $nslots} {incr k} {
            set x [expr {$bw + $k*$px + $xsg}]
            R m2 [expr {$x - 0.07}] [expr {$py - 0.30}] [expr {$x + 0.07}] $py
            odt::pin "s$k" m2 [expr {$x - 0.07}] [expr {$py - 0.30}] [expr {$x + 0.07}] $py input
        }
        for {set k 0} {$k < $nslots} {incr k} {
            set x [expr {$bw + $k*$px + $xtp}]
            R m2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] 0.30
            odt::pin "tap$k" m2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] 0.30 output
        }
        odt::pin ibias m1 0 [expr {$ydrn - 0.15}] 0.30 [expr {$ydrn + 0.15}] input
        odt::pin vdd m1 0 [expr {$yvd - 0.15}] 0.30 [expr {$yvd + 0.15}] inout power
        odt::pin vss m1 0 [lindex $rail_vss 0] 0.30 [lindex $rail_vss 1] inout ground
    }
    property FIXED_BBOX "0 0 [odt::iu $W] [odt::iu [dict get $g py]]"
    save $name
    return [list width $W height [dict get $g py] bw $bw]
}
