# lib/magic/magic.tcl -- Magic-side helpers shared by every block (namespace odt).
# Source inside Magic (sky130A tech): all coordinates are microns, snapped to
# the 0.005 um manufacturing grid (1 Magic internal unit = 0.005 um here).

namespace eval odt {
    variable GRID 0.005
    # sky130 contact rules used by the helpers (um)
    variable R
    array set R {
        licon 0.17  mcon 0.17  via1 0.26  via2 0.28
        m1_mcon_dir 0.06  m1_via1_dir 0.03  m2_via1_dir 0.03
        m2_via2_dir 0.045 m3_via2 0.025 li_licon_dir 0.08
    }
}

# --- units ------------------------------------------------------------------
proc odt::init {} { units internal; snap internal }
# micron -> Magic internal units (integer, 0.005 um grid)
proc odt::iu {um} { return [expr {int(round($um / $::odt::GRID))}] }
# snap a micron value to the grid
proc odt::g {um} { return [expr {round($um / $::odt::GRID) * $::odt::GRID}] }

# --- cells -------------------------------------------------------------------
# Make CELL the (empty) edit cell.  An existing cell is emptied in place, since
# "cellname delete" refuses cells that are still instanced by a parent.
proc odt::newcell {cell} {
    if {[lsearch -exact [cellname list allcells] $cell] >= 0} {
        load $cell
        # instances first ("select area" picks subcell paint when expanded)
        foreach i [cellname list childinst $cell] { select clear; select cell $i; delete }
        select clear
        magic::box values -1000000 -1000000 1000000 1000000
        erase *
        erase labels
        catch {property FIXED_BBOX {}}
    } else {
        cellname create $cell
        load $cell
    }
}

# --- box / paint --------------------------------------------------------------
proc odt::box {x1 y1 x2 y2} {
    units internal
    magic::box values [iu [expr {min($x1,$x2)}]] [iu [expr {min($y1,$y2)}]] \
               [iu [expr {max($x1,$x2)}]] [iu [expr {max($y1,$y2)}]]
}
# paint LAYER(s) into rectangle
proc odt::rect {layers x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    foreach l $layers { paint $l }
}
proc odt::erase_rect {layers x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    foreach l $layers { erase $l }
}

# --- contacts (Magic draws the cut type; enclosing layers painted here) ----------
# Contact of TYPE (ndc pdc nsc psc pc) centred on (cx,cy): one 0.17 licon (licon.1)
# plus li pad with 0.08 overlap in direction DIR (li.5): "x" or "y".
proc odt::licon {type cx cy {dir y}} {
    set h [expr {$::odt::R(licon)/2.0}]
    set e $::odt::R(li_licon_dir)
    if {$dir eq "x"} { rect li [expr {$cx-$h-$e}] [expr {$cy-$h}] [expr {$cx+$h+$e}] [expr {$cy+$h}]
    } else          { rect li [expr {$cx-$h}] [expr {$cy-$h-$e}] [expr {$cx+$h}] [expr {$cy+$h+$e}] }
    rect $type [expr {$cx-$h}] [expr {$cy-$h}] [expr {$cx+$h}] [expr {$cy+$h}]
}
# mcon 0.17 (ct.1) with met1 pad: 0.03 all round (met1.4), 0.06 in DIR (met1.5)
proc odt::mcon {cx cy {dir y}} {
    set h [expr {$::odt::R(mcon)/2.0}]
    set a 0.03; set b 0.06
    if {$dir eq "x"} { set ex $b; set ey $a } else { set ex $a; set ey $b }
    rect m1 [expr {$cx-$h-$ex}] [expr {$cy-$h-$ey}] [expr {$cx+$h+$ex}] [expr {$cy+$h+$ey}]
    rect mcon [expr {$cx-$h}] [expr {$cy-$h}] [expr {$cx+$h}] [expr {$cy+$h}]
}
# via1: Magic's via1 type is the 0.26 square (via 0.15 + 2*0.055 via.4a);
# met1/met2 pads get a further 0.03 in DIR (via.5a / met2.5). Area >= 0.083 (met1.6).
proc odt::via1 {cx cy {dir y}} {
    set h [expr {$::odt::R(via1)/2.0}]
    set e 0.03
    if {$dir eq "x"} { set ex $e; set ey 0 } else { set ex 0; set ey $e }
    rect {m1 m2} [expr {$cx-$h-$ex}] [expr {$cy-$h-$ey}] [expr {$cx+$h+$ex}] [expr {$cy+$h+$ey}]
    rect via1 [expr {$cx-$h}] [expr {$cy-$h}] [expr {$cx+$h}] [expr {$cy+$h}]
}
# via2: Magic's via2 type is 0.28 (via2 0.2 + 2*0.04); met2 +0.045 in DIR, met3 0.025 (met3.4)
# and met3 width 0.3 (met3.1).
proc odt::via2 {cx cy {dir y}} {
    set h [expr {$::odt::R(via2)/2.0}]
    if {$dir eq "x"} { set ex 0.045; set ey 0 } else { set ex 0; set ey 0.045 }
    rect m2 [expr {$cx-$h-$ex}] [expr {$cy-$h-$ey}] [expr {$cx+$h+$ex}] [expr {$cy+$h+$ey}]
    set m [expr {max($h+0.025, 0.15)}]
    rect m3 [expr {$cx-$m}] [expr {$cy-$m}] [expr {$cx+$m}] [expr {$cy+$m}]
    rect via2 [expr {$cx-$h}] [expr {$cy-$h}] [expr {$cx+$h}] [expr {$cy+$h}]
}
# stack from li up to LAYER (m1 | m2 | m3) at (cx,cy)
proc odt::stack {cx cy top {dir y}} {
    mcon $cx $cy $dir
    if {$top in {m2 m3}} { via1 $cx $cy $dir }
    if {$top eq "m3"}    { via2 $cx $cy $dir }
}

# --- pins -------------------------------------------------------------------
# Label NAME on LAYER at a point rectangle, made a port.  CLASS: input output
# inout; USE: signal power ground.  Port index follows call order.
proc odt::pin {name layer x1 y1 x2 y2 {class inout} {use signal}} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    port class $class
    port use $use
    select clear
}

# --- checks / outputs -------------------------------------------------------------
proc odt::_top {cell} { load $cell; select top cell; expand }
# full DRC; returns total error count
proc odt::drc_full {cell} {
    _top $cell
    drc style drc(full)
    drc check; drc catchup
    set n [drc list count total]
    if {$n eq ""} { set n 0 }
    return $n
}
# {rule-text count ...} of the current full DRC (runs drc_full first)
proc odt::drc_why {cell} {
    drc_full $cell
    set out {}
    foreach {why boxes} [drc listall why] { lappend out $why [llength $boxes] }
    return $out
}
proc odt::extract_lvs {cell dir} {
    file mkdir $dir/ext
    _top $cell
    extract path $dir/ext
    extract all
    ext2spice lvs
    ext2spice -p $dir/ext -o $dir/${cell}_lvs.spice
    return $dir/${cell}_lvs.spice
}
# C-only PEX (cthresh 0): DIR/CELL_pex.spice; R+C from a flattened copy:
# DIR/CELL_rc.spice (FLOW-NOTES recipe).  "extract do local" writes .ext files
# into the working directory, so each step runs inside its own DIR subfolder.
proc odt::extract_pex {cell dir {merge 0}} {
    set cwd [pwd]
    set dir [file normalize $dir]
    file mkdir $dir/pex $dir/rc
    _top $cell
    cd $dir/pex
    extract do local
    extract all
    ext2spice lvs
    ext2spice cthresh 0; ext2spice rthresh 0
    # merge=1: parallel fingers of a device become one device (shorter benches)
    if {$merge} { ext2spice merge aggressive }
    ext2spice -o $dir/${cell}_pex.spice
    if {$merge} { ext2spice merge none }
    # R+C: flatten into a new cell (labels kept), extract with resistance
    cd $dir/rc
    load $cell
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell
    extract do resistance
    extract all
    ext2sim labels on; ext2sim
    extresist tolerance 10
    extresist all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice -o $dir/${cell}_rc.spice
    # restore extraction defaults for later extract_lvs calls
    ext2spice extresist off
    extract no resistance
    extract no local
    cd $cwd
    load $cell
    return [list $dir/${cell}_pex.spice $dir/${cell}_rc.spice]
}
# C-only extraction of a flattened copy (DIR/CELL_flat_pex.spice, subckt CELL_flat): every
# coupling between the subcells' nets is a capacitor between named nets (e.g. r1c0.sn).
proc odt::extract_pex_flat {cell dir} {
    set cwd [pwd]
    set dir [file normalize $dir]
    file mkdir $dir/flat
    load $cell
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell
    cd $dir/flat
    extract do local
    extract all
    ext2spice lvs
    ext2spice cthresh 0; ext2spice rthresh 0
    ext2spice -o $dir/${cell}_flat_pex.spice
    extract no local
    cd $cwd
    load $cell
    return $dir/${cell}_flat_pex.spice
}
proc odt::write_gds {cell dir} {
    file mkdir $dir; _top $cell
    gds write $dir/$cell.gds
    return $dir/$cell.gds
}
proc odt::write_lef {cell dir} {
    file mkdir $dir; _top $cell
    lef write $dir/$cell.lef -hide
    return $dir/$cell.lef
}
# width height (um) of the cell bounding box
proc odt::bbox {cell} {
    _top $cell
    units internal
    lassign [magic::box values] x1 y1 x2 y2
    set g $::odt::GRID
    return [list [expr {($x2-$x1)*$g}] [expr {($y2-$y1)*$g}]]
}
