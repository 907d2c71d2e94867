# blocks/gcarray/layout.tcl -- the weight memory drawn in Magic Tcl (sky130A), from the sizes.
#
# Sourced inside Magic after lib/magic/magic.tcl (namespace odt).  Cells:
#   gcbit_K     one bit of row K (K = 0..8; the variants differ only in the output track)
#   gcrow, gccol, gcglob   periphery leaf cells (placed transistors, routed on a grid: gca::pr)
#   gcarray_core            bits + periphery, pins
#   gcarray                 the core plus the placeholder region for the refresh timer and
#                           sequencer (gcarray::place_ctrl fills it)
#
# The bit (even row; odd rows are mirrored about y so two rows share the n-well band at the top
# and the p-substrate line at the bottom).  Local frame x in [0, px], y in [0, py]:
#   y = 0   p-substrate mirror line: the RBL and WBL vias (li - mcon - via1 - m2), shared with the
#           mirrored row below
#   MR      horizontal n-diff (W = wr), gate sn (vertical poly), RBL contact under the RBL line,
#           RWL contact on the RWL met1 line; MOn beside it, gate WWLP, WBL contact under the
#           WBL line, w contact on the right
#   pc band the sn poly contact (li only) and MOn's gate contact on the WWLP met1 line
#   n-well  MW (sn drain) and MOp (w drain) vertical p-diff strips under the WWL poly; their
#           WBL sources on the n-well mirror line (shared with the row above), via to the WBL line
#   w       li from MOp's drain to MOn's drain, met1 to the row's output track, via stack to it:
#           rows 0-2 on met4, 3-5 on met3, 6-8 on met2, track (row mod 3) at x = 0.36, 1.08, 1.80
#           (a lower row's track only passes rows above it, on a higher or the same layer at
#           another x, so no track meets another row's via stack)
# Vertical met2: RBL at x = 0.72, WBL at x = 1.44.  Horizontal: WWL (poly), RWL and WWLP (met1).

if {[info commands odtpr::leaf] eq ""} { source [file join [file dirname [info script]] .. .. lib magic pr.tcl] }
source [file join [file dirname [info script]] core.tcl]
source [file join [file dirname [info script]] top.tcl]
namespace eval gca {
    variable xf {0 0 1 1}
    variable PX 2.16
    variable PY 1.875
    variable TX {0.36 1.08 1.80}
    variable XRBL 0.72
    variable XWBL 1.44
}

# painting through the current transform (ox oy sx sy)
proc gca::X {x} { lassign $::gca::xf ox oy sx sy; expr {$ox + $sx * $x} }
proc gca::Y {y} { lassign $::gca::xf ox oy sx sy; expr {$oy + $sy * $y} }
proc gca::R {layers x1 y1 x2 y2} { odt::rect $layers [X $x1] [Y $y1] [X $x2] [Y $y2] }
proc gca::LIC {type x y {dir y}} { odt::licon $type [X $x] [Y $y] $dir }
proc gca::MC {x y {dir y}} { odt::mcon [X $x] [Y $y] $dir }
proc gca::V1 {x y {dir y}} { odt::via1 [X $x] [Y $y] $dir }
proc gca::V2 {x y {dir y}} { odt::via2 [X $x] [Y $y] $dir }
# via3: Magic's via3 type is 0.32 (via3 0.2 + 2*0.06); met4 pad 0.33 (met4 enclosure 0.065);
# met3 pad 0.03 further in y (via3.5) and 0.24 um2 (met3.6: it is the met3 pad of a via stack)
proc gca::V3 {x y} {
    set cx [X $x]; set cy [Y $y]
    odt::rect m3 [expr {$cx-0.2}] [expr {$cy-0.3}] [expr {$cx+0.2}] [expr {$cy+0.3}]
    odt::rect m4 [expr {$cx-0.165}] [expr {$cy-0.165}] [expr {$cx+0.165}] [expr {$cy+0.165}]
    odt::rect via3 [expr {$cx-0.16}] [expr {$cy-0.16}] [expr {$cx+0.16}] [expr {$cy+0.16}]
}

# ---------------------------------------------------------------- bit geometry
proc gca::bit_geom {p} {
    foreach k {ww lw wr lr wop lop won lon} { set $k [odt::g [dict get $p $k]] }
    set px $::gca::PX
    set xr $::gca::XRBL; set xw $::gca::XWBL
    # MR: RBL contact under the RBL line, gate to its left, RWL contact left of the gate
    set ny0 0.235
    set ny1 [expr {$ny0 + max($wr, $won)}]
    set nmid [odt::g [expr {($ny0 + $ny1)/2.0}]]
    set gr1 [expr {$xr - 0.14}]; set gr0 [expr {$gr1 - $lr}]
    set rwx [expr {$gr0 - 0.14}]
    # MOn: WBL contact under the WBL line, gate to its right, w contact right of the gate
    set gn0 [expr {$xw + 0.14}]; set gn1 [expr {$gn0 + $lon}]
    set wnx [expr {$gn1 + 0.14}]
    # poly contacts above the n-diff (licon.14 0.19 to diff): sn over MR's gate, MOn's left of its gate
    set pcy0 [expr {$ny1 + 0.19}]; set pcy1 [expr {$pcy0 + 0.17}]
    set pcym [odt::g [expr {($pcy0 + $pcy1)/2.0}]]
    set snx [odt::g [expr {($gr0 + $gr1)/2.0}]]
    set wpx [expr {$gn0 - 0.08}]
    # n-well: 0.34 from n-diff; p-diff 0.18 inside it and 0.235 from the poly contacts (licon.9 + psdm.5a)
    set nb [expr {$ny1 + 0.345}]
    set pb [expr {max($nb + 0.18, $pcy1 + 0.235)}]
    set dcy [expr {$pb + 0.125}]
    set gw0 [expr {$dcy + 0.14}]; set gw1 [expr {$gw0 + max($lw, $lop)}]
    set py [odt::g [expr {$gw1 + 0.14}]]
    set ::gca::PY $py
    # p-diff strips: MW over the sn contact, MOp over MOn's w contact
    set mw0 [expr {$snx - $ww/2.0}]
    set mp0 [expr {$wnx - $wop/2.0}]
    # the w node's met1 jog to the output track (between the WWLP line and the top WBL via)
    set wy [odt::g [expr {max($pcym + 0.115 + 0.14 + 0.16, $dcy)}]]
    set g [dict create]
    foreach v [info locals] { if {$v ni {p g k}} { dict set g $v [set $v] } }
    return $g
}

# paint one bit (current transform); trk = {layer x} of its output track; opts: nowb (no WBL
# connection to the write devices: the planted write-back fault is drawn in the column instead)
proc gca::paint_bit {g trk {opts {}}} {
    lassign $trk tl tx
    dict with g {
        # ---- MR (nfet_01v8_lvt) and MOn (nfet_01v8)
        R pwell [expr {$rwx - 0.125}] $ny0 [expr {$wnx + 0.125}] $ny1
        R ndiff [expr {$rwx - 0.125}] $ny0 [expr {$xr + 0.125}] [expr {$ny0 + $wr}]
        R nfetlvt $gr0 $ny0 $gr1 [expr {$ny0 + $wr}]
        R ndiff [expr {$xw - 0.125}] $ny0 [expr {$wnx + 0.125}] [expr {$ny0 + $won}]
        R nfet $gn0 $ny0 $gn1 [expr {$ny0 + $won}]
        # gates: endcap 0.13 below (0.21 to the mirrored row's), up to the poly contacts
        R poly $gr0 [expr {$ny0 - 0.13}] $gr1 $ny0
        R poly $gr0 [expr {$ny0 + $wr}] $gr1 $pcy0
        R poly $gn0 [expr {$ny0 - 0.13}] $gn1 $ny0
        R poly $gn0 [expr {$ny0 + $won}] $gn1 $pcy0
        R poly [expr {$snx - 0.165}] [expr {$pcy0 - 0.05}] [expr {$snx + 0.165}] [expr {$pcy1 + 0.05}]
        R poly [expr {$wpx - 0.135}] [expr {$pcy0 - 0.08}] $gn1 [expr {$pcy1 + 0.08}]
        LIC pc $snx $pcym x
        LIC pc $wpx $pcym y
        # contacts on the n-diff
        LIC ndc $rwx $nmid y
        LIC ndc $xr $nmid y
        LIC ndc $xw $nmid x
        LIC ndc $wnx $nmid y
        # RWL: mcon on its contact, met1 line across the bit
        MC $rwx $nmid x
        R m1 0 [expr {$nmid - 0.115}] $px [expr {$nmid + 0.115}]
        # WWLP: mcon on MOn's gate contact, met1 line across the bit
        MC $wpx $pcym x
        R m1 0 [expr {$pcym - 0.115}] $px [expr {$pcym + 0.115}]
        # RBL and WBL: li down to the p-substrate mirror line, via there, met2 lines
        R li [expr {$xr - 0.085}] -0.085 [expr {$xr + 0.085}] $nmid
        R li [expr {$xw - 0.085}] -0.085 [expr {$xw + 0.085}] $nmid
        MC $xr 0 y; V1 $xr 0 y
        MC $xw 0 y; V1 $xw 0 y
        R m2 [expr {$xr - 0.07}] 0 [expr {$xr + 0.07}] $py
        R m2 [expr {$xw - 0.07}] 0 [expr {$xw + 0.07}] $py
        # ---- MW and MOp (pfet_01v8_hvt) in the n-well
        R nwell -0.1 $nb [expr {$px + 0.1}] [expr {$py + 0.35}]
        R pdiff $mw0 $pb [expr {$mw0 + $ww}] [expr {$py + 0.125}]
        R pfethvt $mw0 $gw0 [expr {$mw0 + $ww}] [expr {$gw0 + $lw}]
        R pdiff $mp0 $pb [expr {$mp0 + $wop}] [expr {$py + 0.125}]
        R pfethvt $mp0 $gw0 [expr {$mp0 + $wop}] [expr {$gw0 + $lop}]
        R poly 0 $gw0 $px [expr {$gw0 + max($lw, $lop)}]
        LIC pdc $snx $dcy x
        LIC pdc $wnx $dcy x
        LIC pdc $snx $py x
        LIC pdc $wnx $py x
        # WBL on the n-well mirror line: li across both sources, via to the WBL line
        R li [expr {$snx - 0.085}] [expr {$py - 0.085}] [expr {$wnx + 0.085}] [expr {$py + 0.085}]
        MC $xw $py y; V1 $xw $py y
        # sn: li from MW's drain down to the poly contact
        R li [expr {$snx - 0.085}] $pcy0 [expr {$snx + 0.085}] [expr {$dcy + 0.085}]
        # w: li from MOp's drain down to MOn's, met1 jog to the track, via stack
        R li [expr {$wnx - 0.085}] $nmid [expr {$wnx + 0.085}] [expr {$dcy + 0.085}]
        MC $wnx $wy y
        R m1 [expr {min($wnx, $tx) - 0.145}] [expr {$wy - 0.145}] [expr {max($wnx, $tx) + 0.145}] [expr {$wy + 0.145}]
        V1 $tx $wy y
        if {$tl in {m3 m4}} { V2 $tx $wy y }
        if {$tl eq "m4"} { V3 $tx $wy }
    }
}

# the output tracks in a bit of row K: its own from its via towards the array top, and those of
# the rows below it across the whole bit.  The array top is local +y for even rows, -y for odd.
proc gca::paint_tracks {g k} {
    set py [dict get $g py]; set wy [dict get $g wy]
    lassign [track $k] tl tx
    set hw [expr {$tl eq "m2" ? 0.07 : 0.15}]
    # towards the array top: local +y for even rows, -y for odd (mirrored) ones
    if {$k % 2 == 0} { R $tl [expr {$tx - $hw}] $wy [expr {$tx + $hw}] $py } else { R $tl [expr {$tx - $hw}] 0 [expr {$tx + $hw}] $wy }
}

# the row of bit K: output track {layer x}
proc gca::track {k} {
    set layer [lindex {m4 m4 m4 m3 m3 m3 m2 m2 m2} $k]
    return [list $layer [lindex $::gca::TX [expr {$k % 3}]]]
}

# draw bit cell NAME for row K (even orientation, local frame); returns the geometry
proc gca::draw_bit {p k {name ""} {opts {}}} {
    odt::init
    if {$name eq ""} { set name gcbit_$k }
    set g [bit_geom $p]
    odt::newcell $name
    set ::gca::xf {0 0 1 1}
    paint_bit $g [track $k] $opts
    paint_tracks $g $k
    dict with g {
        odt::pin wwl poly 0 $gw0 0.1 [expr {$gw0 + max($lw, $lop)}] input
        odt::pin wwlp met1 0 [expr {$pcym - 0.115}] 0.1 [expr {$pcym + 0.115}] input
        odt::pin rwl met1 0 [expr {$nmid - 0.115}] 0.1 [expr {$nmid + 0.115}] input
        odt::pin wbl met2 [expr {$xw - 0.07}] 0.3 [expr {$xw + 0.07}] 0.4
        odt::pin rbl met2 [expr {$xr - 0.07}] 0.3 [expr {$xr + 0.07}] 0.4
        lassign [track $k] tl tx
        set lw_ [dict get {m2 met2 m3 met3 m4 met4} $tl]
        set hw [expr {$tl eq "m2" ? 0.13 : 0.15}]
        odt::pin w $lw_ [expr {$tx - $hw}] [expr {$wy - $hw}] [expr {$tx + $hw}] [expr {$wy + $hw}] output
        odt::pin vdd nwell 0 [expr {$py - 0.05}] 0.05 $py inout power
        odt::pin vss pwell [expr {$rwx - 0.1}] $ny0 $rwx $ny1 inout ground
        set ly [expr {($pcy1 + $pb)/2.0}]
        odt::box [expr {$snx - 0.05}] [expr {$ly - 0.05}] [expr {$snx + 0.05}] [expr {$ly + 0.05}]
        label sn c li
    }
    odt::box 0 0 [dict get $g px] [dict get $g py]
    property FIXED_BBOX "0 0 [odt::iu [dict get $g px]] [odt::iu [dict get $g py]]"
    save $name
    return $g
}

# ---------------------------------------------------------------- periphery leaves (odtpr)
# devs: dict NAME -> {name model d g s w l} of the leaf (from circuit.tcl, passed in by block.tcl)
proc gca::D {devs n} { return [dict get $devs $n] }

# the column slice: 2 bit pitches wide (columns in two tiers: tier a under the array hosts even
# columns, tier b under it odd ones; the other column's bitlines, or din/dout, pass over it on met3,
# drawn by the core)
proc gca::col_spec {devs} {
    set d $devs
    # bottom: output inverters (dout leaves at the bottom); the sense latch's p-channel rows; the
    # tail, input pair and latch nfets; top, next to the array: the write path and the precharge.
    # 10 grid columns: nothing in column 9, so the next slice's diffusion is >= 0.71 um away.
    set wn [list chain vss [D $d MTN1] tn [D $d MTN2] wbl [D $d MGN] din]
    set wp [list chain vdd [D $d MTP1] tp [D $d MTP2] wbl [D $d MGP] din]
    set pre [list chain rbl [D $d MPRE] vdd]
    set sa1 [list chain x1 [D $d MI1] tail [D $d MI2] x2]
    set sa2 [list [list chain o1 [D $d ML1] x1] [list chain x2 [D $d ML2] o2]]
    set rows [list \
        [dict create j 1 kind n x0 1 gap 2 items [list [list chain dout [D $d MO2N] vss [D $d MO1N] qn] {tap vss}]] \
        [dict create j 6 kind p x0 1 gap 2 items [list [list chain dout [D $d MO2P] vdd [D $d MO1P] qn] {tap vdd}]] \
        [dict create j 11 kind p x0 1 gap 2 items [list [list chain x2 [D $d MR4] vdd [D $d MR2] o2]]] \
        [dict create j 16 kind p x0 1 items [list [list chain x1 [D $d MR3] vdd [D $d MR1] o1 [D $d MP1] vdd [D $d MP2] o2]]] \
        [dict create j 22 kind n x0 3 gap 2 items [list [D $d MT] {tap vss}]] \
        [dict create j 26 kind n x0 2 items [list $sa1]] \
        [dict create j 32 kind n x0 0 gap 2 items $sa2] \
        [dict create j 37 kind n x0 0 gap 2 items [list {tap vss} $wn]] \
        [dict create j 42 kind p x0 0 gap 2 items [list $pre {tap vdd} $wp]]]
    set H 47
    set nx 10
    # the nets shared by every column (and the supplies) leave the slice upwards: a met2 pin at
    # column 4 where the core stacks via2 + via3 onto a met4 line across the slices
    set pins {}
    foreach {net j} [gca::col_globals] { lappend pins [list $net m2 4 $j] }
    lappend pins [list rbl m2 2 $H] [list wbl m2 6 $H] [list din m2 5 0] [list dout m2 7 0]
    # the grid is offset half a pitch from the slice's left edge; the bottom and top rows are the
    # boundaries with the pins' edge and the fan-out channel
    set block {}
    for {set i 0} {$i < $nx} {incr i} {
        foreach j [list 0 $H] { lappend block [list $i $j 0] [list $i $j 1] }
    }
    # (adjacent slices' n-wells touch: each p-row well spans the slice's full width)
    return [dict create gx 0.48 x0 0.24 gy 0.46 nx $nx ny [expr {$H + 1}] wmax 0.61 rows $rows pins $pins block $block wellx [list -0.2 [expr {$nx*0.48 + 0.2}]]]
}

# rows of the column slice's global pins (met4 lines over the tier), >= 2 grid rows apart
proc gca::col_globals {} { return {vss 5 vdd 10 sae 21 vref 25 pre_n 31 wbsel 36 wbseln 41} }

# draw a leaf from a spec and make its fixed pins ports (in the order given)
proc gca::draw_leaf {name spec {ports {}}} {
    # a leaf already drawn from the same spec in this session is kept (routing is the slow part)
    if {[info exists ::gca::drawn($name)] && [lindex $::gca::drawn($name) 0] eq $spec
            && [lsearch -exact [cellname list allcells] $name] >= 0} {
        return [lindex $::gca::drawn($name) 1]
    }
    set r [odtpr::leaf $name $spec]
    # explicit wells of the spec: {layer x1 y1 x2 y2} in um
    if {[dict exists $spec shapes]} { foreach sh [dict get $spec shapes] { odt::rect {*}$sh } }
    set gx [dict get $spec gx]; set gy [dict get $spec gy]
    set x0 [expr {[dict exists $spec x0] ? [dict get $spec x0] : 0.0}]
    set done {}
    foreach p [dict get $spec pins] {
        lassign $p net lay i j
        set L [expr {$lay eq "m2" ? "met2" : "met1"}]
        set yy [odt::g [expr {$j*$gy}]]
        odt::box [expr {$x0 + $i*$gx - 0.07}] [expr {$yy - 0.07}] [expr {$x0 + $i*$gx + 0.07}] [expr {$yy + 0.07}]
        label $net c $L
        if {$net ni $done && !([dict exists $spec noports] && $net in [dict get $spec noports])} {
            select area label; port make
            if {$net in {vdd vneg}} { port use power } elseif {$net eq "vss"} { port use ground }
            select clear
            lappend done $net
        }
    }
    save $name
    set ::gca::drawn($name) [list $spec $r]
    return $r
}

# ---------------------------------------------------------------- row drivers
# One leaf per pair of rows (even row r at the bottom, r+1 mirrored on top: the array's rows share
# their n-well band in the middle), 2 row pitches tall on a grid of py/4 so the outputs meet the
# bit's lines (RWL j=1, WWLP j=2, WWL j=3 from the bottom; mirrored on top).  Along x: n-channel
# devices (p-substrate), p-channel devices (an n-well strip through every pair), the vneg
# n-channel devices in the isolated p-well of one deep n-well through every pair (drawn by the
# core with its n-well ring), then the output pins.  devs: the gcrow devices (one row); the leaf
# renames nets per row (suffix 0 bottom, 1 top); rd, a, vdd, vss, vneg are shared.
proc gca::rowdevs {devs k} {
    set out {}
    dict for {n d} $devs {
        lassign $d name model dd g s w l
        set f {}
        foreach net [list $dd $g $s] {
            if {$net in {rd a vdd vss vneg}} { lappend f $net } else { lappend f $net$k }
        }
        dict set out $n [list $name$k $model {*}$f $w $l]
    }
    return $out
}

# One leaf per row, 2 row pitches tall (8 grid rows of py/4, the row's band in the middle: the
# leaf of row r spans (r - 1/2 .. r + 3/2) py); even rows' leaves stack in tier 1 next to the array,
# odd rows' in tier 2 left of it (their outputs cross tier 1 on met4, drawn by the core).  The
# outputs meet the bit's lines (RWL j=3, WWLP j=4, WWL j=5; odd leaves are mirrored in y).
# n-channel devices in the lower half (pins j=1, gates j=3), p-channel devices above them (pins
# j=7, gates j=5), single-device tiles; the vneg devices in the deep n-well zone at the right end
# (the core draws the deep n-well and its ring through every leaf of the tier).
proc gca::row_cols {devs wmax} {
    set f {}
    foreach n {MRN1 MRN2 MRP1 MRP2} { lappend f [lindex [odtpr::fingers [lindex [dict get $devs $n] 5] $wmax] 0] }
    lassign $f fn1 fn2 fp1 fp2
    set ncols [expr {1 + $fn1 + 2 + $fn2 + 2 + 1 + 2 + 1}]
    set pcols [expr {1 + $fp1 + 2 + $fp2 + 2 + 1 + 2 + 1 + 2 + 1 + 2 + 1}]
    set w [expr {max($ncols, $pcols)}]
    set c [dict create n0 1 p0 1 zone $w]
    # deep n-well edge 0.4 beyond the p-channel well (3 columns), ring 1.03 inside, n-diff 0.34
    # from the ring (4 columns); vneg chain (two singles) and a p-tap; on the right, 1.37 to the
    # deep n-well's edge and its ring 0.4 beyond it within the leaf (5 columns from the tap)
    dict set c nv [expr {$w + 6}]
    dict set c nx [expr {$w + 6 + 3 + 3 + 2 + 3}]
    return $c
}

proc gca::row_spec {devs} {
    set wmax 0.76
    set c [row_cols $devs $wmax]
    set d $devs
    set rows [list \
        [dict create j 1 kind n x0 [dict get $c n0] gap 2 items [list {tap vss} [D $d MRN2] [D $d MRN1] [list chain vss [D $d MPN] wwlp]]] \
        [dict create j 7 flip 1 kind p x0 [dict get $c p0] gap 2 items [list {tap vdd} [D $d MRP2] [D $d MRP1] [list chain vdd [D $d MPP] wwlp] [list chain vdd [D $d MWP2] wwl] [list chain vdd [D $d MWP1] wwl]]] \
        [dict create j 1 kind nv x0 [dict get $c nv] gap 2 items [list [list chain wwl [D $d MWN1] wn] [list chain wn [D $d MWN2] vneg] {tap vneg}]]]
    set nx [dict get $c nx]
    set pins {}
    lappend pins [list row m1 0 4]
    foreach {net j} {rwl 3 wwlp 4 wwl 5} { lappend pins [list $net m1 [expr {$nx-1}] $j] }
    # shared nets leave upwards to met3 lines along the tier (core), >= 2 columns apart
    foreach {net i} [list rd 2 vss 5 vdd 8 a [expr {[dict get $c zone] - 1}] vneg [expr {[dict get $c nv] + 3}]] {
        lappend pins [list $net m2 $i 4]
    }
    set block {}
    for {set i 0} {$i < $nx} {incr i} { foreach j {0 8} { lappend block [list $i $j 0] [list $i $j 1] } }
    # n-well over the p-channel half, from the leaf's middle to its top edge (the next leaf of the
    # tier starts 0.34 above it with n-channel devices), and into the deep n-well's ring
    set py $::gca::PY
    set xw1 [expr {0.24 + 0.48*[dict get $c nv] - 0.125 - 0.34 - 1.03}]
    set shapes [list [list nwell 0 [expr {$py + 0.2}] $xw1 [expr {2*$py}]]]
    return [dict create gx 0.48 x0 0.24 gy [expr {$py/4.0}] nx $nx ny 9 wmax $wmax autowell 0 rows $rows pins $pins block $block cols $c shapes $shapes]
}

# ---------------------------------------------------------------- the global cell
# A tall leaf (20 grid columns of 0.48, rows of 0.46 as the column slices) left of column 0.
# Bottom: the vneg-domain level shifter wr -> a and its buffer in the isolated p-well of a deep
# n-well with its n-well ring (drawn here); above: x = NOT wr, pk = NOT rd, wbseln = NOT wbsel,
# the level shifter's pull-ups, the buffer's p-channel device, the reference's precharge pfet.
# Pins: on the right edge at the column slices' global rows (the core's met4 lines end there),
# on the top edge for the row tiers' met3 lines (rd, vss, vdd, a, vneg) and wr; interior met2
# pins where the core lands the reference capacitors (vss, pk).
proc gca::glob_cols {} { return {rd 2 vss 5 vdd 8 wr 11 vneg 14 a 18} }
proc gca::glob_spec {devs} {
    set d $devs
    set nx 20
    # the p rows' n-well joins the deep n-well's ring (an n-well apart from it must keep 4.5 um)
    set rows [list \
        [dict create j 1 kind n x0 1 gap 2 items [list {tap vss} [list chain x [D $d MXN] vss [D $d MKN] pk] [list chain vss [D $d MSN] wbseln]]] \
        [dict create j 7 kind nv x0 3 gap 2 items [list [list chain la [D $d MLN1] ma [D $d MLS1] vneg [D $d MLS2] mb [D $d MLN2] lb]]] \
        [dict create j 12 kind nv x0 3 gap 2 items [list [list chain vneg [D $d MAN] a] {tap vneg}]] \
        [dict create j 17 kind p x0 1 gap 2 items [list {tap vdd} [list chain x [D $d MXP] vdd [D $d MKP] pk] [list chain vdd [D $d MSP] wbseln]]] \
        [dict create j 22 kind p x0 1 gap 2 items [list [list chain la [D $d MLP1] vdd [D $d MLP2] lb] [list chain vdd [D $d MAP] a]]] \
        [dict create j 27 kind p x0 1 gap 2 items [list [D $d MPR] {tap vdd}]]]
    set g [col_globals]
    set ny [expr {[dict get $g wbseln] + 5}]
    set pins {}
    foreach net {vss vdd vref pre_n wbsel wbseln} { lappend pins [list $net m2 [expr {$nx - 1}] [dict get $g $net]] }
    foreach {net i} [glob_cols] { lappend pins [list $net m2 $i [expr {$ny - 2}]] }
    # interior pins for the reference capacitors' plates
    lappend pins [list vss m2 3 36] [list pk m2 0 14]
    set block {}
    for {set i 0} {$i < $nx} {incr i} { foreach j [list 0 [expr {$ny - 1}]] { lappend block [list $i $j 0] [list $i $j 1] } }
    # the deep n-well around the nv row, 1.37 beyond its diffusion (n-well ring 1.03 inside, 0.4
    # outside); the leaf computes nothing else about it
    set x0 0.24; set gx 0.48; set gy 0.46
    # (columns 3..7 only: the deep n-well keeps 4.5 um from column 0's n-wells, nwell.7)
    set xa [expr {$x0 + 3*$gx - 0.125 - 1.37}]; set xb [expr {$x0 + 7*$gx + 0.125 + 1.37}]
    # (vertically 1.47: the ring's hole is >= 1.27, the n-well spacing)
    set ya [expr {7*$gy - 0.125 - 1.47}]; set yb [expr {12*$gy - 0.125 + 0.42 + 1.47}]
    set shapes [list [list dnwell $xa $ya $xb $yb] \
        [list nwell [expr {$xa-0.4}] [expr {$ya-0.4}] [expr {$xb+0.4}] [expr {$ya+1.03}]] \
        [list nwell [expr {$xa-0.4}] [expr {$yb-1.03}] [expr {$xb+0.4}] [expr {$yb+0.4}]] \
        [list nwell [expr {$xa-0.4}] [expr {$ya-0.4}] [expr {$xa+1.03}] [expr {$yb+0.4}]] \
        [list nwell [expr {$xb-1.03}] [expr {$ya-0.4}] [expr {$xb+0.4}] [expr {$yb+0.4}]]]
    return [dict create gx $gx x0 $x0 gy $gy nx $nx ny $ny wmax 0.76 rows $rows pins $pins block $block shapes $shapes noports {pk} dnw [list $xa $ya $xb $yb]]
}

# The reference capacitors in the global cell (cap_mim_m3_1 from the kit's generator, mirrored
# so the bottom plate's via strip is on the left; flattened in place, devices of gcglob):
# CS (vref-vss) with its top plate on the vref line (row 25, met4 from the right-edge pin), CC
# (vref-pk) below it, top plates joined by a met4 strap; bottom plates (met3) to the interior
# pins vss (3, 36) above and pk (0, 14) below.
# a MIM capacitor (cap_mim_m3_1) with its capm centred on (cx, cy), side s, the geometry of the
# kit's generator mirrored: the bottom plate (met3) carries its via3 strip to met4 on the left
proc gca::mim {s cx cy} {
    set h [expr {$s/2.0}]
    set pl [expr {$cx - $h - 1.66}]
    odt::rect m3 $pl [expr {$cy - $h - 0.2}] [expr {$cx + $h + 0.2}] [expr {$cy + $h + 0.2}]
    odt::rect mimcap [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
    odt::rect mimcapcontact [expr {$cx - $h + 0.2}] [expr {$cy - $h + 0.2}] [expr {$cx + $h - 0.2}] [expr {$cy + $h - 0.2}]
    odt::rect m4 [expr {$cx - $h + 0.195}] [expr {$cy - $h + 0.195}] [expr {$cx + $h - 0.195}] [expr {$cy + $h - 0.195}]
    odt::rect via3 [expr {$pl + 0.1}] [expr {$cy - $h + 0.06}] [expr {$pl + 0.42}] [expr {$cy + $h - 0.06}]
    odt::rect m4 [expr {$pl + 0.02}] [expr {$cy - $h - 0.14}] [expr {$pl + 0.5}] [expr {$cy + $h + 0.14}]
}
proc gca::glob_mims {cs cc} {
    set cs [odt::g $cs]; set cc [odt::g $cc]
    load gcglob
    set x0 0.24; set gx 0.48; set gy 0.46
    set xr [expr {$x0 + 19*$gx}]
    set yv [odt::g [expr {[dict get [col_globals] vref]*$gy}]]
    # plates (met3) span side + 1.86 by side + 0.4; mirrored, the capm centre is at ox + 0.73
    set xpr [expr {$xr - 3.4}]                         ;# right edge of both plates
    set oxs [expr {$xpr - $cs/2.0 - 0.93}]; set oys $yv
    set ybs [expr {$oys - $cs/2.0 - 0.2}]
    set oxc [expr {$xpr - $cc/2.0 - 0.93}]; set oyc [odt::g [expr {$oys - $cs/2.0 - 0.2 - 1.34 - $cc/2.0}]]  ;# capm.11: 1.34 to the other plate
    if {$oxs - $cs/2.0 - 0.93 < 0.2} { error "gca::glob_mims: the capacitors do not fit the global cell" }
    mim $cs [expr {$oxs + 0.73}] $oys
    mim $cc [expr {$oxc + 0.73}] $oyc
    set cxs [odt::g [expr {$oxs + 0.73}]]; set cxc [odt::g [expr {$oxc + 0.73}]]
    # vref: the line from the right-edge pin to CS's top plate; CC's top plate strapped up to it
    odt::rect m4 $cxs [expr {$yv - 0.15}] $xr [expr {$yv + 0.15}]
    up24 $xr $yv
    odt::rect m4 [expr {$cxc - 0.2}] $oyc [expr {$cxc + 0.2}] $oys
    # bottom plates: CS up to vss (3, 36), CC down to pk (2, 14)
    set yp [odt::g [expr {36*$gy}]]; set x [expr {$x0 + 3*$gx}]
    odt::via2 $x $yp x
    odt::rect m3 [expr {$x - 0.2}] [expr {$oys + $cs/2.0}] [expr {$x + 0.2}] [expr {$yp + 0.3}]
    set yp [odt::g [expr {14*$gy}]]; set x $x0
    set xl [expr {$oxc - $cc/2.0 - 0.93}]
    odt::via2 $x $yp x
    odt::rect m3 [expr {$x - 0.2}] [expr {$yp - 0.3}] [expr {$x + 0.2}] [expr {$oyc - $cc/2.0}]
    odt::rect m3 [expr {$x - 0.2}] [expr {$oyc - $cc/2.0 - 0.2}] [expr {$xl + 0.3}] [expr {$oyc - $cc/2.0 + 0.2}]
    save gcglob
    return [dict create cs [list $oxs $oys] cc [list $oxc $oyc]]
}
