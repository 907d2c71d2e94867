# blocks/gaincell/layout.tcl -- hand-drawn 2T gain cell (eDRAM) for sky130A, Magic Tcl.
#
#   XMW sn  wwl wbl vdd pfet_01v8_hvt W=ww L=lw   (write: drain sn, source wbl, n-well)
#   XMR rbl sn  rwl vss nfet_01v8_lvt W=wr L=lr   (read : gate sn, source rwl, p-sub)
#
# Cell-local frame (one bit, px x py), everything computed from {ww lw wr lr}:
#   y=0  : p-sub mirror line (shared with the row below): rbl li/mcon/via1 stack
#   y=py : n-well mirror line (shared with the row above): wbl diff contact + stack
#   x=0  : outer side (rbl); x=px: inner side, shared rwl source contact with the
#          x-mirrored neighbour column.
#   pfet: vertical p-diff strip of width ww, gate = horizontal WWL poly.
#   nfet: horizontal n-diff (W=wr along y), vertical poly gate (sn) rising to a
#         poly contact between n-diff and p-diff; li joins it to the pfet drain.
#   met1: RWL horizontal; met2: WBL, RBL vertical.  No taps in the bit: the
#   array adds a left edge column (p-tap, vss, WWL poly->met1 pins) and a tap
#   column (n-tap + p-tap, met2 vdd/vss) every <=16 columns and at the right.
#   COLS must be even (column pairs share the rwl contact).
# Shapes that straddle a mirror line are drawn whole in both neighbours
# (identical overlap), so a lone bit is DRC clean apart from tap/latch-up rules.
#
# Needs lib/magic/magic.tcl (namespace odt) sourced first.

namespace eval gaincell {
    variable geo           ;# geo(CELL) -> dict of computed geometry
    variable xf {0 0 1 1}  ;# current transform ox oy sx sy (for mirrored painting)
    variable TAPW 0.80     ;# tap column width (n-tap + p-tap, met2 vdd + vss)
    variable EDGEW 0.89    ;# left edge column: p-tap + wwl poly contacts / pins
    variable K 16          ;# max columns between tap columns (LU.2/LU.3 15 um)
}

# ---------------------------------------------------------------- geometry
proc gaincell::geom {p} {
    foreach k {ww lw wr lr} { set $k [odt::g [dict get $p $k]] }
    if {1} {
        set d0  0.135                          ;# half diff spacing, difftap.3 0.27
        set ny0 0.235                          ;# poly.8 endcap 0.13 + half poly.2 0.21
        set ny1 [expr {$ny0 + $wr}]
        set nmid [odt::g [expr {($ny0 + $ny1) / 2.0}]]     ;# on grid: contacts centre here
        # rbl licon 0.04 from diff edge (licon.5a), gate 0.055 from licon (licon.11)
        set rbx [expr {$d0 + 0.04 + 0.085}]
        set gx0 [expr {$rbx + 0.085 + 0.055}]
        set gx1 [expr {$gx0 + $lr}]
        # pitch x: shared rwl licon centred on x=px (licon.11), p-diff strip + diff
        # spacing (difftap.3), and two met2 lines + via pads (met2.2 0.14) >= 0.68
        set px [odt::g [expr {max($gx1 + 0.055 + 0.085, $d0 + $ww + 0.135, 0.68)}]]
        # poly contact (sn) above n-diff: licon.14 0.19 to diff, poly enclosure
        # 0.05 / 0.08 (licon.8/8a); right-aligned with the gate
        set pcx1 [expr {$gx1 - 0.05}]
        set pcx0 [expr {$pcx1 - 0.17}]
        set pcy0 [expr {$ny1 + 0.19}]
        set pcy1 [expr {$pcy0 + 0.17}]
        # p-diff: licon.9+psdm.5a 0.235 from poly contact; n-well 0.18 around p-diff
        # (difftap.8) keeps n-diff 0.415 >= 0.34 (difftap.9); hvtp/lvtn gates 0.86 >= 0.74 (lvtn.9)
        set pb  [expr {$pcy1 + 0.235}]
        # sn drain: licon.5a 0.04 + licon 0.17 + licon.11 0.055 = 0.265 >= poly.7 0.25
        set sny [expr {$pb + 0.04 + 0.085}]
        set gw0 [expr {$pb + 0.265}]
        set gw1 [expr {$gw0 + $lw}]
        set py  [odt::g [expr {$gw1 + 0.055 + 0.085}]]
        # licon x range on the p-diff strip: 0.06 both sides (licon.5c)
        set lo [expr {$d0 + 0.145}]; set hi [expr {$d0 + $ww - 0.145}]
        set snx [expr {min(max(($pcx0 + $pcx1) / 2.0, $lo), $hi)}]
        set wbx [expr {min(max(0.465, $lo), $hi)}]
        set sn_area  [expr {$ww * 0.265}]
        set sn_perim [expr {2 * ($ww + 0.265)}]
    }
    set g [dict create]
    foreach v [info locals] { if {$v ni {p g k}} { dict set g $v [set $v] } }
    return $g
}

# ---------------------------------------------------------------- painting with a transform
proc gaincell::X {x} { lassign $::gaincell::xf ox oy sx sy; expr {$ox + $sx * $x} }
proc gaincell::Y {y} { lassign $::gaincell::xf ox oy sx sy; expr {$oy + $sy * $y} }
proc gaincell::R {layers x1 y1 x2 y2} { odt::rect $layers [X $x1] [Y $y1] [X $x2] [Y $y2] }
proc gaincell::C {kind args} {
    # contact helpers are symmetric about their centre: transform the centre only
    lassign $args a b c d
    switch $kind {
        licon { odt::licon $a [X $b] [Y $c] $d }
        mcon  { odt::mcon [X $a] [Y $b] $c }
        via1  { odt::via1 [X $a] [Y $b] $c }
    }
}

# one bit in local coordinates (current transform).  opts: nosnli (open sn),
# wbl_gap (start the wbl met2 line 0.30 above y=0: open bit line)
proc gaincell::paint_bit {g {opts {}}} {
    dict with g {
        # --- read nfet (lvt) ------------------------------------------------
        R pwell $d0 $ny0 $px $ny1                        ;# substrate label carrier
        R ndiff $d0 $ny0 [expr {$px + 0.125}] $ny1       ;# to shared rwl licon + 0.04
        R nfetlvt $gx0 $ny0 $gx1 $ny1
        R poly $gx0 0.105 $gx1 $ny0
        R poly $gx0 $ny1 $gx1 [expr {$pcy1 + 0.08}]
        R poly [expr {$pcx0 - 0.05}] [expr {$pcy0 - 0.08}] [expr {$pcx1 + 0.05}] [expr {$pcy1 + 0.08}]
        C licon pc [expr {($pcx0 + $pcx1) / 2.0}] [expr {($pcy0 + $pcy1) / 2.0}] x
        C licon ndc $rbx $nmid y                         ;# rbl drain
        C licon ndc $px  $nmid x                         ;# rwl source (shared)
        # rbl: li strip down to the p-sub mirror line, mcon + via1 there, met2 line
        R li 0.115 -0.085 0.345 $nmid
        C mcon 0.20 0 y
        C via1 0.20 0 y
        R m2 0.07 0 0.21 $py
        # rwl: mcon on the shared source contact, met1 line across the row
        C mcon $px $nmid x
        R m1 0 [expr {$nmid - 0.115}] [expr {$px + 0.145}] [expr {$nmid + 0.115}]
        # --- write pfet (hvt) --------------------------------------------------
        R nwell -0.075 [expr {$pb - 0.18}] [expr {$px + 0.075}] [expr {$py + 0.305}]
        R pdiff $d0 $pb [expr {$d0 + $ww}] [expr {$py + 0.125}]
        R poly 0 $gw0 $px $gw1                           ;# WWL
        R pfethvt $d0 $gw0 [expr {$d0 + $ww}] $gw1
        C licon pdc $snx $sny x                          ;# sn drain (one licon: minimum diff)
        C licon pdc $wbx $py x                           ;# wbl source (shared)
        # wbl: mcon + via1 at the n-well mirror line, met2 line
        R li [expr {$wbx - 0.085}] [expr {$py - 0.085}] 0.55 [expr {$py + 0.085}]
        C mcon 0.465 $py y
        C via1 0.48 $py y
        if {"wbl_gap" in $opts} { R m2 0.47 0.30 0.61 $py } else { R m2 0.47 0 0.61 $py }
        # --- sn: li from the pfet drain licon down to the poly contact ------------
        if {"nosnli" ni $opts} {
            R li [expr {min($pcx0, $snx - 0.085)}] $pcy0 \
                 [expr {max($pcx1, $snx + 0.085)}] [expr {$sny + 0.085}]
        }
    }
}

# ---------------------------------------------------------------- bit cell
# gaincell::draw {ww .. lw .. wr .. lr ..} ?cellname? ?opts?  -> geometry dict
proc gaincell::draw {params {name gaincell} {opts {}}} {
    variable geo
    odt::init
    set g [geom $params]
    set geo($name) $g
    odt::newcell $name
    set ::gaincell::xf {0 0 1 1}
    paint_bit $g $opts
    dict with g {
        # ports, in subckt order: wwl wbl rwl rbl vdd vss
        odt::pin wwl poly 0 $gw0 0.135 $gw1 input
        odt::pin wbl met2 0.47 0.3 0.61 0.5
        odt::pin rwl met1 0 [expr {$nmid - 0.115}] 0.14 [expr {$nmid + 0.115}] input
        odt::pin rbl met2 0.07 0.3 0.21 0.5 output
        odt::pin vdd nwell -0.075 [expr {$py - 0.2}] 0.1 [expr {$py - 0.1}] inout power
        odt::pin vss pwell $d0 $ny0 [expr {$d0 + 0.1}] $ny1 inout ground
        # internal storage node name (not a port) so extraction and benches call it sn
        odt::box [expr {$snx - 0.05}] [expr {$sny - 0.05}] [expr {$snx + 0.05}] [expr {$sny + 0.05}]
        label sn c li
    }
    # abutment box = cell pitch (shapes on the mirror lines overhang it)
    dict with g { odt::box 0 0 $px $py }
    property FIXED_BBOX "0 0 [odt::iu [dict get $g px]] [odt::iu [dict get $g py]]"
    save $name
    return $g
}

# ---------------------------------------------------------------- tap column (one row, local)
proc gaincell::paint_tap {g} {
    variable TAPW
    set T $TAPW
    dict with g {
        # p-tap on the p-sub mirror line: 0.27 to neighbour n-diff (difftap.3),
        # far from n-well (difftap.11 0.13); licon.7 0.12 taken along x;
        # kept as short as the li pad so the tile does not grow at its edges
        R psd 0.135 -0.165 [expr {$T - 0.135}] 0.165
        C licon psc 0.40 0 y
        R li 0.115 -0.165 0.40 0.165
        C mcon 0.20 0 y
        C via1 0.20 0 y
        R m2 0.07 0 0.33 $py                       ;# vss line
        # n-tap on the n-well mirror line, between the WWL polys (poly.5 0.055)
        R nwell -0.045 [expr {$pb - 0.18}] [expr {$T + 0.045}] [expr {$py + 0.305}]
        R nsd 0.135 [expr {$py - 0.085}] [expr {$T - 0.135}] [expr {$py + 0.085}]
        C licon nsc 0.40 $py x
        R li 0.40 [expr {$py - 0.085}] 0.685 [expr {$py + 0.085}]
        C mcon 0.60 $py y
        C via1 0.60 $py y
        R m2 0.47 0 0.73 $py                       ;# vdd line
        # WWL poly and RWL met1 run through the tap column
        R poly 0 $gw0 $T $gw1
        R m1 0 [expr {$nmid - 0.115}] $T [expr {$nmid + 0.115}]
    }
}

# ---------------------------------------------------------------- left edge column (one row, local)
# p-tap + vss like the tap column, and the WWL pin: poly contact -> li -> mcon
# -> met1 pad (poly is no LEF layer).  The two rows sharing an n-well line put
# their poly pads at different x (even rows right, odd rows left: gap 0.21, poly.2).
proc gaincell::paint_edge {g odd} {
    variable EDGEW
    set E $EDGEW
    set xc [expr {$odd ? 0.165 : $E - 0.185}]          ;# pc 0.235 from neighbour p-diff (licon.9)
    dict with g {
        R psd 0.135 -0.165 [expr {$E - 0.135}] 0.165
        C licon psc 0.40 0 y
        R li 0.115 -0.165 0.40 0.165
        C mcon 0.20 0 y
        C via1 0.20 0 y
        R m2 0.07 0 0.33 $py                           ;# vss line
        set yc [odt::g [expr {($gw0 + $gw1) / 2.0}]]
        R poly [expr {$xc - 0.165}] $gw0 $E $gw1         ;# WWL continues into the bits
        R poly [expr {$xc - 0.165}] [expr {$yc - 0.135}] [expr {$xc + 0.165}] [expr {$yc + 0.135}]
        C licon pc $xc $yc x                           ;# licon.8 0.05 (y), licon.8a 0.08 (x)
        odt::mcon [X $xc] [Y $yc] y
        R m1 [expr {$xc - 0.145}] [expr {$yc - 0.145}] [expr {$xc + 0.145}] [expr {$yc + 0.145}]
        R m1 0 [expr {$nmid - 0.115}] $E [expr {$nmid + 0.115}]   ;# RWL
    }
    return [list [expr {$xc - 0.145}] [expr {$yc - 0.145}] [expr {$xc + 0.145}] [expr {$yc + 0.145}]]
}

# ---------------------------------------------------------------- array tile
# gaincell::array NAME ROWS COLS ?bit? ?subst?   (COLS even)  -> dict
# subst: list of {row col cellname} replacing the bit at that position.
# Rows mirror about y (n-well / p-sub lines shared), columns mirror about x
# (rwl contacts shared).  Left: edge column (p-taps, vss, wwl pins); a tap
# column (n-tap + p-tap, vdd + vss) after every K columns and at the right end.
proc gaincell::array {name rows cols {bit gaincell} {subst {}}} {
    variable geo; variable TAPW; variable EDGEW; variable K
    if {$cols % 2} { error "gaincell::array: COLS must be even" }
    odt::init
    set g $geo($bit)
    set px [dict get $g px]; set py [dict get $g py]
    # LU.3: every p-diff within 15 um of an n-tap (none in the edge column)
    set k [expr {min($K, 2 * int(7.0 / $px))}]
    set ng [expr {($cols + $k - 1) / $k}]
    odt::newcell $name
    box values 0 0 0 0
    set xs {}
    for {set c 0} {$c < $cols} {incr c} {
        lappend xs [expr {$EDGEW + ($c / $k) * $TAPW + $c * $px}]
    }
    set txs {}
    for {set j 1} {$j <= $ng} {incr j} {
        lappend txs [expr {$EDGEW + ($j - 1) * $TAPW + min($j * $k, $cols) * $px}]
    }
    set W [expr {[lindex $txs end] + $TAPW}]
    # bits
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set cell $bit
            foreach s $subst { if {[lindex $s 0] == $r && [lindex $s 1] == $c} { set cell [lindex $s 2] } }
            set fx [expr {$c % 2}]; set fy [expr {$r % 2}]
            set orient [lindex {0 h v 180} [expr {$fx + 2 * $fy}]]
            set x [expr {[lindex $xs $c] + $fx * $px}]
            set y [expr {($r + $fy) * $py}]
            getcell $cell $orient child 0 0 parent [odt::iu $x] [odt::iu $y]
            identify r${r}c$c
            select clear
        }
    }
    dict with g {
        for {set r 0} {$r < $rows} {incr r} {
            set fy [expr {$r % 2}]
            set y0 [expr {($r + $fy) * $py}]; set sy [expr {$fy ? -1 : 1}]
            # tap columns
            foreach tx $txs { set ::gaincell::xf [list $tx $y0 1 $sy]; paint_tap $g }
            # edge column + pins wwl<r> (met1 pad), rwl<r> (met1 line)
            set ::gaincell::xf [list 0 $y0 1 $sy]
            set pad [paint_edge $g $fy]
            lassign $pad a0 b0 a1 b1
            odt::pin "wwl<$r>" met1 [X $a0] [Y $b0] [X $a1] [Y $b1] input
            odt::pin "rwl<$r>" met1 [X 0] [Y [expr {$nmid - 0.115}]] [X 0.3] [Y [expr {$nmid + 0.115}]] input
            # n-well band over the whole row (cells + columns)
            R nwell -0.045 [expr {$pb - 0.18}] [expr {$W + 0.045}] [expr {$py + 0.305}]
        }
        # bit-line pins: parent met2 duplicating the top row's lines
        set rt [expr {$rows - 1}]; set fy [expr {$rt % 2}]
        foreach kind {wbl rbl} x0 {0.47 0.07} x1 {0.61 0.21} {
            for {set c 0} {$c < $cols} {incr c} {
                set fx [expr {$c % 2}]
                set ::gaincell::xf [list [expr {[lindex $xs $c] + $fx * $px}] \
                    [expr {($rt + $fy) * $py}] [expr {$fx ? -1 : 1}] [expr {$fy ? -1 : 1}]]
                R m2 $x0 0.5 $x1 0.8
                odt::pin "$kind<$c>" met2 [X $x0] [Y 0.5] [X $x1] [Y 0.8] \
                    [expr {$kind eq "rbl" ? "output" : "inout"}]
            }
        }
        set ::gaincell::xf {0 0 1 1}
        set t1 [lindex $txs 0]
        odt::pin vdd met2 [expr {$t1 + 0.47}] 0.5 [expr {$t1 + 0.73}] 0.8 inout power
        odt::pin vss met2 0.07 0.5 0.33 0.8 inout ground
    }
    set ::gaincell::xf {0 0 1 1}
    save $name
    return [list width $W height [expr {$rows * $py}] px $px py $py tapcols $txs]
}

# ---------------------------------------------------------------- planted faults
# gaincell::fault KIND NAME ?ROWS COLS?  -- faulty copy of the tile, good cell untouched.
#   open       : bit (2,1) drawn as NAME_bit with its wbl met2 line cut (wbl<1> split)
#   short      : met1 strap rbl<0> pad -> rwl<0> line in the parent
#   spacing    : floating met1 bar 0.10 um below row 0's rbl met1 pad (met1.2 0.14)
#   wide_write : whole tile from NAME_bit with the write pfet 4x wider
proc gaincell::fault {kind name {rows 4} {cols 4}} {
    variable geo
    set g $geo(gaincell)
    set p [dict filter $g key ww lw wr lr]
    switch $kind {
        open {
            draw $p ${name}_bit wbl_gap
            array $name $rows $cols gaincell [list [list 2 1 ${name}_bit]]
        }
        short {
            array $name $rows $cols
            load $name
            dict with g {
                # column 0, row 0: rbl pad top 0.16 -> RWL line bottom
                odt::rect m1 [expr {$::gaincell::EDGEW + 0.07}] 0.10 [expr {$::gaincell::EDGEW + 0.33}] $nmid
            }
            save $name
        }
        spacing {
            array $name $rows $cols
            load $name
            # rbl<0> pad bottom is at y=-0.16; bar at -0.40..-0.26 (0.10 gap)
            odt::rect m1 [expr {$::gaincell::EDGEW + 0.07}] -0.40 [expr {$::gaincell::EDGEW + 0.67}] -0.26
            save $name
        }
        wide_write {
            dict set p ww [expr {4 * [dict get $p ww]}]
            draw $p ${name}_bit
            array $name $rows $cols ${name}_bit
        }
        default { error "gaincell::fault: unknown kind $kind" }
    }
    return $name
}
