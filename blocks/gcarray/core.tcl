# blocks/gcarray/core.tcl -- the core of the weight memory in Magic: the 9 x 8 bits, the row
# drivers (even rows on the left, odd rows on the right, each tier in its deep n-well), the
# column slices (one per column, 2 bit pitches wide, below the array, reached through a fan-out
# channel), the global cell, the reference capacitors, the supplies and the pins.  Sourced by
# layout.tcl inside Magic.
#
#   gca::core NAME PARAMS  -> dict of figures (width height, x/y of the parts)
# PARAMS: bit {ww lw wr lr wop lop won lon}, col/row/glob (device dicts), cc cs (MIM sides),
#         rows cols, opts (fault variants: {open_refresh})

namespace eval gca {}

# a via stack from met1 up to LAYER at (x, y)
proc gca::stack {x y top} {
    odt::via1 $x $y y
    if {$top in {m3 m4}} { odt::via2 $x $y y }
    if {$top eq "m4"} {
        odt::rect m3 [expr {$x-0.2}] [expr {$y-0.3}] [expr {$x+0.2}] [expr {$y+0.3}]
        odt::rect m4 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
        odt::rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    }
}
# via2 + via3 from met2 up to met4 at (x, y)
proc gca::up24 {x y} {
    odt::via2 $x $y x
    odt::rect m3 [expr {$x-0.2}] [expr {$y-0.3}] [expr {$x+0.2}] [expr {$y+0.3}]
    odt::rect m4 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    odt::rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
proc gca::place {cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent [odt::iu $x] [odt::iu $y]
    select clear
}
# a tap (n: n-tap in an n-well, p: p-tap) with its contact and li pad, no metal
proc gca::tapat {kind x y} {
    set sd [expr {$kind eq "n" ? "nsd" : "psd"}]; set sc [expr {$kind eq "n" ? "nsc" : "psc"}]
    odt::rect $sd [expr {$x-0.125}] [expr {$y-0.205}] [expr {$x+0.125}] [expr {$y+0.205}]
    odt::rect $sc [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    odt::rect li [expr {$x-0.085}] [expr {$y-0.165}] [expr {$x+0.085}] [expr {$y+0.165}]
}
# via3 between a met3 line and a met4 line at (x, y) (pads: met3 0.4 x 0.6, met4 0.33)
proc gca::v34 {x y} {
    odt::rect m3 [expr {$x-0.2}] [expr {$y-0.3}] [expr {$x+0.2}] [expr {$y+0.3}]
    odt::rect m4 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    odt::rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
# a net name (label, not a port) at a point: the extracted netlists name the benches' probes
proc gca::lab {name layer x y} {
    odt::box [expr {$x-0.01}] [expr {$y-0.01}] [expr {$x+0.01}] [expr {$y+0.01}]
    label $name c $layer
    lappend ::gca::labs [list $name $layer $x $y]
}
# a port of the core, recorded (::gca::pins) so the top cell repeats it
proc gca::pinr {name layer x1 y1 x2 y2 {class inout} {use signal}} {
    odt::pin $name $layer $x1 $y1 $x2 $y2 $class $use
    lappend ::gca::pins [list $name $layer $x1 $y1 $x2 $y2 $class $use]
}
# a pin on a layer (label + port) at a small box centred on (x, y)
proc gca::pinat {name layer x y {class inout} {use signal} {h 0.07}} {
    pinr $name $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] $class $use
}

proc gca::core {name par} {
    set rows [dict get $par rows]; set cols [dict get $par cols]
    set opts [expr {[dict exists $par opts] ? [dict get $par opts] : {}}]
    odt::init
    # ---- leaves
    for {set k 0} {$k < $rows} {incr k} { set g [draw_bit [dict get $par bit] $k] }
    set PX $::gca::PX; set PY [dict get $g py]
    set rspec [row_spec [dict get $par row]]
    set rl [draw_leaf gcrow $rspec]
    set rnx [dict get $rspec nx]
    set WR [expr {$rnx*0.48}]
    # fault variants of the column slice (planted faults, never in the block):
    #   open_refresh  the write-back driver's enable wires cut, its gates tied off (vss / vdd):
    #                 the refresh reads and senses but never writes back
    #   wide_in       the sense latch's input pair drawn 2x wide (a mis-sized key device)
    set cdevs [dict get $par col]
    set colcell gccol
    if {"open_refresh" in $opts} {
        dict set cdevs MTN2 [lreplace [dict get $cdevs MTN2] 3 3 vss]
        dict set cdevs MTP2 [lreplace [dict get $cdevs MTP2] 3 3 vdd]
        set colcell gccol_owb
    }
    if {"wide_in" in $opts} {
        foreach n {MI1 MI2} { dict set cdevs $n [lreplace [dict get $cdevs $n] 5 5 [expr {2*[lindex [dict get $cdevs $n] 5]}]] }
        set colcell gccol_wide
    }
    set cspec [col_spec $cdevs]
    set cl [draw_leaf $colcell $cspec]
    set HC [expr {([dict get $cspec ny] - 1)*0.46}]
    set gspec [glob_spec [dict get $par glob]]
    draw_leaf gcglob $gspec
    glob_mims [dict get $par cs] [dict get $par cc]
    set WG [expr {[dict get $gspec nx]*0.48}]
    set HG [expr {([dict get $gspec ny] - 1)*0.46}]
    set WS [expr {[dict get $cspec nx]*0.48}]
    # ---- floor plan
    set WE 1.2                                ;# edge column between a row tier and the array
    set nch [expr {2*$cols}]                  ;# fan-out tracks
    set HCH [odt::g [expr {0.8 + $nch*0.46 + 0.6}]]
    set XS 0.0
    # the array centred over the slices, unless the left tier (and the global cell under it, its
    # deep n-well 4.5 um from column 0's n-wells, nwell.7) must then reach further left
    set XA [odt::g [expr {$XS + ($cols*$WS - $cols*$PX)/2.0}]]
    set xgmax [expr {$XS - 0.2 - 4.5 - [lindex [dict get $gspec dnw] 2]}]
    set XA [odt::g [expr {min($XA, $xgmax + $WE + $WR)}]]
    set YA [odt::g [expr {$HC + $HCH + $PY/2.0}]]
    # the left tier's deep n-well 4.5 um above the slices' n-wells (nwell.7; binds for few columns)
    set snmax 0
    foreach w [dict get $cl nwells] { set snmax [expr {max($snmax, [lindex $w 3])}] }
    foreach w [dict get $rl wells] { if {[lindex $w 0] eq "nv"} { set nya_ [lindex $w 2] } }
    set YA [odt::g [expr {max($YA, $snmax + 4.5 + [odt::g [expr {$PY/2.0}]] - $nya_ + 1.37 + 0.01)}]]
    set XL [expr {$XA - $WE - $WR}]           ;# left row tier (even rows)
    set XR [expr {$XA + $cols*$PX + $WE}]      ;# right row tier (odd rows), mirrored
    odt::newcell $name
    set ::gca::pins {}
    set ::gca::labs {}
    set ::gca::rows $rows
    # ---- bits
    for {set r 0} {$r < $rows} {incr r} {
        set fy [expr {$r % 2}]
        for {set c 0} {$c < $cols} {incr c} {
            place gcbit_$r [expr {$XA + $c*$PX}] [expr {$YA + ($r + $fy)*$PY}] [expr {$fy ? "v" : "0"}]
        }
    }
    # passing output tracks (rows below each bit's own) up to the array top; weight pins there
    set ytop [expr {$YA + $rows*$PY}]
    for {set c 0} {$c < $cols} {incr c} {
        for {set r 0} {$r < $rows} {incr r} {
            lassign [track $r] tl tx
            set hw [expr {$tl eq "m2" ? 0.07 : 0.15}]
            set x [expr {$XA + $c*$PX + $tx}]
            set y0 [expr {$YA + ($r + 1)*$PY}]
            if {$r + 1 < $rows} { odt::rect $tl [expr {$x-$hw}] $y0 [expr {$x+$hw}] $ytop }
            set L [dict get {m2 met2 m3 met3 m4 met4} $tl]
            # (the layers' pins at different heights: the tracks of rows r, r+3, r+6 share x; row
            # 8's own met2 track only spans the top 0.34 um)
            set dy [dict get {m2 0.0 m3 0.4 m4 0.8} $tl]
            pinr "w<[expr {$c*$rows + $r}]>" $L [expr {$x-$hw}] [expr {$ytop-0.3-$dy}] [expr {$x+$hw}] [expr {$ytop-$dy}] output
        }
    }
    # ---- row drivers: even rows left (orientation 0), odd rows right (rotated 180: outputs face the
    # array, lines mirrored as the odd bits are)
    # (the leaf is 8 grid rows of py/4 tall, snapped: its bottom half a pitch, snapped, below the row)
    set HL [odt::g [expr {2*$PY}]]
    set h [odt::g [expr {$PY/2.0}]]
    for {set r 0} {$r < $rows} {incr r} {
        set y0 [expr {$YA + $r*$PY - $h}]
        if {$r % 2 == 0} { place gcrow $XL $y0 0 } else { place gcrow [expr {$XR + $WR}] [expr {$y0 + $HL}] 180 }
    }
    # outputs -> array: RWL and WWLP on met1 straight in; WWL through a poly contact in the edge column
    set gw0 [dict get $g gw0]; set gw1 [expr {$gw0 + max([dict get $g lw], [dict get $g lop])}]
    for {set r 0} {$r < $rows} {incr r} {
        set yb [expr {$YA + $r*$PY}]
        set odd [expr {$r % 2}]
        set m [expr {$odd ? -1 : 1}]
        set base [expr {$odd ? $yb + $PY : $yb}]
        # the leaf's pins (grid rows 3, 4, 5 from the leaf bottom; mirrored for odd rows)
        set yp3 [expr {$yb - $h + [odt::g [expr {3*$PY/4.0}]]}]
        set yp4 [expr {$yb - $h + [odt::g [expr {4*$PY/4.0}]]}]
        set yp5 [expr {$yb - $h + [odt::g [expr {5*$PY/4.0}]]}]
        if {$odd} {
            set top [expr {$yb - $h + $HL}]
            set yp3 [expr {$top - [odt::g [expr {3*$PY/4.0}]]}]
            set yp4 [expr {$top - [odt::g [expr {4*$PY/4.0}]]}]
            set yp5 [expr {$top - [odt::g [expr {5*$PY/4.0}]]}]
            set xarr [expr {$XA + $cols*$PX}]; set xleaf [expr {$XR + 0.24}]
            set xpc [expr {$xarr + 0.6}]
            set xfar [expr {$XA - 0.15}]
        } else {
            set xleaf [expr {$XL + $WR - 0.24}]; set xarr $XA
            set xpc [expr {$xarr - 0.6}]
            set xfar [expr {$XA + $cols*$PX + 0.15}]
        }
        # rwl (pin row 3), wwlp (row 4): met1 across the edge column
        foreach yp [list $yp3 $yp4] { odt::rect m1 [expr {min($xleaf,$xarr)}] [expr {$yp-0.07}] [expr {max($xleaf,$xarr)}] [expr {$yp+0.07}] }
        # wwl (row 5): met1 to the poly contact, poly up to the bit's WWL line and into the array
        odt::rect m1 [expr {min($xleaf,$xpc) - 0.145}] [expr {$yp5-0.07}] [expr {max($xleaf,$xpc) + 0.145}] [expr {$yp5+0.07}]
        odt::mcon $xpc $yp5 y
        odt::licon pc $xpc $yp5 y
        lab wwl$r met1 $xpc $yp5
        if {$r == 0} { set e0 [list [expr {min($xleaf,$xarr)}] [expr {max($xleaf,$xarr)}] $yp3 $yp4] }
        lab rwl$r met1 [expr {($xleaf + $xarr)/2.0}] $yp3
        lab wwlp$r met1 [expr {($xleaf + $xarr)/2.0}] $yp4
        set ya [expr {$base + $m*$gw0}]; set yc [expr {$base + $m*$gw1}]
        set pa [expr {min($ya,$yc,$yp5 - 0.165)}]; set pb [expr {max($ya,$yc,$yp5 + 0.165)}]
        odt::rect poly [expr {$xpc - 0.135}] $pa [expr {$xpc + 0.135}] $pb
        odt::rect poly [expr {min($xpc,$xarr) - 0.135}] [expr {min($ya,$yc)}] [expr {max($xpc,$xarr) + 0.135}] [expr {max($ya,$yc)}]
        # the WWL poly's end cap beyond the last bit at the far edge
        odt::rect poly [expr {min($xfar, $xfar - (($xfar > $XA) ? 0.2 : -0.2))}] [expr {min($ya,$yc)}] [expr {max($xfar, $xfar - (($xfar > $XA) ? 0.2 : -0.2))}] [expr {max($ya,$yc)}]
    }
    # ---- the deep n-well of each row tier (the vneg devices' isolated p-well) and its n-well ring;
    # the array's n-well bands join the rings across the edge columns (their vdd taps are the
    # leaves' n-well taps, which the rings touch)
    foreach w [dict get $rl wells] { if {[lindex $w 0] eq "nv"} { lassign $w - nxa nya nxb nyb } }
    set din 1.37                               ;# n-diff 0.34 from the ring's inside, ring 1.03 over the deep n-well
    set yl0 [expr {$YA - $h}]                  ;# bottom of row 0's leaf
    # left tier: leaves of rows 0, 2, .. (orientation 0)
    set rlast [expr {$rows - 1 - (($rows - 1) % 2)}]
    set tl [list [expr {$XL + $nxa - $din}] [expr {$yl0 + $nya - $din}] [expr {$XL + $nxb + $din}] [expr {$yl0 + $rlast*$PY + $HL}]]
    # right tier: leaves of rows 1, 3, .. rotated 180 (their devices at the top of each leaf);
    # it reaches up to the last row's n-well band
    set rlo [expr {$rows - 1 - ($rows % 2)}]
    set tr [list [expr {$XR + $WR - $nxb - $din}] [expr {$yl0 + $PY}] [expr {$XR + $WR - $nxa + $din}] \
        [expr {max($yl0 + $rlo*$PY + $HL - $nya + $din, $YA + $rows*$PY + 0.35 + 1.03)}]]
    foreach t [list $tl $tr] {
        lassign $t x0 y0 x1 y1
        odt::rect dnwell $x0 $y0 $x1 $y1
        odt::rect nwell [expr {$x0 - 0.4}] [expr {$y0 - 0.4}] [expr {$x1 + 0.4}] [expr {$y0 + 1.03}]
        odt::rect nwell [expr {$x0 - 0.4}] [expr {$y1 - 1.03}] [expr {$x1 + 0.4}] [expr {$y1 + 0.4}]
        odt::rect nwell [expr {$x0 - 0.4}] [expr {$y0 - 0.4}] [expr {$x0 + 1.03}] [expr {$y1 + 0.4}]
        odt::rect nwell [expr {$x1 - 1.03}] [expr {$y0 - 0.4}] [expr {$x1 + 0.4}] [expr {$y1 + 0.4}]
    }
    set g [bit_geom [dict get $par bit]]
    set nbw [expr {$PY - [dict get $g nb]}]
    for {set r 0} {$r < $rows} {incr r 2} {
        set yc [expr {$YA + ($r + 1)*$PY}]
        set yb0 [expr {$yc - $nbw}]
        set yb1 [expr {$yc + (($r + 1 < $rows) ? $nbw : 0.35)}]
        odt::rect nwell [expr {[lindex $tl 2] + 0.4 - 0.01}] $yb0 [expr {$XA + 0.01}] $yb1
        odt::rect nwell [expr {$XA + $cols*$PX - 0.01}] $yb0 [expr {[lindex $tr 0] - 0.4 + 0.01}] $yb1
    }
    # latch-up taps for the array (LU.2, LU.3: a tap within 15 um of every diffusion): n-taps on
    # the rings' array-side strips at each n-well band, p-taps in the edge columns on the
    # p-substrate mirror lines
    for {set r 0} {$r < $rows} {incr r 2} {
        set yc [expr {$YA + ($r + 1)*$PY}]
        tapat n [expr {[lindex $tl 2] - 0.3}] $yc
        tapat n [expr {[lindex $tr 0] + 0.3}] $yc
        set yp [expr {$YA + $r*$PY}]
        tapat p [expr {$XA - 1.1}] $yp
        tapat p [expr {$XA + $cols*$PX + 1.1}] $yp
    }
    # ---- column slices below the array and the fan-out channel
    for {set c 0} {$c < $cols} {incr c} { place $colcell [expr {$XS + $c*$WS}] 0 0 }
    channel [dict get $cspec pins] $cols $XA $XS $WS $PX $HC $YA $opts
    # ---- pins of the columns: din and dout on met2 at the bottom edge
    set cp [dict get $cspec pins]
    foreach p $cp {
        lassign $p net lay i j
        set xl [expr {0.24 + 0.48*$i}]; set yl [expr {$j*0.46}]
        for {set c 0} {$c < $cols} {incr c} {
            set x [expr {$XS + $c*$WS + $xl}]
            switch $net {
                din  { pinat "din<$c>" met2 $x 0.07 input }
                dout { pinat "dout<$c>" met2 $x 0.07 output }
            }
        }
    }
    # ---- the global cell left of column 0, under the left tier (grid aligned with the tier's)
    set XG $XL
    place gcglob $XG 0 0
    set xgr [expr {$XG + 0.24 + ([dict get $gspec nx] - 1)*0.48}]
    # ---- the column slices' shared nets: met4 lines across the slices at their pin rows, landed
    # on each slice's pin (column 4) and on the global cell's right-edge pins
    set XE [expr {$XR + $WR}]
    set cg [col_globals]
    dict for {net j} $cg {
        set y [odt::g [expr {$j*0.46}]]
        set x0 [expr {$net eq "sae" ? $XS + 0.24 + 4*0.48 - 0.3 : $xgr - 0.165}]
        set x1 [expr {$net in {pre_n sae wbsel vdd vss} ? $XE : $XS + ($cols - 1)*$WS + 0.24 + 4*0.48 + 0.165}]
        odt::rect m4 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
        for {set c 0} {$c < $cols} {incr c} { up24 [expr {$XS + $c*$WS + 0.24 + 4*0.48}] $y }
        if {$net ne "sae"} { up24 $xgr $y }
        lab $net met4 [expr {$XS + 0.5*$WS}] $y
        if {$net in {pre_n sae wbsel}} { pinr $net met4 [expr {$XE - 0.3}] [expr {$y - 0.15}] $XE [expr {$y + 0.15}] input }
    }
    # ---- the row tiers' shared nets: met3 lines along each tier from its leaves' up-pins (row 4 of
    # each leaf); met4 lines across the channel zone join the two tiers, the global cell and the
    # right edge's pins.  Left tier columns = the global cell's top pins (same grid).
    set rp {}
    foreach p [dict get $rspec pins] { lassign $p net lay i j; if {$lay eq "m2"} { dict set rp $net $i } }
    set gp [glob_cols]
    foreach net {rd vss vdd a} {
        if {[dict get $rp $net] != [dict get $gp $net]} { error "gca::core: row leaf pin $net (column [dict get $rp $net]) is not above the global cell's ([dict get $gp $net])" }
    }
    set ygt [odt::g [expr {([dict get $gspec ny] - 2)*0.46}]]
    set yh [dict create rd 20.4 vss 21.4 vdd 22.4 a 23.4 vneg 24.4 wr 25.4]
    set ypin [odt::g $PY]
    foreach net {rd vss vdd a vneg} {
        set i [dict get $rp $net]
        # left tier
        set x [expr {$XL + 0.24 + $i*0.48}]
        set ytop 0
        for {set r 0} {$r < $rows} {incr r 2} {
            set y [expr {$YA + $r*$PY - $h + $ypin}]
            odt::via2 $x $y x
            set ytop [expr {max($ytop, $y)}]
        }
        set ybot [expr {$net eq "vneg" ? [dict get $yh vneg] : $ygt}]
        odt::rect m3 [expr {$x - 0.15}] [expr {$ybot - 0.3}] [expr {$x + 0.15}] [expr {$ytop + 0.15}]
        if {$net ne "vneg"} { odt::via2 $x $ygt x }
        set xl $x
        # right tier (rotated 180)
        set x [expr {$XR + $WR - 0.24 - $i*0.48}]
        set ytop 0
        for {set r 1} {$r < $rows} {incr r 2} {
            set y [expr {$YA + $r*$PY - $h + $HL - $ypin}]
            odt::via2 $x $y x
            set ytop [expr {max($ytop, $y)}]
        }
        set yn [dict get $yh $net]
        odt::rect m3 [expr {$x - 0.15}] [expr {$yn - 0.3}] [expr {$x + 0.15}] [expr {$ytop + 0.15}]
        v34 $x $yn
        set xr $x
        # the channel-zone line
        set xa $xl
        if {$net eq "vneg"} {
            set xa [expr {$XG + 0.24 + [dict get $gp vneg]*0.48}]
            odt::via2 $xa $ygt x
            odt::rect m3 [expr {$xa - 0.15}] [expr {$ygt - 0.15}] [expr {$xa + 0.15}] [expr {$yn + 0.3}]
            v34 $xa $yn
        }
        v34 $xl $yn
        odt::rect m4 [expr {$xa - 0.165}] [expr {$yn - 0.15}] $XE [expr {$yn + 0.15}]
        if {$net eq "a"} { lab a met4 [expr {$xl + 1.0}] $yn }
        if {$net ne "a"} {
            set cl_ [expr {$net eq "rd" ? "input" : "inout"}]
            set use [dict get {rd signal vss ground vdd power vneg power} $net]
            pinr $net met4 [expr {$XE - 0.3}] [expr {$yn - 0.15}] $XE [expr {$yn + 0.15}] $cl_ $use
        }
    }
    # wr: the global cell's top pin up to its channel-zone line, out to the right edge
    set x [expr {$XG + 0.24 + [dict get $gp wr]*0.48}]
    set yn [dict get $yh wr]
    odt::via2 $x $ygt x
    odt::rect m3 [expr {$x - 0.15}] [expr {$ygt - 0.15}] [expr {$x + 0.15}] [expr {$yn + 0.3}]
    v34 $x $yn
    odt::rect m4 [expr {$x - 0.165}] [expr {$yn - 0.15}] $XE [expr {$yn + 0.15}]
    pinr wr met4 [expr {$XE - 0.3}] [expr {$yn - 0.15}] $XE [expr {$yn + 0.15}] input
    # ---- row select pins: the leaves' row inputs (met1, column 0 of each leaf: the tiers' outer edges)
    for {set r 0} {$r < $rows} {incr r} {
        if {$r % 2 == 0} {
            set x [expr {$XL + 0.24}]; set y [expr {$YA + $r*$PY - $h + $ypin}]
        } else {
            set x [expr {$XR + $WR - 0.24}]; set y [expr {$YA + $r*$PY - $h + $HL - $ypin}]
        }
        pinat "row<$r>" met1 $x $y input
    }
    set res [dict create e0 $e0 rbl0 [expr {$XA + 0.72}] XG $XG XE $XE tl $tl tr $tr nv [list $nxa $nya $nxb $nyb] XA $XA YA $YA XL $XL XR $XR WR $WR HC $HC HCH $HCH PY $PY WS $WS cols $cols rows $rows]
    save $name
    return $res
}

# Fan-out channel: column c's RBL and WBL leave the array (x = XA + c PX + 0.72 / 1.44, met2) and
# reach slice c's pins (XS + c WS + pin x).  Each line: met2 down from the array to its track, met1
# across, met2 down to the slice.  Tracks are ordered so that no line's met2 from the array passes a
# via of a line whose track lies below it at the same x.
proc gca::channel {cp cols XA XS WS PX HC YA opts} {
    foreach p $cp { lassign $p net lay i j; if {$net in {rbl wbl}} { set px($net) [expr {0.24 + 0.48*$i}] } }
    set lines {}
    for {set c 0} {$c < $cols} {incr c} {
        foreach net {rbl wbl} xo {0.72 1.44} {
            lappend lines [list $net $c [expr {$XA + $c*$PX + $xo}] [expr {$XS + $c*$WS + $px($net)}]]
        }
    }
    # order: a line whose slice-side x is close to another's array-side x must take a lower track
    set n [llength $lines]
    set order {}
    set left {}; for {set k 0} {$k < $n} {incr k} { lappend left $k }
    while {[llength $left]} {
        # top track first: line k may take it if no remaining line j must lie above k, i.e. no j
        # whose array-side x is within 0.4 of k's slice-side x
        set pick ""
        foreach k $left {
            set ok 1
            foreach j $left {
                if {$j == $k} continue
                # j's met2 from the array passes k's slice-side via unless j lies above k
                if {abs([lindex $lines $j 2] - [lindex $lines $k 3]) < 0.4} { set ok 0; break }
            }
            if {$ok} { set pick $k; break }
        }
        if {$pick eq ""} { error "gca::channel: no track order for the fan-out (cyclic constraints)" }
        lappend order $pick
        set left [lsearch -all -inline -not -exact $left $pick]
    }
    set ytop [expr {$YA - 0.6 - $PX}]
    set t 0
    foreach k $order {
        lassign [lindex $lines $k] net c xa xs
        set y [odt::g [expr {$ytop - $t*0.46}]]
        incr t
        # from the array's bottom edge (its vias sit on the mirror line y = YA) down to the track
        odt::rect m2 [expr {$xa-0.07}] $y [expr {$xa+0.07}] $YA
        lab $net$c met2 $xa [expr {$YA - 0.3}]
        if {abs($xa - $xs) < 0.5} {
            # nearly straight down: a met2 jog on the track (two vias would touch)
            odt::rect m2 [expr {min($xa,$xs)-0.07}] [expr {$y-0.07}] [expr {max($xa,$xs)+0.07}] [expr {$y+0.07}]
        } else {
            odt::via1 $xa $y x
            odt::rect m1 [expr {min($xa,$xs)-0.145}] [expr {$y-0.07}] [expr {max($xa,$xs)+0.145}] [expr {$y+0.07}]
            odt::via1 $xs $y x
        }
        odt::rect m2 [expr {$xs-0.07}] [expr {$HC - 0.1}] [expr {$xs+0.07}] $y
    }
}

# The block's top cell: the core and, right of it, the refresh timer and sequencer.  With the
# controller's cells (gctimer.mag, gcseq.mag in the working folder) and their pin geometry in
# ::gca::ctrl_info (set by the tool: seq, tim dicts of gca::ctrl_top, top.tcl), the core's
# control pins become internal nets (labels row0.. rd sae .. for the benches' probes) and the
# block's pins are the data pins, the supplies and the sequencer's ext_* port; otherwise the
# region SLOT {w h} holds an empty cell and the core's pins are repeated.
proc gca::top {name core res slot} {
    lassign $slot sw sh
    set x0 [expr {[dict get $res XE] + 1.0}]
    odt::newcell $name
    place $core 0 0 0
    set ctrl [place_ctrl $name $x0 0 $sw $sh]
    set internal {}
    set xr [expr {$x0 + $sw}]; set yt $sh
    set extra {}
    if {$ctrl eq "placed"} {
        set info $::gca::ctrl_info
        lassign [odt::bbox $core] cw ch
        load $name
        set r [ctrl_top $name [dict get $res XE] $ch [dict get $info seq] [dict get $info tim]]
        set extra [dict get $r pins]
        lassign [dict get $r bbox] bx1 by1 xr yt
        set internal {pre_n sae wbsel rd wr}
        for {set k 0} {$k < $::gca::rows} {incr k} { lappend internal "row<$k>" }
        set ctrl [dict create placed 1 xs [dict get $r xs] timer [dict get $r timer]]
    }
    load $name
    foreach p $::gca::pins {
        lassign $p n l a b c d
        if {$n in $internal} {
            # an internal net now: a plain label (the benches' probe name: row<3> -> row3)
            odt::box [expr {($a+$c)/2.0 - 0.01}] [expr {($b+$d)/2.0 - 0.01}] [expr {($a+$c)/2.0 + 0.01}] [expr {($b+$d)/2.0 + 0.01}]
            label [string map {< "" > ""} $n] c $l
            continue
        }
        odt::rect $l $a $b $c $d
        odt::pin {*}$p
    }
    foreach p $extra {
        lassign $p n l a b c d
        odt::rect $l $a $b $c $d
        odt::pin {*}$p
    }
    # the core's probe labels (rbl<c>, vref, wwl<r>) again at the top level: extraction names
    # the top's nets from its own labels
    if {$ctrl ne "slot"} {
        foreach lb $::gca::labs {
            lassign $lb n l x y
            odt::box [expr {$x-0.01}] [expr {$y-0.01}] [expr {$x+0.01}] [expr {$y+0.01}]
            label $n c $l
        }
    }
    # the bounding box covers the controller's region
    _top_bbox $name $xr $yt
    save $name
    return [dict create slot [list $x0 0 $xr $yt] ctrl $ctrl]
}

# THE integration point of the refresh timer and sequencer layout: places them right of the
# core in cell TOP.  When the controller's cells (gctimer, gcseq: ::gcarray::ctrl::layout) are
# in the working directory and their pin geometry is known (::gca::ctrl_info), they are placed
# and wired by gca::ctrl_top (top.tcl, called from gca::top); otherwise the region (x0, y0, w, h)
# holds the empty cell gcctrl_slot.
proc gca::place_ctrl {top x0 y0 w h} {
    set have [info exists ::gca::ctrl_info]
    if {$have} {
        load gctimer; load gcseq
        load $top
        return placed
    }
    odt::newcell gcctrl_slot
    property FIXED_BBOX "0 0 [odt::iu $w] [odt::iu $h]"
    save gcctrl_slot
    load $top
    place gcctrl_slot $x0 $y0 0
    return slot
}

proc gca::_top_bbox {name xr yt} {
    load $name; select top cell
    lassign [magic::box values] x1 y1 x2 y2
    select clear
    property FIXED_BBOX "$x1 $y1 [expr {max($x2, [odt::iu $xr])}] [expr {max($y2, [odt::iu $yt])}]"
}
