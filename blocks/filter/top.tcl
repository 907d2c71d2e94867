# blocks/filter/top.tcl -- the filter top: layout, sign-off and area (issue 11, the physical half).
# tclsh side; the Magic side is blocks/filter/toplayout.tcl (ftop::draw).  Kept apart from the
# filter's benches (blocks/filter/block.tcl, another branch): that file's verbs call these procs.
#
#   ::filter::top::layout    the blocks' cells (each block's own layout verb), placed and routed;
#                            area breakdown by block, per tap, hand estimate beside drawn
#   ::filter::top::fill      the kit's fill (Magic cif style wafflefill, as the kit's
#                            generate_fill.py) over the top, in cell filter_top_fill, instanced in
#                            filter_tile (the finished tile); density per layer as the kit's
#                            check_density.py counts it (35 % .. 60 %)
#   ::filter::top::drc       full Magic DRC of the tile (hierarchical and flattened), KLayout too
#   ::filter::top::schematic the composed LVS netlist: the blocks' own netlists and the top's
#   ::filter::top::lvs       hierarchical LVS of the top (every block's devices and sizes, the
#                            kit cells against the kit's SPICE)
#   ::filter::top::pex       C-only extraction of the top (hierarchical)
#   ::filter::top::faults    planted faults on copies of the top: a mis-sized device, a short,
#                            an open, a spacing cut
package require oddtap::util
package require oddtap::spec
package require oddtap::magic
package require oddtap::signoff
foreach b {tapslice delayline chargeamp gcarray} {
    if {[info commands ::${b}::blk::layout] eq ""} { source [file join [util::root] blocks $b block.tcl] }
}

namespace eval ::filter::top {
    variable cell filter_top
    variable tile filter_tile
    variable ntap 8
    # the memory's controller region (blocks/gcarray: ctrl_slot) and the clock generator's region
    # (blocks/clkgen, another branch: its cell is placed when clkgen.mag is in the folder)
    variable clk_slot {30.0 20.0}
}

proc ::filter::top::dir {args} { return [util::build filter top {*}$args] }

# ---------------------------------------------------------------- the blocks' cells
# Each block draws its own cells (its layout verb) into build/BLOCK/layout; the top copies the
# .mag files it instances (and their subcells) into its own folder.
proc ::filter::top::cells {} {
    return [dict create tapslice {tapslice mdac} delayline {delayline dlstage} chargeamp {chargeamp} gcarray {gcarray_core_flat}]
}
proc ::filter::top::gather {d} {
    dict for {b cs} [cells] {
        ::${b}::blk::need_layout
        foreach c $cs {
            set f [util::build $b layout $c.mag]
            if {![file exists $f]} { util::fail "filter top: $b has no $c.mag (run oddtap layout $b)" }
            file copy -force $f [file join $d $c.mag]
        }
    }
    # the controller's and the clock generator's cells when their branches provide them
    foreach {b c} {gcarray gctimer gcarray gcseq clkgen clkgen} {
        set f [util::build $b layout $c.mag]
        if {[file exists $f]} { file copy -force $f [file join $d $c.mag] }
    }
}

proc ::filter::top::params {} {
    variable ntap; variable clk_slot
    set s [mdac::blk::sizes]
    return [dict create slice_geom [tapslice::blk::geom] nslice $ntap \
        cells {tapslice delayline chargeamp gcarray_core_flat} mem_slot [gcarray::blk::ctrl_slot] clk_slot $clk_slot \
        mdac_py [dict get $s py]]
}

# ---------------------------------------------------------------- layout
proc ::filter::top::layout {{opts {}}} {
    variable cell
    set d [dir layout]
    file delete -force $d
    file mkdir $d
    util::progress filter "top layout" "gathering the blocks' cells"
    gather $d
    set p [params]
    util::progress filter "top layout" "placing and routing [dict get $p nslice] slices, the delay line, the amplifier, the memory"
    set body "cd [file normalize $d]\nsource [file join [util::root] blocks filter toplayout.tcl]\n"
    if {[file exists [file join [util::root] blocks gcarray core.tcl]]} {
        append body "catch {source [file join [util::root] blocks gcarray core.tcl]}\n"
    }
    append body "set g \[ftop::draw [list $p] $cell\]\nputs \"RESULT geom \$g\"\n"
    append body "foreach c \[cellname list allcells\] { if {\$c ni {(UNNAMED)} && ![string match sky130_* \$c]} { catch {load \$c; save \$c} } }\n"
    append body "odt::write_gds $cell gds\nodt::write_lef $cell lef\n"
    set r [magicflow::run filter $d $body]
    set g [dict get $r results geom]
    util::spit [file join $d geom.tcl] [list set geom $g]\n
    set a [area $g]
    return $a
}

proc ::filter::top::geom {} {
    set f [dir layout geom.tcl]
    if {![file exists $f]} { layout }
    set geom {}
    source $f
    return $geom
}

# Area: total, by block (each block's bounding box, and what the routing, the reserved regions
# and the spaces take), per tap; hand estimate (the blocks' hand areas + the rails, gap column
# and left column of the floor plan) beside the drawn figure.
proc ::filter::top::area {g} {
    variable ntap
    set tot [expr {[dict get $g XT]*[dict get $g YT]}]
    set A {apply {{b} {lassign $b x0 y0 x1 y1; expr {($x1-$x0)*($y1-$y0)}}}}
    set sl [{*}$A [dict get $g bb_slice]]; set li [{*}$A [dict get $g bb_line]]
    set am [{*}$A [dict get $g bb_amp]]; set me [{*}$A [dict get $g bb_mem]]
    set ms [{*}$A [dict get $g slot_mem]]; set cs [{*}$A [dict get $g slot_clk]]
    set rest [expr {$tot - $ntap*$sl - $li - $am - $me - $ms - $cs}]
    # hand: the blocks' hand areas (T4, D11, the amplifier's hand estimate, the memory's core and
    # controller region), the floor plan's height set by the right column plus the bottom rails
    set hs [dict get [tapslice::size] area]
    set hl [dict get [delayline::blk::sizes] line_area]
    set ha [chargeamp::blk::hand_area]
    set o "filter top [format %.2f [dict get $g XT]] x [format %.2f [dict get $g YT]] um = [format %.0f $tot] um2, [format %.0f [expr {$tot/$ntap}]] um2 per tap\n"
    append o [format "  %-44s %10s %10s\n" block "drawn um2" "hand um2"]
    append o [format "  %-44s %10.0f %10.0f\n" "tap slices ($ntap x [format %.0f $sl])" [expr {$ntap*$sl}] [expr {$ntap*$hs}]]
    append o [format "  %-44s %10.0f %10.0f\n" "delay line" $li $hl]
    append o [format "  %-44s %10.0f %10.0f\n" "charge amplifier (in its guard ring)" $am $ha]
    append o [format "  %-44s %10.0f %10s\n" "gain-cell array core" $me "-"]
    append o [format "  %-44s %10.0f %10s\n" "memory controller region (reserved)" $ms "-"]
    append o [format "  %-44s %10.0f %10s\n" "clock generator region (reserved)" $cs "-"]
    append o [format "  %-44s %10.0f %10s\n" "rails, routing columns, spaces" $rest "-"]
    set hand [expr {$ntap*$hs + $hl + $ha + $me + $ms + $cs}]
    append o [format "  %-44s %10.0f %10.0f   (hand: blocks only; drawn/hand %.2f)\n" total $tot $hand [expr {$tot/$hand}]]
    util::spit [dir layout area.txt] $o
    file mkdir [dir]
    util::spit [dir area.txt] $o
    spec::record filter top.area - - layout [format %.0f $tot]
    spec::record filter top.area_tap - - layout [format %.0f [expr {$tot/$ntap}]]
    puts -nonewline $o
    return $tot
}

proc ::filter::top::need_layout {} {
    variable cell
    if {![file exists [dir layout $cell.mag]]} { layout }
}
