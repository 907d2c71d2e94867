# blocks/delayline/layout.tcl -- the delay line for sky130A, Magic Tcl (hand-painted, no kit cells).
#
# Cell dlstage (one slot, px x py), computed from the sizes {ws ls wf lf wb lb}.  Gates run
# along x (poly horizontal), channels along y.  From the bottom:
#   - vss rail (met1) over a p-tap strip (every slot has its own tap: latch-up; the native
#     follower's substrate)
#   - MB  nfet_01v8 sink: source row at the bottom to the rail, gate = the nb poly bus through
#     every slot (the mirror gate), drain row at the top to the tap strap
#   - MF  nfet_03v3_nvt follower, two fingers of wf/2: tap diffusion, gate, vdd diffusion (the vdd
#     rail, met1, runs over it), gate, tap diffusion; both gates joined by a poly strap at the left
#   - MS  nfet_01v8_lvt sampling switch: source = h at the bottom, drain = the input bus at the top
#     (vbus, met1, along the top edge), gate to the right through a poly contact
#   - CH  cap_mim_m3_1: the hold node h is the TOP plate (capm, met4 over it); the bottom plate is
#     a met3 vss plane over the whole stage, joined with the neighbours' (it shields everything
#     below it from h); h comes down through a met3 island (capm.11: 1.34 um from every capm) left
#     of the switch, to the switch source, and through li to the follower's gate strap
# Shields against the neighbours (a slot's held value must not move when a neighbour resamples):
# vss strips at the left edge of every slot in li, met2 and met4 (met4 also between the top
# plates), the met3 plane; the line adds the same strips right of the last slot.
# met2 verticals: s (clock, from the top edge to the switch gate), tap (strap to the bottom edge).
#
# Cell delayline: the bias section at the left (the mirror diode MD; the input switch MI, an
# nfet_01v8_lvt from the vin pin to the bus, and the shunt MP, a pfet_01v8 that holds the bus at
# vdd while no slot samples, both gated by sin), then the eight slots abutted.  Pins vin, sin,
# ibias, vdd, vss at the left edge, s0..s7 along the top and tap0..tap7 along the bottom.
#
# Needs lib/magic/magic.tcl (namespace odt) sourced first.

namespace eval delayline {
    variable geo
}

# ---------------------------------------------------------------- geometry
proc delayline::geom {p} {
    foreach k {ws ls wf lf wb lb} { set $k [odt::g [dict get $p $k]] }
    set wff [odt::g [expr {$wf/2.0}]]                ;# follower finger width
    set cr 0.265                                      ;# thin contacted diffusion: licon.5a 0.04 + 0.17 + licon.11 0.055
    set cm 0.29                                       ;# thick (mv) contacted diffusion: 0.06 + 0.17 + 0.06
    # x: li shield [0, 0.17]; the follower's gate strap (poly, 0.40 wide) 0.13 left of its diffusion
    set xf0 1.00
    set xf1 [expr {$xf0 + $wff}]
    set xtl [expr {$xf1 + 0.20}]; set xtr [expr {$xtl + 0.30}]     ;# tap strap (li)
    # pitch: the tap strap 0.20 (li.3) from the next slot's li shield, or the sink 0.40 from the
    # poly shields on either side
    set px [odt::g [expr {max($xtr + 0.20, $wb + 2*0.40)}]]
    # y: the rows
    set rail_vss [list 0.0 0.40]
    set tap [list 0.065 0.335]                        ;# p-tap strip (psd)
    set sb0 [expr {0.335 + 0.27}]
    set sg0 [expr {$sb0 + $cr}]; set sg1 [expr {$sg0 + $lb}]; set sb1 [expr {$sg1 + $cr}]
    set f0 [expr {$sb1 + 0.60}]                       ;# LV to MV diffusion 0.36, HVI margin
    set fg0 [expr {$f0 + $cm}]; set fg1 [expr {$fg0 + $lf}]
    set fm0 $fg1; set fm1 [expr {$fm0 + $cm}]
    set fg2 [expr {$fm1 + $lf}]; set f1 [expr {$fg2 + $cm}]
    set w0 [expr {$f1 + 0.60}]
    set wg0 [expr {$w0 + $cr}]; set wg1 [expr {$wg0 + $ls}]; set w1 [expr {$wg1 + $cr}]
    set vin0 [expr {$w1 + 0.14}]; set vin1 [expr {$vin0 + 0.30}]
    set py [odt::g [expr {$vin1 + 0.10}]]
    # contact rows and routing
    set xs0 [odt::g [expr {max(0.40, ($xf0 + $xf1)/2.0 - $wb/2.0)}]]; set xs1 [expr {$xs0 + $wb}]
    set ysrc [expr {$sb0 + 0.04 + 0.085}]; set ydrn [expr {$sb1 - 0.04 - 0.085}]
    set xpl [expr {$xf0 - 0.13 - 0.40}]
    set yt0 [expr {$f0 + 0.06 + 0.085}]; set yt1 [expr {$f1 - 0.06 - 0.085}]; set yvd [expr {($fm0 + $fm1)/2.0}]
    set yph [expr {($fg0 + $fg1)/2.0}]; set xph [odt::g [expr {$xpl + 0.20}]]
    set xtp [odt::g [expr {($xtl + $xtr)/2.0}]]; set ytp [odt::g [expr {($ydrn + $yt0)/2.0}]]
    set xw0 [odt::g [expr {($xf0 + $xf1)/2.0 - $ws/2.0}]]; set xw1 [expr {$xw0 + $ws}]
    set xsg [expr {$xw1 + 0.13 + 0.40}]
    set ywh [expr {$w0 + 0.04 + 0.085}]; set ywv [expr {$w1 - 0.04 - 0.085}]
    set xwc [odt::g [expr {($xw0 + $xw1)/2.0}]]
    set ysg [expr {($wg0 + $wg1)/2.0}]
    set yvb [odt::g [expr {($vin0 + $vin1)/2.0}]]
    # the h island (met3) left of the switch, at its source row; its hole in the vss plane
    # (0.3 from the met4 shield for its met4 finger, the hole 0.3 inside the slot; 0.5 from the
    # switch's drain contact)
    set xi [odt::g [expr {max($xw0 - 0.75, 1.05)}]]; set yi [odt::g $ywh]
    if {$xi > $xwc - 0.50} { error "delayline::geom: no room for the h island left of the switch (x $xi, switch at $xwc)" }
    # (met3.3c/3d: 0.40 from the wide plane; 0.45 kept)
    set hole [list [expr {$xi - 0.75}] [expr {$yi - 0.75}] [expr {$xi + 0.75}] [expr {$yi + 0.75}]]
    # the capacitor fills the slot: 0.65 from each edge (met4 plate 0.15 inside, 0.40 to the met4
    # shield), from y = 0.30 to capm.11 (1.34) below the island
    set cx0 0.65; set cx1 [odt::g [expr {$px - 0.65}]]
    set cy0 0.30; set cy1 [odt::g [expr {floor(($yi - 0.30 - 1.34)*200 + 1e-6)/200.0}]]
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
proc delayline::stack {x y top {dir y}} { odt::stack [odt::g $x] [odt::g $y] $top $dir }
# via3 (0.32 square, met3 0.03 in DIR and met4 0.005 around) centred on (x, y)
proc delayline::via3 {x y} {
    R via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    R m3 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    R m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}
# The vss shields of a slot edge at x0 (li 0.17, met2 0.14, met4 0.40 wide, from the rail to the
# top), tied to the rail (li through the tap row, met2 by a via1, met4 by a via3 on the plane).
proc delayline::shields {x0 g} {
    dict with g {
        R li $x0 [expr {($ty0 + $ty1)/2.0 - 0.085}] [expr {$x0 + 0.17}] $py
        R m2 $x0 0 [expr {$x0 + 0.14}] $py
        odt::via1 [odt::g [expr {$x0 + 0.07 + 0.06}]] 0.20 y
        R m4 $x0 0 [expr {$x0 + 0.40}] $py
        via3 [expr {$x0 + 0.20}] 0.60
        # met2 -> met3 plane
        odt::via2 [odt::g [expr {$x0 + 0.07 + 0.07}]] [odt::g [expr {$py - 0.45}]] y
    }
}

# ---------------------------------------------------------------- one slot
# delayline::draw_stage P ?NAME? ?OPTS?  -> geometry.  opts (planted faults): open_h (the li from
# the switch to the follower's gate left out), short_tap (tap strap tied to the vdd row),
# wide_switch (sampling switch drawn 2x wide), spacing (a met1 bar 0.10 um above the vss rail).
# The wide switch is a clean size fault: the slot's geometry stays that of the sized design (its
# gate contact under the s track, its contacts, the h island) and only the switch's diffusion,
# channel and gate end grow to the left, under the h li, by one more switch width; DRC stays clean
# and every net stays connected, so LVS reports a property (W) error and nothing else.
proc delayline::draw_stage {p {name dlstage} {opts {}}} {
    variable geo
    odt::init
    set g [geom $p]
    # the switch's left diffusion edge (the wide fault: one switch width further left)
    dict set g xwl [expr {"wide_switch" in $opts ? [odt::g [expr {[dict get $g xw0] - [dict get $p ws]}]] : [dict get $g xw0]}]
    dict set g ty0 [lindex [dict get $g tap] 0]; dict set g ty1 [lindex [dict get $g tap] 1]
    set geo($name) $g
    odt::newcell $name
    dict with g {
        # --- vss rail, p-tap strip -------------------------------------------------
        R m1 0 [lindex $rail_vss 0] $px [lindex $rail_vss 1]
        R psd 0 $ty0 $px $ty1
        set ty [expr {($ty0 + $ty1)/2.0}]
        set tc [crow psc 0.30 [expr {$px - 0.30}] $ty]
        R li 0 [expr {$ty - 0.085}] $px [expr {$ty + 0.085}]
        foreach xc [list [lindex $tc 0] [lindex $tc end]] { odt::mcon $xc [odt::g $ty] x }
        # --- sink (nfet_01v8) under the follower's middle ------------------------------
        R ndiff $xs0 $sb0 $xs1 $sb1
        R poly 0 $sg0 $px $sg1                        ;# the nb bus through every slot
        R nfet $xs0 $sg0 $xs1 $sg1
        # a strip of the nb bus up the left edge, between this slot's gate strap and the previous
        # slot's gate ends (both h)
        R poly 0.02 $sg1 0.17 [expr {$f1 + 0.30}]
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
        odt::licon pc $xph [odt::g $yph] y              ;# the gate strap's contact (h)
        # vdd rail over the middle diffusion (every other contact: mcon.2)
        R m1 0 [expr {$yvd - 0.15}] $px [expr {$yvd + 0.15}]
        foreach {xc -} $vc { odt::mcon $xc [odt::g $yvd] x }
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
        R ndiff $xwl $w0 $xw1 $w1
        R poly [expr {$xwl - 0.13}] $wg0 [expr {$xsg + 0.20}] $wg1
        R nfetlvt $xwl $wg0 $xw1 $wg1
        odt::licon ndc $xwc [odt::g $ywh] x
        odt::licon ndc $xwc [odt::g $ywv] x
        # gate: poly contact at the right, li, met1, met2 up to the top edge (s)
        R poly [expr {$xsg - 0.20}] [expr {$ysg - 0.165}] [expr {$xsg + 0.20}] [expr {$ysg + 0.165}]
        odt::licon pc [odt::g $xsg] [odt::g $ysg] y
        stack $xsg $ysg m2
        R m2 [expr {$xsg - 0.07}] $ysg [expr {$xsg + 0.07}] $py
        # drain to the bus along the top
        R m1 0 $vin0 $px $vin1
        R li [expr {$xwc - 0.085}] $ywv [expr {$xwc + 0.085}] $yvb
        odt::mcon $xwc $yvb x
        # --- h: switch source -> li left to the island column, down to the gate strap ----
        R li [expr {$xi - 0.085}] [expr {$ywh - 0.085}] [expr {$xwc + 0.085}] [expr {$ywh + 0.085}]
        if {"open_h" ni $opts} {
            R li [expr {$xph - 0.085}] [expr {$ywh - 0.085}] [expr {$xi + 0.085}] [expr {$ywh + 0.085}]
        }
        R li [expr {$xph - 0.085}] [odt::g $yph] [expr {$xph + 0.085}] [expr {$ywh + 0.085}]
        # island: li -> met1 -> met2 -> met3, via3 to the top plate's met4 finger
        stack $xi $yi m3
        R m3 [expr {$xi - 0.30}] [expr {$yi - 0.30}] [expr {$xi + 0.30}] [expr {$yi + 0.30}]
        via3 $xi $yi
        # --- the capacitor: capm over the met3 vss plane; top plate (h) to met4 ------------
        lassign $hole hx0 hy0 hx1 hy1
        R m3 0 0 $px $hy0
        R m3 0 $hy0 $hx0 $py
        R m3 $hx1 $hy0 $px $py
        R m3 $hx0 $hy1 $hx1 $py
        R mimcap $cx0 $cy0 $cx1 $cy1
        R mimcc [expr {$cx0 + 0.20}] [expr {$cy0 + 0.20}] [expr {$cx1 - 0.20}] [expr {$cy1 - 0.20}]
        R m4 [expr {$cx0 + 0.15}] [expr {$cy0 + 0.15}] [expr {$cx1 - 0.15}] [expr {$cy1 - 0.15}]
        R m4 [expr {$xi - 0.25}] [expr {$cy1 - 0.15}] [expr {$xi + 0.25}] [expr {$yi + 0.165}]
        # --- shields at the left edge -------------------------------------------------
        shields 0 $g
        if {"spacing" in $opts} { R m1 1.0 [expr {[lindex $rail_vss 1] + 0.10}] 2.0 [expr {[lindex $rail_vss 1] + 0.24}] }
        # the hold node's name for the benches (not a port)
        odt::box [expr {$xi - 0.05}] [expr {$yi - 0.05}] [expr {$xi + 0.05}] [expr {$yi + 0.05}]
        label h c m3
        # ports, in the schematic's order: vin s tap nb vdd vss
        odt::pin vin m1 [expr {$px - 0.20}] $vin0 $px $vin1 input
        odt::pin s m2 [expr {$xsg - 0.07}] [expr {$py - 0.20}] [expr {$xsg + 0.07}] $py input
        odt::pin tap m2 [expr {$xtp - 0.07}] 0 [expr {$xtp + 0.07}] 0.20 output
        odt::pin nb poly [expr {$px - 0.15}] $sg0 $px $sg1 input
        odt::pin vdd m1 [expr {$px - 0.20}] [expr {$yvd - 0.15}] $px [expr {$yvd + 0.15}] inout power
        odt::pin vss m1 [expr {$px - 0.20}] [lindex $rail_vss 0] $px [lindex $rail_vss 1] inout ground
    }
    property FIXED_BBOX "0 0 [odt::iu [dict get $g px]] [odt::iu [dict get $g py]]"
    save $name
    return $g
}

# ---------------------------------------------------------------- the line
# Bias section at the left (width bw): the mirror diode MD (the sinks' device) in the sink row,
# its gate the nb poly bus, its drain the ibias pin; the input switch MI (vin pin -> bus) and the
# shunt MP (bus -> vdd, in an n-well) in the switch row, both gated by sin (met2 from the top).
proc delayline::bias_width {g wi} {
    dict with g {
        return [odt::g [expr {max(0.40 + $wb + 1.0, 0.40 + 0.42 + 0.18 + 0.34 + 0.55 + $wi + 1.0)}]]
    }
}
proc delayline::line {name wi {stage dlstage} {nslots 8} {opts {}}} {
    variable geo
    odt::init
    set g $geo($stage)
    set bw [bias_width $g $wi]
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
        set W [expr {$bw + $nslots*$px + 0.40}]
        # shields right of the last slot; rails, tap and plane continue over the bias section
        set sx [expr {$bw + $nslots*$px}]
        shields $sx $g
        R m3 $sx 0 $W $py
        foreach x0 [list 0 $sx] x1 [list $bw $W] {
            R m1 $x0 [lindex $rail_vss 0] $x1 [lindex $rail_vss 1]
            R psd $x0 $ty0 $x1 $ty1
            R li $x0 [expr {($ty0 + $ty1)/2.0 - 0.085}] $x1 [expr {($ty0 + $ty1)/2.0 + 0.085}]
        }
        set ty [expr {($ty0 + $ty1)/2.0}]
        set tc [crow psc 0.30 [expr {$bw - 0.10}] $ty]
        odt::mcon [lindex $tc 0] [odt::g $ty] x
        R m1 0 [expr {$yvd - 0.15}] $bw [expr {$yvd + 0.15}]
        R m3 0 0 $bw $py
        # --- the diode: diffusion in the sink row, gate on the bus -----------------------
        set xd0 0.40; set xd1 [expr {$xd0 + $wb}]
        R ndiff $xd0 $sb0 $xd1 $sb1
        R poly 0.10 $sg0 $bw $sg1
        R nfet $xd0 $sg0 $xd1 $sg1
        set sc [crow ndc [expr {$xd0 + 0.04}] [expr {$xd1 - 0.04}] $ysrc]
        R li [expr {[lindex $sc 0] - 0.085}] $ty [expr {[lindex $sc end] + 0.085}] $ysrc
        set dc [crow ndc [expr {$xd0 + 0.04}] [expr {$xd1 - 0.04}] $ydrn]
        set xpc [expr {$xd1 + 0.40}]
        set ypc [expr {($sg0 + $sg1)/2.0}]
        R poly [expr {$xpc - 0.20}] [expr {$ypc - 0.165}] [expr {$xpc + 0.20}] [expr {$ypc + 0.165}]
        odt::licon pc [odt::g $xpc] [odt::g $ypc] y
        R li [lindex $dc end] [expr {$ydrn - 0.085}] [expr {$xpc + 0.085}] [expr {$ydrn + 0.085}]
        R li [expr {$xpc - 0.085}] $ypc [expr {$xpc + 0.085}] $ydrn
        odt::mcon [lindex $dc 0] [odt::g $ydrn] x
        R m1 0 [expr {$ydrn - 0.15}] [expr {[lindex $dc 0] + 0.145}] [expr {$ydrn + 0.15}]
        # --- the shunt MP (pfet_01v8, n-well at vdd) and the input switch MI, in the switch row
        set xp0 0.40; set xp1 [expr {$xp0 + 0.42}]
        set xn0 [expr {$xp1 + 0.18 + 0.34 + 0.55}]; set xn1 [expr {$xn0 + $wi}]
        R nwell [expr {$xp0 - 0.30}] [expr {$w0 - 0.27 - 0.25 - 0.18}] [expr {$xp1 + 0.18 + 0.40}] [expr {$w1 + 0.18}]
        R pdiff $xp0 $w0 $xp1 $w1
        R ndiff $xn0 $w0 $xn1 $w1
        set xgs [expr {$xn1 + 0.13 + 0.40}]
        R poly [expr {$xp0 - 0.13}] $wg0 [expr {$xgs + 0.20}] $wg1
        R pfet $xp0 $wg0 $xp1 $wg1
        R nfetlvt $xn0 $wg0 $xn1 $wg1
        # n-tap for the well (vdd) below the pfet
        set yn [expr {$w0 - 0.27 - 0.125}]
        R nsd [expr {$xp0 - 0.01}] [expr {$yn - 0.125}] [expr {$xp1 + 0.01}] [expr {$yn + 0.125}]
        odt::licon nsc [odt::g [expr {($xp0 + $xp1)/2.0}]] [odt::g $yn] x
        # MP: source (bottom) to the n-tap and to vdd; drain (top) to the bus
        set xpc2 [odt::g [expr {($xp0 + $xp1)/2.0}]]
        odt::licon pdc $xpc2 [odt::g $ywh] x
        odt::licon pdc $xpc2 [odt::g $ywv] x
        R li [expr {$xpc2 - 0.085}] [odt::g $yn] [expr {$xpc2 + 0.085}] [odt::g $ywh]
        # vdd to the n-tap: li down to the vdd rail's row, mcon there
        R li [expr {$xpc2 - 0.085}] [odt::g $yvd] [expr {$xpc2 + 0.085}] [odt::g $yn]
        odt::mcon $xpc2 [odt::g $yvd] x
        # MI: drain (bottom) from the vin pin (met1), source (top) to the bus
        set xnc [odt::g [expr {($xn0 + $xn1)/2.0}]]
        set nc0 [crow ndc [expr {$xn0 + 0.04}] [expr {$xn1 - 0.04}] $ywh]
        set nc1 [crow ndc [expr {$xn0 + 0.04}] [expr {$xn1 - 0.04}] $ywv]
        # the bus: both devices' top rows to the vbus rail
        R m1 0.0 $vin0 $bw $vin1
        R li [expr {$xpc2 - 0.085}] $ywv [expr {$xpc2 + 0.085}] $yvb
        odt::mcon $xpc2 $yvb x
        foreach xc $nc1 { R li [expr {$xc - 0.085}] $ywv [expr {$xc + 0.085}] $yvb }
        R li [expr {[lindex $nc1 0] - 0.085}] [expr {$yvb - 0.085}] [expr {[lindex $nc1 end] + 0.085}] [expr {$yvb + 0.085}]
        odt::mcon [lindex $nc1 0] $yvb x
        # vin pin: met1 from the left edge to MI's bottom row, under the bus rail
        set yvp [odt::g [expr {$ywh - 0.02}]]
        odt::mcon [lindex $nc0 0] [odt::g $ywh] x
        R m1 0 [expr {$yvp - 0.15}] [expr {[lindex $nc0 0] + 0.145}] [expr {$yvp + 0.15}]
        # the common gate: poly contact right of MI, met2 up to sin at the top edge
        set ysg2 [expr {($wg0 + $wg1)/2.0}]
        R poly [expr {$xgs - 0.20}] [expr {$ysg2 - 0.165}] [expr {$xgs + 0.20}] [expr {$ysg2 + 0.165}]
        odt::licon pc [odt::g $xgs] [odt::g $ysg2] y
        stack $xgs $ysg2 m2
        R m2 [expr {$xgs - 0.07}] $ysg2 [expr {$xgs + 0.07}] $py
        # --- pins of the line ----------------------------------------------------------
        odt::pin vin m1 0 [expr {$yvp - 0.15}] 0.30 [expr {$yvp + 0.15}] input
        odt::pin sin m2 [expr {$xgs - 0.07}] [expr {$py - 0.30}] [expr {$xgs + 0.07}] $py input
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
