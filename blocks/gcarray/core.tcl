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
    odt::via2 $x $y y
    odt::rect m3 [expr {$x-0.2}] [expr {$y-0.3}] [expr {$x+0.2}] [expr {$y+0.3}]
    odt::rect m4 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    odt::rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
proc gca::place {cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent [odt::iu $x] [odt::iu $y]
    select clear
}
# a pin on a layer (label + port) at a small box centred on (x, y)
proc gca::pinat {name layer x y {class inout} {use signal} {h 0.07}} {
    odt::pin $name $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] $class $use
}

proc gca::core {name par} {
    set rows [dict get $par rows]; set cols [dict get $par cols]
    set opts [expr {[dict exists $par opts] ? [dict get $par opts] : {}}]
    odt::init
    # ---- leaves
    for {set k 0} {$k < $rows} {incr k} { set g [draw_bit [dict get $par bit] $k] }
    set PX $::gca::PX; set PY [dict get $g py]
    set rspec [row_spec [dict get $par row]]
    draw_leaf gcrow $rspec
    set rnx [dict get $rspec nx]
    set WR [expr {$rnx*0.48}]
    set cspec [col_spec [dict get $par col]]
    draw_leaf gccol $cspec
    set HC [expr {([dict get $cspec ny] - 1)*0.46}]
    set gspec [glob_spec [dict get $par glob]]
    draw_leaf gcglob $gspec
    set WG [expr {[dict get $gspec nx]*0.48}]
    set HG [expr {([dict get $gspec ny] - 1)*0.46}]
    set WS [expr {[dict get $cspec nx]*0.48}]
    # ---- floor plan
    set WE 1.6                                ;# edge column between a row tier and the array
    set nch [expr {2*$cols}]                  ;# fan-out tracks
    set HCH [odt::g [expr {0.8 + $nch*0.46 + 0.6}]]
    set XS 0.0
    set XA [odt::g [expr {$XS + ($cols*$WS - $cols*$PX)/2.0}]]
    set YA [odt::g [expr {$HC + $HCH + $PY/2.0}]]
    set XL [expr {$XA - $WE - $WR}]           ;# left row tier (even rows)
    set XR [expr {$XA + $cols*$PX + $WE}]      ;# right row tier (odd rows), mirrored
    odt::newcell $name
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
            odt::pin "w<[expr {$c*$rows + $r}]>" $L [expr {$x-$hw}] [expr {$ytop-0.3}] [expr {$x+$hw}] $ytop output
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
        set ya [expr {$base + $m*$gw0}]; set yc [expr {$base + $m*$gw1}]
        set pa [expr {min($ya,$yc,$yp5 - 0.165)}]; set pb [expr {max($ya,$yc,$yp5 + 0.165)}]
        odt::rect poly [expr {$xpc - 0.135}] $pa [expr {$xpc + 0.135}] $pb
        odt::rect poly [expr {min($xpc,$xarr) - 0.135}] [expr {min($ya,$yc)}] [expr {max($xpc,$xarr) + 0.135}] [expr {max($ya,$yc)}]
        # the WWL poly's end cap beyond the last bit at the far edge
        odt::rect poly [expr {min($xfar, $xfar - (($xfar > $XA) ? 0.2 : -0.2))}] [expr {min($ya,$yc)}] [expr {max($xfar, $xfar - (($xfar > $XA) ? 0.2 : -0.2))}] [expr {max($ya,$yc)}]
    }
    # ---- column slices below the array and the fan-out channel
    for {set c 0} {$c < $cols} {incr c} { place gccol [expr {$XS + $c*$WS}] 0 0 }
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
    set res [dict create XA $XA YA $YA XL $XL XR $XR WR $WR HC $HC HCH $HCH PY $PY WS $WS cols $cols rows $rows]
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
    set left [lsort -integer [lmap k [lrange [lsearch -all $lines *] 0 end] {set k}]]
    set left {}; for {set k 0} {$k < $n} {incr k} { lappend left $k }
    while {[llength $left]} {
        # pick a line that no remaining line must be below... top track first: a line k may take the
        # top free track if no remaining line j needs y_j > y_k, i.e. no j with |xs(j) - xa(k)| < 0.4
        set pick ""
        foreach k $left {
            set ok 1
            foreach j $left {
                if {$j == $k} continue
                if {abs([lindex $lines $j 3] - [lindex $lines $k 2]) < 0.4} { set ok 0; break }
            }
            if {$ok} { set pick $k; break }
        }
        if {$pick eq ""} { set pick [lindex $left 0] }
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
        odt::via1 $xa $y x
        odt::rect m1 [expr {min($xa,$xs)-0.145}] [expr {$y-0.07}] [expr {max($xa,$xs)+0.145}] [expr {$y+0.07}]
        odt::via1 $xs $y x
        odt::rect m2 [expr {$xs-0.07}] [expr {$HC - 0.1}] [expr {$xs+0.07}] $y
    }
}
