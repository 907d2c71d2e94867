# blocks/chargeamp/layout.tcl -- the charge amplifier in Magic Tcl (sky130A), drawn by hand-written
# generators (no kit cells): one row of nfets (and the two poly resistors) inside a p-tap guard
# ring on vss, one row of pfets inside an n-tap guard ring on vdd in its n-well, a routing channel
# between the rings (met1 tracks, one per net; met2 stubs from the devices), and the MIM
# capacitors (C_f as three units on one bottom plate, C_c) stacked over the rows.
#
# Device frame (local, channel side = +y): diffusion y 0..Wf (Wf = W/nf), x 0..Ld; S/D contact
# columns at x_k = e + k p (p = L + 0.28: licon 0.17 and 0.055 to the gate on each side; e =
# 0.145, licon.5), net s on even columns, d on odd; poly gates between them joined by a poly bar
# below the diffusion with its contact right of the device; every terminal that goes to the
# channel has met1 up to the via row (y_via) and a via1 there; source columns on the rail net go
# down to the ring's met1 rail instead.  The pfet row is the same frame mirrored in y.
#
# Needs lib/magic/magic.tcl (namespace odt) sourced first.

namespace eval ca {
    variable xf {0 0 1 1}
    variable stubs {}     ;# {row x net ybase}   (ybase = via row y of the row, absolute)
    variable G            ;# geometry of the last draw
    variable cap_gap 3.2  ;# capm to capm where a top-plate island sits (1.34 + island + 1.34)
}

proc ca::X {x} { variable xf; lassign $xf ox oy sx sy; expr {$ox + $sx*$x} }
proc ca::Y {y} { variable xf; lassign $xf ox oy sx sy; expr {$oy + $sy*$y} }
proc ca::R {layers x1 y1 x2 y2} { odt::rect $layers [X $x1] [Y $y1] [X $x2] [Y $y2] }

# ---------------------------------------------------------------- transistor
# t: n (nfet_01v8_lvt) | p (pfet_01v8_lvt) | nat (nfet_03v3_nvt).  Painted at the current
# transform; returns dict: ld (length), cols {x net ...}, gx (gate contact x), gnet.
proc ca::mos {t W L nf d g s yvia rail {opts {}}} {
    set wf [odt::g [expr {double($W)/$nf}]]
    set L [odt::g $L]
    set e 0.145
    set pitch [odt::g [expr {$L + 0.28}]]
    set ld [odt::g [expr {2*$e + $nf*$pitch}]]
    switch $t {
        n   { set diff ndiff; set dc ndc; set fet nfetlvt }
        p   { set diff pdiff; set dc pdc; set fet pfetlvt }
        nat { set diff mvndiff; set dc mvndc; set fet nnfet }
    }
    R $diff 0 0 $ld $wf
    # licons along a column: from 0.06 above the bottom, 0.34 pitch, centred
    set n [expr {max(1, int(floor(($wf - 0.12 - 0.17)/0.34)) + 1)}]
    set span [expr {($n - 1)*0.34 + 0.17}]
    set yl0 [odt::g [expr {($wf - $span)/2.0}]]
    set cols {}
    for {set k 0} {$k <= $nf} {incr k} {
        set xc [odt::g [expr {$e + $k*$pitch}]]
        set net [expr {$k % 2 ? $d : $s}]
        for {set i 0} {$i < $n} {incr i} {
            set y [expr {$yl0 + $i*0.34}]
            R $dc [expr {$xc-0.085}] $y [expr {$xc+0.085}] [expr {$y+0.17}]
        }
        R li [expr {$xc-0.085}] [expr {$yl0-0.08}] [expr {$xc+0.085}] [expr {$yl0+$span+0.08}]
        # mcons on the strip
        set nm [expr {max(1, int(floor(($span + 0.16 - 0.17)/0.36)) + 1)}]
        set ms [expr {($nm - 1)*0.36 + 0.17}]
        set ym0 [odt::g [expr {$yl0 - 0.08 + ($span + 0.16 - $ms)/2.0}]]
        for {set i 0} {$i < $nm} {incr i} {
            set y [expr {$ym0 + $i*0.36}]
            R mcon [expr {$xc-0.085}] $y [expr {$xc+0.085}] [expr {$y+0.17}]
        }
        set mtop [expr {$ym0 + $ms + 0.06}]
        set mbot [expr {$ym0 - 0.06}]
        if {$net eq $rail} {
            # down to the ring rail (met1 at -rail_y)
            R m1 [expr {$xc-0.115}] [expr {-[dict get $opts rail_y] - 0.2}] [expr {$xc+0.115}] $mtop
        } else {
            R m1 [expr {$xc-0.115}] $mbot [expr {$xc+0.115}] $yvia
            via1 $xc $yvia
            lappend cols $xc $net
        }
    }
    # gates and the poly bar below the diffusion
    set bar1 -0.15; set bar0 -0.48
    set gx1last 0
    for {set k 0} {$k < $nf} {incr k} {
        set gx0 [odt::g [expr {$e + $k*$pitch + 0.085 + 0.055}]]
        set gx1 [expr {$gx0 + $L}]
        R $fet $gx0 0 $gx1 $wf
        R poly $gx0 $bar0 $gx1 0
        R poly $gx0 $wf $gx1 [expr {$wf + ($t eq "nat" ? 0.25 : 0.13)}]
        set gx1last $gx1
    }
    set gx0first [odt::g [expr {$e + 0.085 + 0.055}]]
    set pcx [odt::g [expr {$ld + 0.30}]]
    R poly $gx0first $bar0 [expr {$pcx + 0.165}] $bar1
    R pc [expr {$pcx-0.085}] -0.40 [expr {$pcx+0.085}] -0.23
    R li [expr {$pcx-0.165}] -0.40 [expr {$pcx+0.165}] -0.23
    R mcon [expr {$pcx-0.085}] -0.40 [expr {$pcx+0.085}] -0.23
    if {$g eq $rail} {
        R m1 [expr {$pcx-0.115}] [expr {-[dict get $opts rail_y] - 0.2}] [expr {$pcx+0.115}] -0.17
    } else {
        R m1 [expr {$pcx-0.115}] -0.46 [expr {$pcx+0.115}] $yvia
        via1 $pcx $yvia
        lappend cols $pcx $g
    }
    return [dict create ld $ld cols $cols wf $wf]
}

# via1 centred at local (x, y), pads elongated in y
proc ca::via1 {x y} { odt::via1 [X $x] [Y $y] y }

# ---------------------------------------------------------------- poly resistor (xhigh_po 0.35)
# Horizontal: head (xpc 0.35 x 2.16), body uhrpoly of drawn length L - 0.16 (the extractor adds
# 0.16), head; y centred on yc.  Terminals up to the via row.  Returns dict ld cols.
proc ca::res {L a b yc yvia} {
    set hl 2.16
    set body [odt::g [expr {$L - 0.16}]]
    set y0 [expr {$yc - 0.175}]; set y1 [expr {$yc + 0.175}]
    R xpc 0 $y0 $hl $y1
    R uhrpoly $hl $y0 [expr {$hl + $body}] $y1
    R xpc [expr {$hl + $body}] $y0 [expr {2*$hl + $body}] $y1
    set ld [expr {2*$hl + $body}]
    set cols {}
    foreach x0 [list 0 [expr {$hl + $body}]] net [list $a $b] {
        R li [expr {$x0 + 0.1}] $y0 [expr {$x0 + $hl - 0.1}] $y1
        set xm [odt::g [expr {$x0 + $hl/2.0}]]
        R mcon [expr {$xm-0.085}] [expr {$yc-0.085}] [expr {$xm+0.085}] [expr {$yc+0.085}]
        R m1 [expr {$xm-0.115}] [expr {$yc-0.145}] [expr {$xm+0.115}] $yvia
        via1 $xm $yvia
        lappend cols $xm $net
    }
    return [dict create ld $ld cols $cols]
}

# ---------------------------------------------------------------- guard rings
# Closed tap ring, inner box x0..x1 y0..y1 (absolute), width 0.41: tap + licons + li all round,
# mcon + met1 on the rail side (bottom for the p-tap ring, top for the n-tap ring).
proc ca::ring {kind x0 y0 x1 y1 railside} {
    set w 0.41
    set tap [expr {$kind eq "p" ? "psd" : "nsd"}]
    set tc [expr {$kind eq "p" ? "psc" : "nsc"}]
    set X0 [expr {$x0 - $w}]; set Y0 [expr {$y0 - $w}]; set X1 [expr {$x1 + $w}]; set Y1 [expr {$y1 + $w}]
    foreach r [list [list $X0 $Y0 $X1 $y0] [list $X0 $y1 $X1 $Y1] [list $X0 $y0 $x0 $y1] [list $x1 $y0 $X1 $y1]] {
        lassign $r a b c d
        odt::rect $tap $a $b $c $d
    }
    foreach r [list [list $X0 $Y0 $X1 $y0] [list $X0 $y1 $X1 $Y1] [list $X0 $Y0 $x0 $Y1] [list $x1 $Y0 $X1 $Y1]] {
        lassign $r a b c d
        odt::rect li [expr {$a+0.04}] [expr {$b+0.04}] [expr {$c-0.04}] [expr {$d-0.04}]
    }
    # licons along each side, 0.34 pitch, 0.12 from the ring's corners
    foreach side {b t l r} {
        switch $side {
            b { set xs [expr {$X0+0.3}]; set xe [expr {$X1-0.3}]; set yc [expr {$Y0+$w/2}]; set horiz 1 }
            t { set xs [expr {$X0+0.3}]; set xe [expr {$X1-0.3}]; set yc [expr {$Y1-$w/2}]; set horiz 1 }
            l { set xs [expr {$Y0+0.7}]; set xe [expr {$Y1-0.7}]; set yc [expr {$X0+$w/2}]; set horiz 0 }
            r { set xs [expr {$Y0+0.7}]; set xe [expr {$Y1-0.7}]; set yc [expr {$X1-$w/2}]; set horiz 0 }
        }
        set n [expr {int(floor(($xe - $xs - 0.17)/0.34)) + 1}]
        for {set i 0} {$i < $n} {incr i} {
            set c [odt::g [expr {$xs + 0.085 + $i*0.34}]]
            set yy [odt::g $yc]
            if {$horiz} { odt::rect $tc [expr {$c-0.085}] [expr {$yy-0.085}] [expr {$c+0.085}] [expr {$yy+0.085}]
            } else      { odt::rect $tc [expr {$yy-0.085}] [expr {$c-0.085}] [expr {$yy+0.085}] [expr {$c+0.085}] }
        }
    }
    # met1 rail with mcons on the rail side
    set yr [expr {$railside eq "b" ? $Y0 + $w/2 : $Y1 - $w/2}]
    set yr [odt::g $yr]
    odt::rect m1 [expr {$X0+0.1}] [expr {$yr-0.145}] [expr {$X1-0.1}] [expr {$yr+0.145}]
    set n [expr {int(floor(($X1 - $X0 - 0.6 - 0.17)/0.36)) + 1}]
    for {set i 0} {$i < $n} {incr i} {
        set c [odt::g [expr {$X0 + 0.3 + 0.085 + $i*0.36}]]
        odt::rect mcon [expr {$c-0.085}] [expr {$yr-0.085}] [expr {$c+0.085}] [expr {$yr+0.085}]
    }
    return [list $X0 $Y0 $X1 $Y1 $yr]
}

# ---------------------------------------------------------------- MIM capacitor unit
# capm w x w at (x0, y0); met3 plate painted by the caller; mimcap contact inset 0.2 (with met4
# over it, the top plate).
proc ca::mim {x0 y0 w} {
    odt::rect mimcap $x0 $y0 [expr {$x0 + $w}] [expr {$y0 + $w}]
    odt::rect mimcapcontact [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x0 + $w - 0.2}] [expr {$y0 + $w - 0.2}]
    odt::rect m4 [expr {$x0 + 0.15}] [expr {$y0 + 0.15}] [expr {$x0 + $w - 0.15}] [expr {$y0 + $w - 0.15}]
}
# via2 + via3 island (met3 0.6 x 0.6) at (x, y): met2 below, met4 above
proc ca::island {x y} {
    odt::rect m3 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
    odt::rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    odt::rect m4 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
}
proc ca::via2 {x y} { odt::via2 $x $y y }

# ---------------------------------------------------------------- the block
# p: dict of sizes (see block.tcl geom_params): device list under key devs:
#   {name type W L nf d g s}   type n | p | nat | res (W unused, nf 1, d/s the two ends)
# and caps {cf_w cf_n cc_w}.  name: cell name.  opts: fault hooks.
proc ca::draw {p {name chargeamp} {opts {}}} {
    variable xf; variable stubs; variable G; variable cap_gap
    odt::init
    odt::newcell $name
    set stubs {}
    set nrow {}; set prow {}
    foreach dv [dict get $p devs] {
        lassign $dv nm t
        if {$t eq "p"} { lappend prow $dv } else { lappend nrow $dv }
    }
    set wmax 0
    foreach dv [dict get $p devs] {
        lassign $dv nm t W L nf
        if {$t ne "res"} { set wmax [expr {max($wmax, double($W)/$nf)}] }
    }
    set wmax [odt::g $wmax]
    set yvia [odt::g [expr {$wmax + 0.45}]]
    set rail_y 1.02
    # ----- n row: devices left to right (natives and resistors need wider spacing)
    set x 1.0
    set G [dict create]
    set nstub {}; set pstub {}
    foreach dv $nrow {
        lassign $dv nm t W L nf d g s
        if {$t in {nat res}} { set x [expr {$x + 0.8}] }
        set xf [list $x 0 1 1]
        if {$t eq "res"} {
            set r [res $L $d $s [expr {$wmax/2.0}] $yvia]
        } else {
            set r [mos $t $W $L $nf $d $g $s $yvia vss [dict create rail_y $rail_y]]
        }
        foreach {cx net} [dict get $r cols] { lappend nstub [list [X $cx] $net $yvia n] }
        dict set G dev $nm [list $x [dict get $r ld]]
        set x [odt::g [expr {$x + [dict get $r ld] + ($t in {nat res} ? 1.6 : 0.85)}]]
    }
    set nlen $x
    # ----- p row: placed after the channel height is known; first collect nets
    set nets_n [lsort -unique [concat [lmap s $nstub {lindex $s 1}] vss]]
    # p-row stubs need the same pass: paint into a scratch transform far away, then repaint
    set pdev {}
    set x 1.0
    foreach dv $prow {
        lassign $dv nm t W L nf d g s
        lappend pdev [list $dv $x]
        set pitch [expr {$L + 0.28}]
        set ld [expr {0.29 + $nf*$pitch}]
        set x [odt::g [expr {$x + $ld + 0.85}]]
    }
    set plen $x
    set nets_p {}
    foreach pd $pdev {
        lassign [lindex $pd 0] nm t W L nf d g s
        foreach n [list $d $s $g] { if {$n ne "vdd"} { lappend nets_p $n } }
    }
    set nets_p [lsort -unique $nets_p]
    # ----- channel tracks: n-only nets at the bottom, shared in the middle, p-only at the top;
    # the ports on the left come first within their class
    set ports {sum out vcm vref rst az amp vss}
    set all [lsort -unique [concat $nets_n $nets_p [dict get $p capnets] vss]]
    set order {}
    foreach cls {n both p} {
        foreach net $all {
            set inn [expr {$net in $nets_n}]; set inp [expr {$net in $nets_p}]
            set c [expr {$inn && $inp ? "both" : ($inn ? "n" : ($inp ? "p" : "both"))}]
            if {$c eq $cls} { lappend order $net }
        }
    }
    set ytop_n [expr {$wmax + 1.21}]        ;# n ring inner top + ring width
    set ch0 [expr {$ytop_n + 0.41 + 0.6}]
    set tp 0.52
    set track [dict create]
    set i 0
    foreach net $order { dict set track $net [odt::g [expr {$ch0 + $i*$tp}]]; incr i }
    set ch1 [expr {$ch0 + ($i - 1)*$tp + 0.6}]
    # p row frame: mirrored, its via row 1.0 above the channel top
    set ypvia [odt::g [expr {$ch1 + 0.41 + 0.41 + 0.6}]]
    set yp0 [odt::g [expr {$ypvia + $yvia}]]      ;# local y 0 (diffusion edge) of the p row
    # shift p devices right until no p stub meets an n stub it crosses
    set placed {}
    set x 1.0
    foreach pd $pdev {
        lassign $pd dv
        lassign $dv nm t W L nf d g s
        for {set tries 0} {$tries < 40} {incr tries} {
            set cols [mos_cols $W $L $nf $d $g $s vdd]
            set bad 0
            foreach {cx net} $cols {
                set ax [expr {$x + $cx}]
                foreach ns $nstub {
                    lassign $ns nx nnet
                    if {abs($ax - $nx) < 0.5 && [dict get $track $nnet] >= [dict get $track $net] - 0.01} { set bad 1 }
                }
            }
            if {!$bad} break
            set x [odt::g [expr {$x + 0.25}]]
        }
        lappend placed [list $dv $x]
        set pitch [expr {$L + 0.28}]
        set x [odt::g [expr {$x + 0.29 + $nf*$pitch + 0.85}]]
    }
    set plen $x
    foreach pl $placed {
        lassign $pl dv x
        lassign $dv nm t W L nf d g s
        set xf [list $x $yp0 1 -1]
        set r [mos p $W $L $nf $d $g $s $yvia vdd [dict create rail_y $rail_y]]
        foreach {cx net} [dict get $r cols] { lappend pstub [list [X $cx] $net $ypvia p] }
        dict set G dev $nm [list $x [dict get $r ld]]
    }
    set xf {0 0 1 1}
    # ----- the vss track ties to the n ring (a stub from the ring's top edge)
    set len [expr {max($nlen, $plen)}]
    # ----- rings
    set nr [ring p 0.35 -$rail_y [expr {$len - 0.2}] [expr {$wmax + 0.8}] b]
    set pr [ring n 0.35 [expr {$yp0 - $wmax - 0.8}] [expr {$len - 0.2}] [expr {$yp0 + $rail_y}] t]
    lassign $pr pX0 pY0 pX1 pY1 pyr
    odt::rect nwell [expr {$pX0 - 0.2}] [expr {$pY0 - 0.2}] [expr {$pX1 + 0.2}] [expr {$pY1 + 0.2}]
    lassign $nr nX0 nY0 nX1 nY1 nyr
    # tie: the vss track to the n ring's top edge, left of every device (mcon + met1 + via1)
    set tx 0.55
    set tyy [odt::g [expr {$nY1 - 0.205}]]
    odt::rect mcon [expr {$tx-0.085}] [expr {$tyy-0.085}] [expr {$tx+0.085}] [expr {$tyy+0.085}]
    odt::rect m1 [expr {$tx-0.115}] [expr {$tyy-0.145}] [expr {$tx+0.115}] [expr {$tyy+0.145}]
    odt::via1 $tx $tyy y
    lappend nstub [list $tx vss $tyy n]
    # ----- caps (over the rows): C_f units share one bottom plate (out), then two islands for the
    # top plates, then C_c (centred on the channel).  The whole row slides right until every
    # landing (via1 + via2 on its track) clears the stubs of other nets.
    set cfw [dict get $p cf_w]; set cfn [dict get $p cf_n]; set ccw [dict get $p cc_w]
    set gap 1.3
    set cy0 [expr {$nY0 + 0.3}]
    set ymid [expr {($ch0 + $ch1)/2.0}]
    set ccy0 [odt::g [expr {$ymid - $ccw/2.0}]]
    set allstub [concat $nstub $pstub]
    set ok 0
    for {set off 0.0} {$off < 12.0} {set off [expr {$off + 0.1}]} {
        set cx0 [odt::g [expr {1.0 + $off}]]
        set capx {}
        for {set k 0} {$k < $cfn} {incr k} { lappend capx [odt::g [expr {$cx0 + $k*($cfw + $gap)}]] }
        set cfx1 [expr {[lindex $capx end] + $cfw}]
        set isx1 [odt::g [expr {$cfx1 + 0.2 + 1.34 + 0.35}]]
        set isx2 [odt::g [expr {$isx1 + 1.0}]]
        set ccx [odt::g [expr {$isx2 + 0.3 + 1.34 + 0.05}]]
        set want [list \
            [list [expr {[lindex $capx 0] + $cfw + $gap/2.0}] 0.35 [dict get $p cf_bot] plate] \
            [list [expr {$ccx + $ccw + 0.7}] 0.25 [dict get $p cc_bot] plate] \
            [list $isx1 0.0 [dict get $p cf_top] island] \
            [list $isx2 0.0 [dict get $p cc_top] island]]
        set land {}
        foreach w $want {
            lassign $w x0 rg net kind
            set lx [free_x $x0 $rg [dict get $track $net] $allstub $track]
            if {$lx eq ""} break
            lappend land [list $lx $net $kind]
        }
        if {[llength $land] == 4} { set ok 1; break }
    }
    if {!$ok} { error "ca::draw: no place for the capacitor terminals over the channel" }
    odt::rect m3 [expr {$cx0 - 0.2}] [expr {$cy0 - 0.2}] [expr {$cfx1 + 0.2}] [expr {$cy0 + $cfw + 0.2}]
    foreach cx $capx { mim $cx $cy0 $cfw }
    foreach cx [lrange $capx 1 end] {
        odt::rect m4 [expr {$cx - $gap - 0.2}] [expr {$cy0 + 0.15}] [expr {$cx + 0.2}] [expr {$cy0 + $cfw - 0.15}]
    }
    odt::rect m3 [expr {$ccx - 0.2}] [expr {$ccy0 - 0.2}] [expr {$ccx + $ccw + 1.2}] [expr {$ccy0 + $ccw + 0.2}]
    mim $ccx $ccy0 $ccw
    set G [dict merge $G [dict create capx $capx cy0 $cy0 cfw $cfw ccx $ccx ccy0 $ccy0 ccw $ccw isx1 $isx1 isx2 $isx2]]
    foreach l $land {
        lassign $l lx net kind
        set ty [dict get $track $net]
        odt::via1 $lx $ty y
        via2 $lx $ty
        if {$kind eq "island"} { island $lx $ty }
    }
    lassign [lindex $land 2] l1x; lassign [lindex $land 3] l2x
    set y1 [dict get $track [dict get $p cf_top]]; set y2 [dict get $track [dict get $p cc_top]]
    odt::rect m4 [expr {$cfx1 - 0.5}] [expr {$y1 - 0.3}] [expr {$l1x + 0.3}] [expr {$y1 + 0.3}]
    odt::rect m4 [expr {$l2x - 0.3}] [expr {$y2 - 0.3}] [expr {$ccx + 0.5}] [expr {$y2 + 0.3}]
    foreach l $land { lappend allstub [list [lindex $l 0] [lindex $l 1] [dict get $track [lindex $l 1]] land] }
    # ----- stubs (met2) from the via rows to the tracks, and the tracks (met1)
    set span [dict create]
    foreach s $allstub {
        lassign $s sx net y0 row
        set ty [dict get $track $net]
        if {$row ne "land"} {
            odt::rect m2 [expr {$sx-0.07}] [expr {min($y0,$ty)}] [expr {$sx+0.07}] [expr {max($y0,$ty)}]
            odt::via1 $sx $ty y
        }
        if {![dict exists $span $net]} { dict set span $net [list $sx $sx] }
        lassign [dict get $span $net] a b
        dict set span $net [list [expr {min($a,$sx)}] [expr {max($b,$sx)}]]
    }
    # ports enter from the left edge: their tracks run to x = 0
    set xl [expr {$nX0 - 0.5}]
    dict for {net ab} $span {
        lassign $ab a b
        if {$net in $ports} { set a $xl }
        set ty [dict get $track $net]
        odt::rect m1 [expr {$a - 0.15}] [expr {$ty - 0.1}] [expr {$b + 0.15}] [expr {$ty + 0.1}]
    }
    # ----- labels and ports, in the subckt order
    set k 0
    foreach pn {sum out vcm vref rst az amp} {
        set ty [dict get $track $pn]
        set cls [expr {$pn in {sum} ? "inout" : ($pn eq "out" ? "output" : "input")}]
        odt::pin $pn m1 $xl [expr {$ty - 0.1}] [expr {$xl + 0.3}] [expr {$ty + 0.1}] $cls signal
    }
    odt::pin vdd m1 [expr {$pX0 + 0.1}] [expr {$pyr - 0.145}] [expr {$pX0 + 0.4}] [expr {$pyr + 0.145}] inout power
    odt::pin vss m1 [expr {$nX0 + 0.1}] [expr {$nyr - 0.145}] [expr {$nX0 + 0.4}] [expr {$nyr + 0.145}] inout ground
    # internal node labels the benches read (vo) and the nets the checks name
    foreach net {vo x z mid} {
        if {[dict exists $track $net]} {
            set ty [dict get $track $net]
            lassign [dict get $span $net] a b
            odt::box [expr {$a + 0.02}] [expr {$ty - 0.05}] [expr {$a + 0.08}] [expr {$ty + 0.05}]
            label $net c m1
        }
    }
    set bx0 [expr {min($nX0, $pX0, $xl - 0.15) - 0.2}]
    set by0 [expr {min($nY0, $cy0 - 0.2)}]
    set bx1 [expr {max($pX1 + 0.2, $ccx + $ccw + 1.2)}]
    set by1 [expr {max($pY1 + 0.2, $cy0 + $cfw + 0.2, $ccy0 + $ccw + 0.2)}]
    dict set G bbox [list $bx0 $by0 $bx1 $by1]
    dict set G track $track
    save $name
    return $G
}

# Channel-side terminal columns of a device as mos would draw them (local x, net), without painting.
proc ca::mos_cols {W L nf d g s rail} {
    set L [odt::g $L]
    set e 0.145
    set pitch [odt::g [expr {$L + 0.28}]]
    set ld [odt::g [expr {2*$e + $nf*$pitch}]]
    set cols {}
    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 ? $d : $s}]
        if {$net ne $rail} { lappend cols [odt::g [expr {$e + $k*$pitch}]] $net }
    }
    if {$g ne $rail} { lappend cols [odt::g [expr {$ld + 0.30}]] $g }
    return $cols
}

# An x near x0 (within +-range) where a landing (via pads 0.32 wide) on track y of NET clears every
# stub of another net that crosses y and every via of another net's track.
proc ca::free_x {x0 range ty stubs track} {
    for {set d 0.0} {$d <= $range + 1e-9} {set d [expr {$d + 0.05}]} {
        foreach x [list [expr {$x0 + $d}] [expr {$x0 - $d}]] {
            set ok 1
            foreach s $stubs {
                lassign $s sx net y0 row
                if {abs($sx - $x) >= 0.6} continue
                set sty [dict get $track $net]
                if {$sty == $ty} continue
                # another net's stub at this x: in the way when it spans this track's y
                if {$ty >= min($y0, $sty) - 0.4 && $ty <= max($y0, $sty) + 0.4} { set ok 0; break }
            }
            if {$ok} { return [odt::g $x] }
        }
    }
    return ""
}

# ---------------------------------------------------------------- planted faults
# ca::fault KIND NAME P: a faulty copy of the block.
#   open     the out track cut between its port and the rest (port disconnected)
#   short    a met1 bar joining the vcm and vref tracks at the left edge
#   spacing  a met1 bar 0.10 um from the vss ring rail (met1.2 0.14)
#   wide     the input device M1 drawn 4x wide (key device mis-sized)
proc ca::fault {kind name p} {
    switch $kind {
        wide {
            set devs {}
            foreach dv [dict get $p devs] {
                if {[lindex $dv 0] eq "M1"} { lset dv 2 [expr {4*[lindex $dv 2]}] }
                lappend devs $dv
            }
            dict set p devs $devs
            draw $p $name
        }
        open {
            set g [draw $p $name]
            set ty [dict get $g track out]
            lassign [dict get $g bbox] bx0
            load $name
            # between the port label (x0 .. x0 + 0.3 from the left end) and the first stub
            odt::erase_rect m1 [expr {$bx0 + 0.8}] [expr {$ty - 0.2}] [expr {$bx0 + 1.0}] [expr {$ty + 0.2}]
            save $name
        }
        short {
            set g [draw $p $name]
            set t [dict get $g track]
            lassign [dict get $g bbox] bx0
            load $name
            set a [dict get $t vcm]; set b [dict get $t vref]
            odt::rect m1 [expr {$bx0 + 0.8}] [expr {min($a,$b)}] [expr {$bx0 + 1.0}] [expr {max($a,$b)}]
            save $name
        }
        spacing {
            set g [draw $p $name]
            lassign [dict get $g bbox] bx0 by0
            load $name
            # the vss rail's met1 starts 0.06 above the ring's outer edge (by0): a bar 0.10 below it
            odt::rect m1 [expr {$bx0 + 2.0}] [expr {$by0 - 0.5}] [expr {$bx0 + 3.0}] [expr {$by0 - 0.04}]
            save $name
        }
        default { error "ca::fault: unknown kind $kind" }
    }
    return $name
}
