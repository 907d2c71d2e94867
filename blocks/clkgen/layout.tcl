# blocks/clkgen/layout.tcl -- Magic side of the clock generator (sourced inside Magic after
# lib/magic/magic.tcl).
#
# clkls_slice: one level shifter with its slow-fall output (our own transistors), placed and
# routed by the project's leaf placer/router (lib/magic/pr.tcl) from the sizes: three device rows
#   row A (p-substrate): p-tap, MN1, MN2 (nfet_01v8_lvt), MO (the long nfet_01v8 of the fall)
#   row B (n-well on vb): n-tap, MP1, MP2, MPO (pfet_01v8), flipped (gates below)
#   row C (p-substrate): p-tap, MC (the MOS capacitor, nfet_01v8, as long as MO)
# Pins: in, inb (met2, left edge), out (met2, right edge), vss and vb (met2 on the bottom and
# top edges at the same columns, so stacked slices join their rails by abutment).
# clkls: nine slices stacked (s0..s7, sin).
# clkgen: clkdig (the ORFS DEF, kit cells) at the left, a routing channel, clkls at the right.
if {[info commands odtpr::leaf] eq ""} { source [file join [file dirname [info script]] .. .. lib magic pr.tcl] }

namespace eval clkg {}

# leaf spec of the slice from the sizes (dict wn ln wp lp wpo lpo wo lo wmc lmc)
proc clkg::slice_spec {s {opts {}}} {
    set D {apply {{s n m d g src w l} { list $n $m $d $g $src [dict get $s $w] [dict get $s $l] }}}
    set mn1 [{*}$D $s MN1 nfet_01v8_lvt x in vss wn ln]
    set mn2 [{*}$D $s MN2 nfet_01v8_lvt y inb vss wn ln]
    set mo  [{*}$D $s MO nfet_01v8 out x vss wo lo]
    set mp1 [{*}$D $s MP1 pfet_01v8 x y vb wp lp]
    set mp2 [{*}$D $s MP2 pfet_01v8 y x vb wp lp]
    set mpo [{*}$D $s MPO pfet_01v8 out x vb wpo lpo]
    set mc  [{*}$D $s MC nfet_01v8 vss out vss wmc lmc]
    if {"wide" in $opts} { lset mo 6 [expr {[lindex $mo 6]/2.0}] }
    # the long devices in one finger each; the rows' heights from their widest finger: row A's
    # gates at j_n, row B (flipped) at j_p with its gates two grid rows above j_n's (poly.2), row C two rows
    # above row B (n-well spacing) and its gates two grid rows below the top edge
    set wmax [expr {max(0.76, [dict get $s wmc], [dict get $s wo])}]
    set ::odtpr::gx 0.46; set ::odtpr::gy 0.46
    set lcols [odtpr::cpitch [expr {max([dict get $s lo], [dict get $s lmc])}]]
    set nx [expr {14 + $lcols + 3}]
    set fw {apply {{w wmax} { lindex [odtpr::fingers $w $wmax] 1 }}}
    set fn [expr {max([{*}$fw [dict get $s wn] $wmax], [{*}$fw [lindex $mo 5] $wmax])}]
    set fp [expr {max([{*}$fw [dict get $s wp] $wmax], [{*}$fw [dict get $s wpo] $wmax])}]
    set jn [expr {1 + [odtpr::gate_row $fn]}]
    set jp [expr {$jn + 2 + [odtpr::gate_row $fp]}]
    set jc [expr {$jp + 2}]
    set ny [expr {$jc + [odtpr::gate_row [dict get $s wmc]] + 2}]
    set rows [list \
        [dict create j 1 kind n x0 1 gap 2 items [list {tap vss} $mn1 $mn2 $mo]] \
        [dict create j $jp flip 1 kind p x0 1 gap 2 items [list {tap vb} $mp1 $mp2 $mpo]] \
        [dict create j $jc kind n x0 [expr {$nx - 3 - $lcols - 2}] gap 2 items [list {tap vss} $mc]]]
    set iv 3; set ib 6
    set pins [list [list in m2 0 3] [list inb m2 0 5] [list out m2 [expr {$nx-1}] 8] \
        [list vss m2 $iv 0] [list vss m2 $iv [expr {$ny-1}]] [list vb m2 $ib 0] [list vb m2 $ib [expr {$ny-1}]]]
    set block {}
    for {set i 0} {$i < $nx} {incr i} {
        foreach j [list 0 [expr {$ny-1}]] { lappend block [list $i $j 0] [list $i $j 1] }
    }
    for {set j 0} {$j < $ny} {incr j} {
        foreach i [list 0 [expr {$nx-1}]] { lappend block [list $i $j 0] [list $i $j 1] }
    }
    return [dict create gx 0.46 x0 0.23 gy 0.46 nx $nx ny $ny wmax $wmax rows $rows pins $pins block $block]
}

# draw the slice; opts: wide (MO at half its length: twice the current), open (out not reaching its pin), short (out
# tied to vss by a met1 bar), spacing (a met2 bar 0.10 um from the out pin's track)
proc clkg::slice {s {name clkls_slice} {opts {}}} {
    set spec [slice_spec $s $opts]
    set r [odtpr::leaf $name $spec]
    set gx [dict get $spec gx]; set gy [dict get $spec gy]; set x0 [dict get $spec x0]
    set nx [dict get $spec nx]; set ny [dict get $spec ny]
    set W [expr {$x0 + ($nx - 1)*$gx + $x0}]
    set H [odt::g [expr {($ny - 1)*$gy}]]
    set done {}
    foreach p [dict get $spec pins] {
        lassign $p net lay i j
        set xx [expr {$x0 + $i*$gx}]; set yy [odt::g [expr {$j*$gy}]]
        if {"open" in $opts && $net eq "out"} {
            # cut the wire into the out pin: erase the pin's node and its inward neighbour
            odt::erase_rect {m2 via1} [expr {$xx - 0.23 - $gx}] [expr {$yy - 0.2}] [expr {$xx + 0.1}] [expr {$yy + 0.2}]
            odt::rect m2 [expr {$xx - 0.07}] [expr {$yy - 0.07}] [expr {$xx + 0.07}] [expr {$yy + 0.07}]
        }
        odt::box [expr {$xx - 0.07}] [expr {$yy - 0.07}] [expr {$xx + 0.07}] [expr {$yy + 0.07}]
        label $net c [expr {$lay eq "m2" ? "met2" : "met1"}]
        if {$net ni $done} {
            select area label; port make
            switch $net { vb { port use power; port class inout } vss { port use ground; port class inout }
                in - inb { port class input } out { port class output } }
            select clear
            lappend done $net
        }
    }
    if {"short" in $opts} {
        # out's pin column tied to the vss rail's column by a met2 bar along the top grid row
        odt::rect m2 [expr {$x0 + 3*$gx - 0.07}] [expr {$H - 0.07}] [expr {$x0 + ($nx-1)*$gx + 0.07}] [expr {$H + 0.07}]
        odt::rect m2 [expr {$x0 + ($nx-1)*$gx - 0.07}] [expr {8*$gy}] [expr {$x0 + ($nx-1)*$gx + 0.07}] [expr {$H + 0.07}]
    }
    if {"spacing" in $opts} {
        # a met2 bar 0.10 um right of the in pin's node (met2.2: 0.14)
        set yy [odt::g [expr {3*$gy}]]
        odt::rect m2 [expr {$x0 + 0.07 + 0.10}] [expr {$yy - 0.5}] [expr {$x0 + 0.07 + 0.24}] [expr {$yy + 0.5}]
    }
    # the cell's boundary (abutment box): the grid's outer rows are the shared rails' ends
    property FIXED_BBOX "0 0 [odt::iu $W] [odt::iu $H]"
    save $name
    return [list $W $H]
}

# nine slices stacked: slice k's outputs s<k> (k < 8) and sin (k = 8)
proc clkg::column {name slice W H {subst {}}} {
    odt::newcell $name
    set nm {s0 s1 s2 s3 s4 s5 s6 s7 sin}
    for {set k 0} {$k < 9} {incr k} {
        set c $slice
        if {[dict exists $subst $k]} { set c [dict get $subst $k] }
        odt::box 0 [expr {$k*$H}] 0 [expr {$k*$H}]
        getcell $c child 0 0
        identify x[lindex $nm $k]
        select clear
    }
    # the column's pins: in/inb of each slice, its out, vss and vb at the bottom
    set x0 0.23; set gx 0.46; set gy 0.46
    set nx [expr {int(round(($W - 2*$x0)/$gx)) + 1}]
    for {set k 0} {$k < 9} {incr k} {
        set n [lindex $nm $k]
        set yb [expr {$k*$H}]
        foreach {pn j i cls} [list ${n}_in 3 0 input ${n}_inb 5 0 input $n 8 [expr {$nx-1}] output] {
            set xx [expr {$x0 + $i*$gx}]; set yy [odt::g [expr {$yb + $j*$gy}]]
            odt::rect m2 [expr {$xx - 0.07}] [expr {$yy - 0.07}] [expr {$xx + 0.07}] [expr {$yy + 0.07}]
            label $pn c met2
            select area label; port make; port class $cls; select clear
        }
    }
    foreach {pn i use} {vssb 3 ground vboost 6 power} {
        set xx [expr {$x0 + $i*$gx}]
        odt::rect m2 [expr {$xx - 0.07}] -0.07 [expr {$xx + 0.07}] 0.07
        label $pn c met2
        select area label; port make; port class inout; port use $use; select clear
    }
    save $name
    return [list $W [expr {9*$H}]]
}

# a top-level pin: a small rectangle of LAYER inside the subcell's pin shape, labelled and made a
# port of the top (the parent's own paint carries the label onto the subcell's net)
proc clkg::toppin {name layer x1 y1 x2 y2 cls {use signal}} {
    set L [dict get {met1 m1 met2 m2 met3 m3 met4 m4} $layer]
    odt::rect $L $x1 $y1 $x2 $y2
    odt::box $x1 $y1 $x2 $y2
    label $name c $layer
    select area label; port make; port class $cls; port use $use; select clear
}

# The top: clkdig (from the DEF) at the origin, the channel, the column at its right.
# dp: the DEF's pins (dict pins, w, h); W H: the slice's size.  Channel: one track per net
# (0.6 um pitch): met3 from the DEF pin (right edge) to the track, met2 along the track, met1 to
# the column's input pin.  Returns {width height dig_w dig_h channel_w}.
proc clkg::top {name col dp W H} {
    odt::newcell $name
    set dw [dict get $dp w]; set dh [dict get $dp h]
    set pins [dict get $dp pins]
    odt::box 0 0 0 0
    getcell clkdig child 0 0
    identify xdig
    select clear
    set nets {}
    for {set k 0} {$k < 8} {incr k} { lappend nets "s\[$k\]" s${k}_in "s_n\[$k\]" s${k}_inb }
    lappend nets sin sin_in sin_n sin_inb
    set pitch 0.6
    set ntr [expr {[llength $nets]/2}]
    set xt0 [odt::g [expr {$dw + 0.8}]]
    set xc [odt::g [expr {$xt0 + ($ntr - 1)*$pitch + 0.8}]]
    odt::box $xc 0 $xc 0
    getcell $col child 0 0
    identify xls
    select clear
    set gx 0.46; set x0 0.23
    set nx [expr {int(round(($W - 2*$x0)/$gx)) + 1}]
    set nm {s0 s1 s2 s3 s4 s5 s6 s7 sin}
    # the destinations: in at grid row 3, inb at 5 of slice k
    set t 0
    foreach {src dst} $nets {
        if {![dict exists $pins $src]} { error "clkgen top: DEF pin $src missing" }
        lassign [dict get $pins $src] lay a b c d
        if {$lay ne "met3"} { error "clkgen top: DEF pin $src on $lay, the channel expects met3" }
        regexp {^(s\d|sin)_(in|inb)$} $dst -> sl kind
        set k [lsearch $nm $sl]
        set yd [odt::g [expr {$k*$H + ($kind eq "in" ? 3 : 5)*$gx}]]
        set ys [odt::g [expr {($b + $d)/2.0}]]
        set xt [odt::g [expr {$xt0 + $t*$pitch}]]
        set xp [odt::g [expr {$xc + $x0}]]
        # met3 from inside the pin to the track
        odt::rect m3 $a [expr {$ys - 0.15}] [expr {$xt + 0.15}] [expr {$ys + 0.15}]
        odt::via2 $xt $ys
        odt::rect m2 [expr {$xt - 0.1}] [expr {min($ys,$yd) - 0.1}] [expr {$xt + 0.1}] [expr {max($ys,$yd) + 0.1}]
        odt::via1 $xt $yd
        odt::rect m1 [expr {$xt}] [expr {$yd - 0.1}] $xp [expr {$yd + 0.1}]
        odt::via1 $xp $yd
        incr t
    }
    # top pins: the digital inputs and the 1.2 V phases from the DEF pins, the sampling outputs
    # and the level shifters' supplies from the column, vdd and vss from the DEF's met4 straps
    foreach {p tn cls} {clk clk input rst_n rst_n input p1 p1 output p2 p2 output amp amp output az az output rst rst output \
            wld wld output slot[0] slot0 output slot[1] slot1 output slot[2] slot2 output} {
        lassign [dict get $pins $p] lay a b c d
        clkg::toppin $tn $lay $a $b $c $d $cls
    }
    foreach {p tn use} {VDD vdd power VSS vss ground} {
        lassign [dict get $pins $p] lay a b c d
        clkg::toppin $tn $lay $a $b $c $d inout $use
    }
    for {set k 0} {$k < 9} {incr k} {
        set xx [expr {$xc + $x0 + ($nx - 1)*$gx}]; set yy [odt::g [expr {$k*$H + 8*$gx}]]
        clkg::toppin [lindex $nm $k] met2 [expr {$xx - 0.07}] [expr {$yy - 0.07}] [expr {$xx + 0.07}] [expr {$yy + 0.07}] output
    }
    # the level shifters' ground joins clkdig's: a met3 bar below the die from the rightmost VSS
    # stripe of clkdig (met4 stub, via3) to the column's vss pin (via2, met2 stub); the p-substrate
    # under both is one net anyway
    set vx [lindex [lsort -real [dict get $dp vss_x]] end]
    set xv [expr {$xc + $x0 + 3*$gx}]
    odt::rect m4 [expr {$vx - 0.8}] -1.2 [expr {$vx + 0.8}] 0.1
    odt::rect m3 [expr {$vx - 0.3}] -1.15 [expr {$xv + 0.3}] -0.55
    odt::rect via3 [expr {$vx - 0.16}] -1.01 [expr {$vx + 0.16}] -0.69
    odt::via2 $xv -0.85
    odt::rect m2 [expr {$xv - 0.07}] -0.85 [expr {$xv + 0.07}] 0.07
    set xx [expr {$xc + $x0 + 6*$gx}]
    clkg::toppin vboost met2 [expr {$xx - 0.07}] -0.07 [expr {$xx + 0.07}] 0.07 inout power
    save $name
    set tw [expr {$xc + $W}]
    set th [expr {max($dh, 9*$H)}]
    return [list $tw $th $dw $dh [expr {$xc - $dw}]]
}
