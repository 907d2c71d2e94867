# blocks/mdac/layout.tcl -- the MDAC drawn flat in Magic Tcl from the sizes (sky130A).
#
# Needs lib/magic/magic.tcl (namespace odt) sourced first.  mdac::draw P draws cell "mdac";
# P holds the sizes (blocks/mdac/block.tcl geom_params): unit side w, pitches px py, the
# weight array nc x nr, the placement (site "c,r" -> b<k> | dum), the bit switch widths wb,
# the shared switch width wsh.
#
# Frame: site (c, r) of the (nc+2) x (nr+2) lattice is centred at (c*px, r*py).
#   unit (every site alike, so every weight sees the same surroundings):
#     capm w x w at the centre; met3 plate w + 2*capm.3 wide, reaching down 0.405 um below the
#     capm (as far as capm.11 lets it come to the next row) where a via2 (capm.8 from the capm)
#     takes it to a met2 pad; weights: via3 (mimcc) to the row's met4 strap; dummies: no via3
#     (top plate floating), plate on vss.
#   top side: one met4 strap per weight row over the unit centres (over the side dummies too,
#     not over the top and bottom dummy rows), joined by a met4 spine left of the array: `sum`.
#   bottom side: each weight unit's via2 pad -> met2 stub -> via1 -> its bit's met1 track in
#     the column (slots +-0.17, +-0.51 um: under the plates, which shield them from sum); where
#     the tracks cross the gaps between rows a met2 strip on vss covers them; the tracks run
#     down out of the array to one met2 bus per bit in the channel below it.  Dummies: met2
#     lines along the top and bottom dummy rows and met1 tracks in the side columns, to vss.
#   probe drawing (::mdac::PROBE set, diagnosis for the extraction report): each weight
#     unit's plate is its own net (no via1 to its track), labelled u_<c>_<r>.
#   channel: buses bp<N-1>..bp0 (upper part; the weight tracks end there), then x, vref, vin,
#     ra, rb (lower part, reached only by the switches' source/drain strips).
#   row A (native switches, thick oxide): pairs D1 | G1 | S | G2 | D2 with a shared source,
#     centred on the column boundaries (where no weight track comes down), tops aligned under
#     the channel, gate contacts below: bit k: x | b<k> | bp<k> | bn<k> | vref;
#     MA: vin | sign | ra | sgn | vref;  MB: vref | sign | rb | sgn | vin;  MP: ra | p1 | x | p2 | rb
#     (the shared switches as two pairs of half width each: netgen adds parallel widths).
#   row B (thin oxide): p-tap strip + vss rail (met2), the inverters b<k> -> bn<k> and
#     sign -> sgn under their pairs, n-well with n-tap strip + vdd rail; gate lines (met1) from
#     the pairs run down through it to the pins at the bottom edge; met2 jumpers join the
#     shared pairs' gate lines (sign, sgn, p1, p2).

namespace eval mdac {
    variable P
    variable G            ;# geometry of the last drawing (for faults and reports)
    variable SLOTS {-0.17 0.17 -0.51 0.51}
}

proc mdac::R {layers x1 y1 x2 y2} { odt::rect $layers [odt::g $x1] [odt::g $y1] [odt::g $x2] [odt::g $y2] }

# ---------------------------------------------------------------- one unit capacitor site
proc mdac::unit {X Y w weight {lc ""}} {
    set e 0.14
    set h [expr {$w/2.0}]
    # (lc: a planted fault's capm side along y, the plate and vias as drawn for w)
    set hc [expr {$lc eq "" ? $h : $lc/2.0}]
    # the plate reaches down by the via2 tab's depth over its whole width (as far as capm.11
    # lets it come to the next row's capm): it shields the routing below it from sum
    R m3 [expr {$X-$h-$e}] [expr {$Y-$h-0.405}] [expr {$X+$h+$e}] [expr {$Y+$h+$e}]
    R mimcap [expr {$X-$h}] [expr {$Y-$hc}] [expr {$X+$h}] [expr {$Y+$hc}]
    if {$weight} { R mimcc [expr {$X-0.16}] [expr {$Y-0.16}] [expr {$X+0.16}] [expr {$Y+0.16}] }
    # via2 tab: via2 0.1 um (capm.8) below the capm
    set yv [expr {$Y - $h - 0.24}]
    odt::via2 [odt::g $X] [odt::g $yv] x
    return $yv
}

# ---------------------------------------------------------------- native switch pair
# Pair centred on x_s, diffusion top at yt, width W (um): D1 | G1 | S | G2 | D2, L = 0.5.
# Source/drain strips: li + mcon + met1 rising to y_up(D1 S D2); gates contacted below, met1
# lines down to y_dn(G1 G2).  Returns dict of pin x positions.
proc mdac::pair {xs yt W up dn {L 0.5}} {
    set d 0.29
    set x0 [expr {$xs - 1.5*$d - $L}]
    set x1 [expr {$xs + 1.5*$d + $L}]
    set yb [expr {$yt - $W}]
    R mvndiff $x0 $yb $x1 $yt
    set g1 [list [expr {$xs - 0.5*$d - $L}] [expr {$xs - 0.5*$d}]]
    set g2 [list [expr {$xs + 0.5*$d}] [expr {$xs + 0.5*$d + $L}]]
    foreach g [list $g1 $g2] { R nnfet [lindex $g 0] $yb [lindex $g 1] $yt }
    set cx [list [expr {$xs - $d - $L}] $xs [expr {$xs + $d + $L}]]
    foreach c $cx yu $up {
        R mvndiffc [expr {$c-0.085}] [expr {$yb+0.06}] [expr {$c+0.085}] [expr {$yt-0.06}]
        R li [expr {$c-0.085}] [expr {$yb-0.02}] [expr {$c+0.085}] [expr {$yt+0.02}]
        R mcon [expr {$c-0.085}] [expr {$yb+0.06}] [expr {$c+0.085}] [expr {$yt-0.06}]
        R m1 [expr {$c-0.115}] $yb [expr {$c+0.115}] $yu
    }
    set gx {}
    foreach g [list $g1 $g2] yd $dn {
        lassign $g a b
        set gc [expr {($a + $b)/2.0}]
        lappend gx $gc
        R poly $a [expr {$yb - 0.44}] $b [expr {$yt + 0.13}]
        set cy0 [expr {$yb - 0.36}]
        R pc [expr {$gc-0.085}] $cy0 [expr {$gc+0.085}] [expr {$cy0+0.17}]
        R li [expr {$gc-0.165}] $cy0 [expr {$gc+0.165}] [expr {$cy0+0.17}]
        R mcon [expr {$gc-0.085}] $cy0 [expr {$gc+0.085}] [expr {$cy0+0.17}]
        R m1 [expr {$gc-0.115}] $yd [expr {$gc+0.115}] [expr {$cy0+0.23}]
    }
    return [dict create d1 [lindex $cx 0] s [lindex $cx 1] d2 [lindex $cx 2] g1 [lindex $gx 0] g2 [lindex $gx 1] \
        x0 $x0 x1 $x1 yb $yb]
}

# ---------------------------------------------------------------- inverter under a pair
# Input on the met1 line at xin, output on the met1 line at xout (xout > xin + 0.6).  Row B
# frame: p-tap strip centre ypt, n-tap strip centre ynt (ynt < ypt).  nfet lvt below the p-tap,
# pfet hvt above the n-tap; S contacts joined to the tap strips by li.
proc mdac::inverter {xin xout ypt ynt wn wp} {
    set xd $xout                      ;# drain contact centre under the output line
    set xsrc [expr {$xd - 0.43}]      ;# source contact centre
    set gp0 [expr {$xd - 0.29}]; set gp1 [expr {$xd - 0.14}]
    set dx0 [expr {$xsrc - 0.125}]; set dx1 [expr {$xd + 0.125}]
    # nfet: 0.27 below the p-tap diffusion (which spans ypt +- 0.165)
    set n1 [expr {$ypt - 0.165 - 0.27}]; set n0 [expr {$n1 - $wn}]
    # pfet: 0.27 above the n-tap diffusion
    set p0 [expr {$ynt + 0.165 + 0.27}]; set p1 [expr {$p0 + $wp}]
    R ndiff $dx0 $n0 $dx1 $n1
    R nfetlvt $gp0 $n0 $gp1 $n1
    R pdiff $dx0 $p0 $dx1 $p1
    R pfethvt $gp0 $p0 $gp1 $p1
    foreach {t y0 y1} [list ndc $n0 $n1 pdc $p0 $p1] {
        foreach c [list $xsrc $xd] {
            R $t [expr {$c-0.085}] [expr {$y0+0.06}] [expr {$c+0.085}] [expr {$y1-0.06}]
            R li [expr {$c-0.085}] [expr {$y0-0.02}] [expr {$c+0.085}] [expr {$y1+0.02}]
        }
    }
    # sources to the tap strips
    R li [expr {$xsrc-0.085}] $n0 [expr {$xsrc+0.085}] $ypt
    R li [expr {$xsrc-0.085}] $ynt [expr {$xsrc+0.085}] $p1
    # drains joined, mcon to the output line
    R li [expr {$xd-0.085}] $p0 [expr {$xd+0.085}] $n1
    set ym [expr {($p1 + $n0)/2.0}]
    R mcon [expr {$xd-0.085}] [expr {$ym-0.085}] [expr {$xd+0.085}] [expr {$ym+0.085}]
    # gate poly, and to the input line through a poly contact between the diffusions
    R poly $gp0 [expr {$p0 - 0.13}] $gp1 [expr {$n1 + 0.13}]
    set yc [expr {($p1 + $n0)/2.0}]
    R poly [expr {$xin - 0.135}] [expr {$yc - 0.165}] $gp1 [expr {$yc + 0.165}]
    R pc [expr {$xin-0.085}] [expr {$yc-0.085}] [expr {$xin+0.085}] [expr {$yc+0.085}]
    R li [expr {$xin-0.085}] [expr {$yc-0.165}] [expr {$xin+0.085}] [expr {$yc+0.165}]
    R mcon [expr {$xin-0.085}] [expr {$yc-0.085}] [expr {$xin+0.085}] [expr {$yc+0.085}]
    # n-well around the pfet (difftap.8 0.18) down over the n-tap strip
    return [list [expr {$dx0 - 0.18}] [expr {$p1 + 0.18}] [expr {$dx1 + 0.18}]]
}

# ---------------------------------------------------------------- the whole block
proc mdac::draw {p {name mdac}} {
    variable P; variable G; variable SLOTS
    set P $p
    odt::init
    odt::newcell $name
    dict with p {}
    set C [expr {$nc + 2}]; set Rr [expr {$nr + 2}]
    set X {apply {{c} {upvar 1 px px; expr {$c*$px}}}}
    # ---- array
    set yv {}
    for {set r 0} {$r < $Rr} {incr r} {
        for {set c 0} {$c < $C} {incr c} {
            set net [dict get $place $c,$r]
            # (planted fault half_msb: the MSB's units with a capm side of that length)
            set lc [expr {[dict exists $p half_msb] && $net eq "b[expr {$bits - 1}]" ? [dict get $p half_msb] : ""}]
            set v [unit [expr {$c*$px}] [expr {$r*$py}] $w [expr {$net ne "dum"}] $lc]
        }
        lappend yv $v
    }
    # ---- sum: met4 straps over every row, spine on the left
    set xsp1 [expr {-$px/2.0 - 0.6}]; set xsp0 [expr {$xsp1 - 1.0}]
    set xr [expr {($C-1)*$px + $w/2.0 + 0.14}]
    # (no strap over the top and bottom dummy rows: it would reach the channel buses below)
    for {set r 1} {$r < $Rr-1} {incr r} {
        set Y [expr {$r*$py}]
        R m4 $xsp0 [expr {$Y - 0.2}] $xr [expr {$Y + 0.2}]
    }
    R m4 $xsp0 [expr {$py - 0.2}] $xsp1 [expr {($Rr-2)*$py + 0.2}]
    # ---- dummies to vss: top and bottom met2 lines, side column met1 tracks
    set xl [expr {-0.9}]; set xrr [expr {($C-1)*$px + 0.9}]
    foreach r [list 0 [expr {$Rr-1}]] {
        set y [lindex $yv $r]
        R m2 $xl [expr {$y - 0.14}] $xrr [expr {$y + 0.14}]
    }
    foreach c [list 0 [expr {$C-1}]] dx {-0.72 0.72} {
        set xt [expr {$c*$px + $dx}]
        R m1 [expr {$xt-0.07}] [lindex $yv 0] [expr {$xt+0.07}] [lindex $yv end]
        for {set r 0} {$r < $Rr} {incr r} {
            set y [lindex $yv $r]
            if {$r > 0 && $r < $Rr-1} { R m2 [expr {min($c*$px, $xt)}] [expr {$y-0.16}] [expr {max($c*$px, $xt)}] [expr {$y+0.16}] }
            odt::via1 [odt::g $xt] [odt::g $y] y
        }
    }
    # vss met2 shields over the tracks where they cross the gaps between the rows' plates
    for {set r 1} {$r < $Rr} {incr r} {
        set Y [expr {$r*$py}]
        R m2 $xl [expr {$Y - $w/2.0 - 1.5}] $xrr [expr {$Y - $w/2.0 - 0.56}]
        foreach xt [list -0.72 [expr {($C-1)*$px + 0.72}]] {
            odt::via1 [odt::g $xt] [odt::g [expr {$Y - $w/2.0 - 1.03}]] y
        }
    }
    # ---- channel tracks
    set N $bits
    set yb [lindex $yv 0]
    set tracks {}
    for {set k [expr {$N-1}]} {$k >= 0} {incr k -1} { lappend tracks bp$k }
    lappend tracks x vref vin ra rb
    set ty [dict create]
    set i 0
    foreach t $tracks { dict set ty $t [expr {$yb - 0.75 - $i*0.5}]; incr i }
    set ylow [dict get $ty rb]
    # ---- weight tracks in the columns
    set xspan [dict create]
    for {set c 1} {$c <= $nc} {incr c} {
        set nets {}
        for {set r [expr {$Rr-2}]} {$r >= 1} {incr r -1} {
            set net [dict get $place $c,$r]
            if {$net ni $nets} { lappend nets $net }
        }
        if {[llength $nets] > [llength $SLOTS]} { error "column $c needs [llength $nets] tracks, [llength $SLOTS] fit" }
        set slot [dict create]
        foreach n [lsort -dictionary $nets] s [lrange $SLOTS 0 [expr {[llength $nets]-1}]] { dict set slot $n $s }
        set top [dict create]
        for {set r 1} {$r <= $nr} {incr r} {
            set net [dict get $place $c,$r]
            set xt [expr {$c*$px + [dict get $slot $net]}]
            set y [lindex $yv $r]
            R m2 [expr {min($c*$px, $xt)}] [expr {$y-0.16}] [expr {max($c*$px, $xt)}] [expr {$y+0.16}]
            if {[info exists ::mdac::PROBE]} {
                # (diagnosis only) each plate its own net: no via to the track, a label on the plate
                odt::box [expr {$c*$px - 0.05}] [expr {$r*$py - 0.05}] [expr {$c*$px + 0.05}] [expr {$r*$py + 0.05}]
                label u_${c}_$r c m3
            } else {
                odt::via1 [odt::g $xt] [odt::g $y] y
            }
            if {![dict exists $top $net] || $y > [dict get $top $net]} { dict set top $net $y }
        }
        dict for {net yt} $top {
            set xt [expr {$c*$px + [dict get $slot $net]}]
            set bus bp[string range $net 1 end]
            set yt2 [dict get $ty $bus]
            R m1 [expr {$xt-0.07}] $yt2 [expr {$xt+0.07}] $yt
            odt::via1 [odt::g $xt] [odt::g $yt2] y
            dict lappend xspan $bus $xt
        }
    }
    # the side dummy columns' vss tracks run down past the channel to row B's vss rail
    # ---- row A: pairs on the column boundaries
    set wb2 [expr {$wsh/2.0}]
    set slices {}
    foreach f {1 2} { lappend slices [list MA$f $wb2 {vin ra vref} {sign sgn} [expr {$f == 1}]] }
    foreach f {1 2} { lappend slices [list MB$f $wb2 {vref rb vin} {sign sgn} 0] }
    foreach f {1 2} { lappend slices [list MP$f $wb2 {ra x rb} {p1 p2} 0] }
    for {set k 0} {$k < $N} {incr k} { lappend slices [list B$k [lindex $wb $k] [list x bp$k vref] [list b$k bn$k] 1] }
    if {[llength $slices] > $C - 1} { error "[llength $slices] switch pairs for [expr {$C-1}] column boundaries" }
    set yA [expr {$ylow - 0.7}]
    set wmax 0
    foreach s $slices { set wmax [expr {max($wmax, [lindex $s 1])}] }
    # row B frame: p-tap strip 1.3 um below the lowest gate contact (thick to thin oxide)
    set ypt [expr {$yA - $wmax - 0.36 - 1.3}]
    set ynt [expr {$ypt - 3.0}]
    set ybot [expr {$ynt - 0.6}]
    # jumper tracks in row B
    set jy [dict create sign [expr {$ypt - 0.95}] sgn [expr {$ypt - 1.45}] p1 [expr {$ypt - 1.95}] p2 [expr {$ypt - 2.45}]]
    set pins [dict create]
    set nwells {}
    set i 0
    set pinfo [dict create]
    foreach s $slices {
        lassign $s nm W nets gates inv
        set xs [expr {$i*$px + $px/2.0}]
        set up [lmap n $nets {dict get $ty $n}]
        set dn {}
        foreach g $gates {
            set ispin [expr {[regexp {^b\d+$} $g] || ($g eq "sign" && $nm eq "MA1") || ($g in {p1 p2} && $nm eq "MP1")}]
            set isout [expr {[regexp {^bn\d+$} $g] || ($g eq "sgn" && $nm eq "MA1")}]
            if {$ispin} {
                lappend dn $ybot
            } elseif {$isout} {
                # the inverter output: its mcon at ypt - 1.29 (and the sgn jumper below it)
                set y [expr {$ypt - 1.45}]
                if {[dict exists $jy $g]} { set y [expr {min($y, [dict get $jy $g] - 0.16)}] }
                lappend dn $y
            } else {
                lappend dn [expr {[dict get $jy $g] - 0.16}]
            }
        }
        # lines that end at a jumper or the inverter are cut to it; the bn/sgn lines end in
        # the inverter output (below the n-fet)
        set pd [pair $xs $yA $W $up $dn]
        dict set pinfo $nm $pd
        foreach n $nets key {d1 s d2} {
            odt::via1 [odt::g [dict get $pd $key]] [odt::g [dict get $ty $n]] y
            dict lappend xspan $n [dict get $pd $key]
        }
        if {$inv} {
            lappend nwells [inverter [dict get $pd g1] [dict get $pd g2] $ypt $ynt 0.42 0.84]
        }
        foreach g $gates key {g1 g2} {
            if {[dict exists $jy $g]} {
                odt::via1 [odt::g [dict get $pd $key]] [odt::g [dict get $jy $g]] y
                dict lappend xspan j$g [dict get $pd $key]
            }
            if {[regexp {^b\d+$} $g] || ($g eq "sign" && $nm eq "MA1") || ($g in {p1 p2} && $nm eq "MP1")} {
                dict set pins $g [dict get $pd $key]
            }
        }
        incr i
    }
    # ---- channel buses (met2), jumpers
    dict for {n y} $ty {
        if {![dict exists $xspan $n]} continue
        set xs [lsort -real [dict get $xspan $n]]
        set a [expr {[lindex $xs 0] - 0.13}]; set b [expr {[lindex $xs end] + 0.13}]
        if {$n in {vin vref}} { set b [expr {($C-1)*$px + 0.9}] }
        R m2 $a [expr {$y - 0.1}] $b [expr {$y + 0.1}]
        if {$n in {vin vref}} { odt::pin $n met2 [expr {$b-0.2}] [expr {$y-0.1}] $b [expr {$y+0.1}] input }
        if {[string match bp* $n] || $n in {x ra rb}} { odt::box [expr {$a+0.05}] [expr {$y-0.05}] [expr {$a+0.15}] [expr {$y+0.05}]; label $n c m2 }
    }
    dict for {g y} $jy {
        set xs [lsort -real [dict get $xspan j$g]]
        R m2 [expr {[lindex $xs 0] - 0.13}] [expr {$y - 0.1}] [expr {[lindex $xs end] + 0.13}] [expr {$y + 0.1}]
    }
    # ---- row B rails and taps, across the whole width
    set xa [expr {-0.9 - 0.3}]; set xb [expr {($C-1)*$px + 0.9}]
    R psd [expr {$xa + 0.3}] [expr {$ypt - 0.165}] [expr {$xb - 0.3}] [expr {$ypt + 0.165}]
    R nsd [expr {$xa + 0.3}] [expr {$ynt - 0.165}] [expr {$xb - 0.3}] [expr {$ynt + 0.165}]
    R li [expr {$xa + 0.3}] [expr {$ypt - 0.085}] [expr {$xb - 0.3}] [expr {$ypt + 0.085}]
    R li [expr {$xa + 0.3}] [expr {$ynt - 0.085}] [expr {$xb - 0.3}] [expr {$ynt + 0.085}]
    R m2 $xa [expr {$ypt - 0.2}] $xb [expr {$ypt + 0.2}]
    R m2 $xa [expr {$ynt - 0.2}] $xb [expr {$ynt + 0.2}]
    # tap contacts and rail vias at every column boundary's free middle and the ends
    set tx [list [expr {-0.15}]]
    for {set j 0} {$j < $C - 1} {incr j} { lappend tx [expr {$j*$px + $px}] }
    foreach x $tx {
        foreach {t y} [list psc $ypt nsc $ynt] {
            R $t [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
            R mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
            R m1 [expr {$x-0.145}] [expr {$y-0.115}] [expr {$x+0.145}] [expr {$y+0.115}]
            odt::via1 [odt::g $x] [odt::g $y] x
        }
    }
    # n-well over the pfets and the n-tap strip
    R nwell [expr {$xa + 0.12}] [expr {$ynt - 0.345}] [expr {$xb - 0.12}] [expr {$ynt + 0.165 + 0.27 + 0.84 + 0.18}]
    # dummy vss: the left side column's track down to the vss rail
    set xt -0.72
    R m1 [expr {$xt-0.07}] [expr {$ypt}] [expr {$xt+0.07}] [lindex $yv 0]
    odt::via1 [odt::g $xt] [odt::g $ypt] y
    # ---- pins
    odt::pin vss met2 $xa [expr {$ypt - 0.2}] [expr {$xa + 0.2}] [expr {$ypt + 0.2}] inout ground
    odt::pin vdd met2 $xa [expr {$ynt - 0.2}] [expr {$xa + 0.2}] [expr {$ynt + 0.2}] inout power
    odt::pin sum met4 $xsp0 $py $xsp1 [expr {$py + 0.4}] inout
    dict for {g x} $pins {
        odt::pin $g met1 [expr {$x - 0.115}] $ybot [expr {$x + 0.115}] [expr {$ybot + 0.2}] input
    }
    set G [dict create yv $yv ty $ty ypt $ypt ynt $ynt ybot $ybot xl $xsp0 xr $xb ytop [expr {($Rr-1)*$py + $w/2.0 + 0.14}] pinfo $pinfo jy $jy pins $pins xspan $xspan]
    save $name
    return $G
}

# ---------------------------------------------------------------- planted faults
# A faulty copy of the block in cell NAME (the good parameters are those of the last draw).
#   open        the MSB bus (met2) cut between its middle track vias        -> LVS
#   short       the MSB and next bit buses bridged in the channel             -> LVS
#   spacing     a met1 island 0.10 um from the dummy vss track (met1.2)       -> DRC
#   wide_switch the MSB switch pair drawn at twice its width                  -> LVS property
#   swap        two units of different bits exchanged (same netlist)          -> common centroid
proc mdac::fault {kind name} {
    variable P; variable G
    set p $P
    switch -- $kind {
        wide_switch {
            set wb [dict get $p wb]
            lset wb end [expr {2*[lindex $wb end]}]
            dict set p wb $wb
        }
        swap {
            set pl [dict get $p place]
            # the first site of the lowest bit above b0 and an MSB site in the same column (the
            # column keeps its set of bits, so its tracks still fit)
            set a ""; set b ""
            dict for {k n} $pl {
                if {$a eq "" && $n eq "b1"} { set a $k }
            }
            dict for {k n} $pl {
                if {$b eq "" && $n eq "b[expr {[dict get $p bits]-1}]" && [lindex [split $k ,] 0] eq [lindex [split $a ,] 0]} { set b $k }
            }
            set na [dict get $pl $a]; set nb [dict get $pl $b]
            dict set pl $a $nb; dict set pl $b $na
            dict set p place $pl
        }
    }
    set good $P; set goodg $G
    set g [draw $p $name]
    set P $good; set G $goodg
    set N [dict get $p bits]
    set msb bp[expr {$N-1}]
    set y [dict get $g ty $msb]
    set xs [lsort -real [dict get $g xspan $msb]]
    set xm [expr {([lindex $xs [expr {[llength $xs]/2 - 1}]] + [lindex $xs [expr {[llength $xs]/2}]])/2.0}]
    switch -- $kind {
        open {
            odt::erase_rect m2 [odt::g [expr {$xm - 0.2}]] [odt::g [expr {$y - 0.2}]] [odt::g [expr {$xm + 0.2}]] [odt::g [expr {$y + 0.2}]]
        }
        short {
            set y2 [dict get $g ty bp[expr {$N-2}]]
            R m2 [expr {$xm - 0.2}] $y2 [expr {$xm + 0.2}] $y
        }
        spacing {
            set xt -0.72
            set yc [expr {[lindex [dict get $g yv] 0] - 1.0}]
            R m1 [expr {$xt + 0.07 + 0.10}] [expr {$yc - 0.3}] [expr {$xt + 0.07 + 0.10 + 0.3}] [expr {$yc + 0.3}]
        }
    }
    save $name
    return $name
}
