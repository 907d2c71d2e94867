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
#                            an open, a spacing cut, the opened refresh path, the halved MSB unit
#   ::filter::top::ports     the top's ports (ARCH11 "Top ports"; the LEF, the composed netlist and
#                            the Verilog model carry the same list)
package require oddtap::util
package require oddtap::spec
package require oddtap::magic
package require oddtap::signoff
foreach b {tapslice delayline chargeamp gcarray} {
    if {[info commands ::${b}::blk::layout] eq ""} { source [file join [util::root] blocks $b block.tcl] }
}
if {[info commands ::wsel::layout] eq ""} { source [file join [util::root] blocks filter wsel wsel.tcl] }
if {[info commands ::clkgen::blk::layout] eq ""} { source [file join [util::root] blocks clkgen block.tcl] }

namespace eval ::filter::top {
    variable cell filter_top
    variable tile filter_tile
    variable ntap 8
    # 1: clkgen placed and wired (its outputs no longer pins)
    variable clkgen 1
}

proc ::filter::top::dir {args} { return [util::build filter top {*}$args] }

# ---------------------------------------------------------------- the blocks' cells
# Each block draws its own cells (its layout verb) into its build folder; the top copies the
# .mag files it instances (and their subcells) into its own folder.  The memory is its top cell
# gcarray (core, refresh timer, sequencer) flattened with its top-level labels, as the memory's
# own sign-off compares it (gcarray_flat); wsel the ORFS DEF read into Magic (its kit cells by
# reference).
proc ::filter::top::cells {} {
    return [dict create tapslice {tapslice mdac} delayline {delayline dlstage} chargeamp {chargeamp} gcarray {gcarray_flat}]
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
    wsel::need_layout
    file copy -force [wsel::dir layout wsel.mag] [file join $d wsel.mag]
    variable clkgen
    if {$clkgen} {
        ::clkgen::blk::need_layout
        foreach c {clkgen clkdig clkls clkls_slice} { file copy -force [util::build clkgen layout $c.mag] [file join $d $c.mag] }
    }
}

# wsel's met4 power straps (its DEF): dict VDD {{x ...} y0 y1} VSS {{x ...} y0 y1} (um, wsel;
# the straps' x sorted)
proc ::filter::top::wsel_straps {} {
    set t [util::slurp [wsel::views wsel.def]]
    regexp {UNITS DISTANCE MICRONS (\d+)} $t -> u
    set out [dict create]
    foreach net {VDD VSS} {
        set k [string first "- $net ( PIN $net )" $t]
        if {$k < 0} { util::fail "filter top: wsel.def has no special net $net" }
        set e [string first "\n    - " $t [expr {$k + 5}]]
        if {$e < 0} { set e [string first "END SPECIALNETS" $t $k] }
        set xs {}; set ys {}
        foreach {- x y0 y1} [regexp -all -inline {met4 \d+ \+ SHAPE STRIPE \( (\d+) (\d+) \) \( (?:\*|\d+) (\d+) \)} [string range $t $k $e]] {
            lappend xs [expr {$x/double($u)}]; set ys [list [expr {$y0/double($u)}] [expr {$y1/double($u)}]]
        }
        if {![llength $xs]} { util::fail "filter top: no met4 stripe of $net in wsel.def" }
        dict set out $net [list [lsort -real -unique $xs] {*}$ys]
    }
    return $out
}

proc ::filter::top::params {} {
    variable ntap; variable clkgen
    set s [mdac::blk::sizes]
    set p [dict create slice_geom [tapslice::blk::geom] nslice $ntap \
        cells {tapslice delayline chargeamp gcarray_flat wsel} mdac_py [dict get $s py] wsel_straps [wsel_straps] clk $clkgen]
    if {$clkgen} {
        # clkgen's supply stripes (clkdig's met4, its DEF): the last vss and vdd stripe
        set dp [orfs::def_pins [::clkgen::flow::views clkdig.def]]
        dict lappend p cells clkgen
        dict set p clk_stripes [list [lindex [dict get $dp vss_x] end] [lindex [dict get $dp vdd_x] end]]
    }
    return $p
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
    util::progress filter "top layout" "placing and routing [dict get $p nslice] slices, the delay line, the amplifier, the memory, wsel"
    set body "cd [file normalize $d]\nsource [file join [util::root] blocks tapslice layout.tcl]\nsource [file join [util::root] blocks filter toplayout.tcl]\n"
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

# Area: total, by block (each block's bounding box; the weight fan-out's box; what the rails,
# the routing columns, the hole under the amplifier and the spaces take), per tap; hand estimate
# (the blocks' own hand areas) beside drawn.
proc ::filter::top::area {g} {
    variable ntap
    set tot [expr {[dict get $g XT]*[dict get $g YT]}]
    set A {apply {{b} {lassign $b x0 y0 x1 y1; expr {($x1-$x0)*($y1-$y0)}}}}
    set sl [{*}$A [dict get $g bb_slice]]; set li [{*}$A [dict get $g bb_line]]
    set am [{*}$A [dict get $g bb_amp]]; set me [{*}$A [dict get $g bb_mem]]
    # (wsel: its die, what the floor plan gives it; the hole: under the amplifier, left of the memory)
    lassign [orfs::die [wsel::views wsel.def]] wdw wdh
    set ws [expr {$wdw*$wdh}]; set fo [{*}$A [dict get $g fanout]]
    set ho [{*}$A [dict get $g hole]]
    set ck [expr {[dict exists $g bb_clk] ? [{*}$A [dict get $g bb_clk]] : 0}]
    set rest [expr {$tot - $ntap*$sl - $li - $am - $me - $ws - $fo - $ck - $ho}]
    # hand: T4 (slice), D11 (line), the amplifier's hand estimate, W7 (wsel's cells), E11 (clkgen)
    set hs [dict get [tapslice::size] area]
    set hl [dict get [delayline::blk::sizes] line_area]
    set ha [chargeamp::blk::hand_area]
    set hw [dict get [wsel::size] a_wsel]
    set o "filter top [format %.2f [dict get $g XT]] x [format %.2f [dict get $g YT]] um = [format %.0f $tot] um2, [format %.0f [expr {$tot/$ntap}]] um2 per tap\n"
    append o [format "  %-52s %10s %10s\n" block "drawn um2" "hand um2"]
    append o [format "  %-52s %10.0f %10.0f\n" "tap slices ($ntap x [format %.0f $sl])" [expr {$ntap*$sl}] [expr {$ntap*$hs}]]
    append o [format "  %-52s %10.0f %10.0f\n" "delay line" $li $hl]
    append o [format "  %-52s %10.0f %10.0f\n" "charge amplifier (in its guard ring)" $am $ha]
    append o [format "  %-52s %10.0f %10s\n" "weight memory (gcarray: core, timer, sequencer)" $me "-"]
    append o [format "  %-52s %10.0f %10.0f\n" "weight selector wsel (die; hand: its cells, W7)" $ws $hw]
    append o [format "  %-52s %10.0f %10s\n" "weight fan-out (memory pins -> wsel)" $fo "-"]
    set hc 0
    if {$ck > 0} {
        set hc [dict get [::clkgen::blk::sizes hand] area]
        append o [format "  %-52s %10.0f %10.0f\n" "clock generator clkgen" $ck $hc]
    }
    append o [format "  %-52s %10.0f %10s\n" "hole under the amplifier (memory pins, q bus)" $ho "-"]
    append o [format "  %-52s %10.0f %10s\n" "rails, routing columns and channels, spaces" $rest "-"]
    set hand [expr {$ntap*$hs + $hl + $ha + $me + $hw + $hc}]
    append o [format "  %-52s %10.0f %10.0f   (hand: blocks only, the memory as drawn; drawn/hand %.2f)\n" total $tot $hand [expr {$tot/$hand}]]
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

# ---------------------------------------------------------------- schematic (composed)
# The subckt blocks (.subckt .. .ends) of a netlist file, without its header and .end
proc ::filter::top::subckts {f} {
    set o ""; set in 0
    foreach l [split [util::slurp $f] \n] {
        if {[regexp -nocase {^\.subckt} $l]} { set in 1 }
        if {$in} { append o "$l\n" }
        if {[regexp -nocase {^\.ends} $l]} { set in 0 }
    }
    return $o
}
# ports (in order) of subckt NAME in text TXT
proc ::filter::top::pins_of {txt name} {
    set txt [string map {"\n+" " "} $txt]
    foreach l [split $txt \n] {
        if {[regexp -nocase "^\\.subckt\\s+$name\\s+(.*)$" $l -> rest]} {
            return [lmap w $rest {expr {[string first = $w] < 0 ? $w : [continue]}}]
        }
    }
    util::fail "filter top: no subckt $name in the composed netlist"
}
# an instance line: NAME, the subckt's ports mapped by CONN (port -> net); unmapped ports get a
# net of their own (left open in the top)
proc ::filter::top::inst {txt name sub conn} {
    set nets {}
    foreach pn [pins_of $txt $sub] {
        lappend nets [expr {[dict exists $conn $pn] ? [dict get $conn $pn] : "nc_${name}_[string map {< _ > _} $pn]"}]
    }
    return "$name [join $nets { }] $sub\n"
}

# The top's ports.  With clkgen placed (clk 1, ARCH11 "Top ports"): the signal path (vin, ibias,
# the references vref avref vcm, out), clkgen's clk and rst_n, the memory's port (ext_*, din,
# dout), the supplies (vdd vss vneg vboost).  Without it (clk 0) the clock generator's outputs
# are pins (the delay line's s<k>, sin, the phases p1 p2, the amplifier's rst az amp, wsel's slot).
proc ::filter::top::ports {{clk ""}} {
    variable clkgen
    if {$clk eq ""} { set clk $clkgen }
    set p {vin ibias vref avref vcm out}
    if {$clk} {
        lappend p clk rst_n
    } else {
        lappend p sin
        for {set k 0} {$k < 8} {incr k} { lappend p s$k }
        lappend p p1 p2 rst az amp slot0 slot1 slot2
    }
    lappend p ext_clk ext_rst_n ext_req ext_we
    for {set k 0} {$k < 4} {incr k} { lappend p "ext_addr<$k>" }
    lappend p ext_ack ext_busy
    for {set k 0} {$k < 8} {incr k} { lappend p "din<$k>" }
    for {set k 0} {$k < 8} {incr k} { lappend p "dout<$k>" }
    lappend p vdd vss vneg
    if {$clk} { lappend p vboost }
    return $p
}

# The subckt blocks of a netlist file and of the files it includes (.include, recursively),
# each subckt once (the first definition: the kit cells appear in several blocks' subsets).
proc ::filter::top::collect {files {seenVar ""}} {
    if {$seenVar ne ""} { upvar $seenVar seen } else { set seen {} }
    set o ""
    foreach f $files {
        set in 0; set keep 0
        foreach l [split [util::slurp $f] \n] {
            if {!$in && [regexp -nocase {^\.include\s+(\S+)} $l -> inc]} {
                if {[file pathtype $inc] ne "absolute"} { set inc [file join [file dirname $f] $inc] }
                append o [collect [list $inc] seen]
                continue
            }
            if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> nm]} {
                set in 1
                set keep [expr {[string tolower $nm] ni $seen}]
                if {$keep} { lappend seen [string tolower $nm] }
            }
            if {$in && $keep} { append o "$l\n" }
            if {[regexp -nocase {^\.ends} $l]} { set in 0 }
        }
    }
    return $o
}

# The top's netlist: the tap slice's composed netlist (kit cells, mdac, tapslice), the delay
# line's and the amplifier's LVS netlists (their own xschem schematics), the memory's top cell
# (core and timer from their xschem schematics, the sequencer's gate netlist on the kit's cell
# SPICE; named as the layout's flattened cell gcarray_flat), wsel's gate netlist on the kit's
# cell SPICE, (with clk 1) clkgen's (its level shifters from xschem, clkdig's gate netlist), and
# filter_top.  Every own cell at transistor level, kit cells by their SPICE: no black box.
# over: fault hooks of the schematic (none).
proc ::filter::top::schematic {{tag ""}} {
    variable cell; variable ntap; variable clkgen
    set d [dir netlist$tag]
    file mkdir $d
    set files [list [tapslice::blk::schematic] [dict get [delayline::blk::schematic] lvs] [dict get [chargeamp::blk::schematic] lvs]]
    lappend files [gcarray::blk::top_lvs_netlist] [wsel::lvs_netlist [file join $d wsel_lvs.spice]]
    if {$clkgen} { lappend files [dict get [::clkgen::blk::schematic] lvs] }
    set txt "* filter_top: composed LVS netlist (oddtap-sizer, blocks/filter/top.tcl)\n"
    set body [collect $files]
    regsub -line {^\.subckt gcarray } $body ".subckt gcarray_flat " body
    append txt $body
    set top ".subckt $cell [join [ports] { }]\n"
    # slices: the tap bus (slice 0 takes the line's taps; slice k's track i is slice k-1's track
    # i+1; the tracks that carry no tap are tied to vss at slice 7's right edge); the weight
    # pipeline: slice 0's inputs from wsel (q<b>), slice k's from slice k-1's outputs, slice 7's
    # outputs open (the ring opened); the shift clock rclk from wsel on every slice's clk
    set bits {0 1 2 3 4 5 6 7 sg}
    for {set k 0} {$k < $ntap} {incr k} {
        set c [dict create clk rclk p1 p1 p2 p2 vref vref sum sum vdd vdd vss vss]
        for {set i 0} {$i < 8} {incr i} {
            if {$k == 0} { dict set c ti$i tap$i } elseif {$i + $k < 8} { dict set c ti$i tap[expr {$i + $k}] } else { dict set c ti$i vss }
        }
        foreach b $bits i {0 1 2 3 4 5 6 7 8} {
            dict set c wi$b [expr {$k == 0 ? "q_$i" : "w[expr {$k - 1}]_$b"}]
            dict set c wo$b w${k}_$b
        }
        append top [inst $txt Xs$k tapslice $c]
    }
    set c [dict create vin vin sin sin ibias ibias vdd vdd vss vss]
    for {set k 0} {$k < 8} {incr k} { dict set c s$k s$k; dict set c tap$k tap$k }
    append top [inst $txt Xline delayline $c]
    append top [inst $txt Xamp chargeamp [dict create sum sum out out vcm vcm vref avref rst rst az az amp amp vdd vdd vss vss]]
    # the memory: its port on the top's pins, its weight outputs to wsel
    set c [dict create vdd vdd vss vss vneg vneg]
    foreach pn [pins_of $txt gcarray_flat] {
        if {[regexp {^w<(\d+)>$} $pn -> i]} { dict set c $pn wt_$i } elseif {$pn ni {vdd vss vneg}} { dict set c $pn $pn }
    }
    append top [inst $txt Xmem gcarray_flat $c]
    # wsel: column slot of the weights onto q, rclk from az
    set c [dict create az az rclk rclk VDD vdd VSS vss]
    for {set i 0} {$i < 72} {incr i} { dict set c "w\[$i\]" wt_$i }
    for {set i 0} {$i < 3} {incr i} { dict set c "slot\[$i\]" slot$i }
    for {set i 0} {$i < 9} {incr i} { dict set c "q\[$i\]" q_$i }
    append top [inst $txt Xwsel wsel $c]
    if {$clkgen} {
        set c [dict create clk clk rst_n rst_n p1 p1 p2 p2 amp amp az az rst rst slot0 slot0 slot1 slot1 slot2 slot2 \
            sin sin vdd vdd vss vss vboost vboost]
        for {set k 0} {$k < 8} {incr k} { dict set c s$k s$k }
        append top [inst $txt Xclk clkgen $c]
    }
    append top ".ends $cell\n"
    set f [file join $d ${cell}_lvs.spice]
    util::spit $f "$txt$top"
    return $f
}

# ---------------------------------------------------------------- LVS
proc ::filter::top::lvs {{opts {}}} {
    variable cell
    need_layout
    set nl [schematic]
    # the extraction for LVS without parasitic capacitance (connectivity and devices only: a third
    # of the time on this top), then the one netgen runner and report of lib/signoff
    set d [dir layout lvs]
    file delete -force $d
    file mkdir [file join $d ext]
    set b "cd [file normalize [dir layout]]\nextract no capacitance\nextract no coupling\nextract no adjust\n"
    append b "odt::extract_lvs $cell [file normalize $d]\n"
    util::progress filter "lvs" "extracting $cell (connectivity)"
    magicflow::run filter [file join $d magic] $b
    util::progress filter "lvs" "netgen $cell vs its composed netlist"
    set r [signoff::lvs::run [file join $d ${cell}_lvs.spice] $cell $nl $cell [file join $d $cell]]
    set rep "$cell: [expr {[dict get $r clean] ? "clean" : "NOT clean"}]"
    foreach x [dict get $r reasons] { append rep "\n    $x" }
    append rep "\n"
    util::spit [file join $d report.txt] $rep
    puts -nonewline $rep
    set res [dict create clean [dict get $r clean] report $rep]
    spec::record filter lay.lvs - - layout [expr {[dict get $res clean] ? "clean" : "not-clean"}]
    return $res
}

# ---------------------------------------------------------------- fill, density, DRC
# The kit's fill, as $PDK_ROOT/sky130A/libs.tech/magic/generate_fill.py does it: the top flattened
# without labels, a "comment" layer over the area to fill, the CIF output style wafflefill(tiled)
# writes the fill shapes (FOM, poly, li, met1..met5 fill datatypes) as GDS; read back (read-only)
# as cell filter_top_fill and instanced with the top in filter_tile, the finished tile.
# (One tile: the top is smaller than the generator's 700 um step.)
# Density as the kit's check_density.py counts it: CIF output style "density", "cif list cover"
# of fom_all, poly_all, li_all, m1_all..m5_all over the tile; the kit's limits (that script).
proc ::filter::top::density_limits {} {
    return {fom_all {0.33 0.57} poly_all {- -} li_all {0.35 0.60} m1_all {0.35 0.60} m2_all {0.35 0.60} \
        m3_all {0.35 0.60} m4_all {0.35 0.60} m5_all {0.45 0.76}}
}
proc ::filter::top::fill {{opts {}}} {
    variable cell; variable tile
    need_layout
    set d [dir layout]
    util::progress filter "top fill" "kit fill (wafflefill) over the flattened top"
    set body "cd [file normalize $d]\ndrc off\ntech unlock *\nsnap internal\n"
    append body "load $cell\nselect top cell\nexpand\nset fb \[box values\]\n"
    append body "flatten -dobox -nolabels ${cell}_fillsrc\nload ${cell}_fillsrc\nselect top cell\nerase comment\nbox values {*}\$fb\npaint comment\n"
    append body "cellname rename ${cell}_fillsrc ${cell}_fill\n"
    append body "cif ostyle wafflefill(tiled)\ngds write ${cell}_fill.gds\ncif ostyle gdsii\n"
    append body "cellname delete ${cell}_fill\n"
    magicflow::run filter [file join $d fillrun] $body
    util::progress filter "top fill" "the tile: top + fill"
    set body "cd [file normalize $d]\ngds readonly true\ngds rescale false\ngds read ${cell}_fill.gds\n"
    append body "odt::newcell $tile\nbox 0 0 0 0\ngetcell $cell child 0 0 parent 0 0\ngetcell ${cell}_fill child 0 0 parent 0 0\nselect clear\nsave $tile\n"
    append body "odt::write_gds $tile gds\n"
    magicflow::run filter [file join $d tilerun] $body
    set r [density $tile]
    util::spit [dir layout density.txt] [dict get $r report]
    puts -nonewline [dict get $r report]
    return $r
}
# Density of a cell of the layout folder (the tile; or, to show the check bites, the top alone)
proc ::filter::top::density {c} {
    set d [dir layout]
    util::progress filter "density" "$c"
    set body "cd [file normalize $d]\ngds readonly true\ngds rescale false\n"
    append body "if {\[file exists filter_top_fill.gds\]} { gds read filter_top_fill.gds }\n"
    append body "load $c\nselect top cell\nexpand\nflatten -nolabels ${c}_dens\nload ${c}_dens\nselect top cell\ncif ostyle density\n"
    foreach l [dict keys [density_limits]] { append body "puts \"RESULT $l \[cif list cover $l\]\"\n" }
    append body "cif ostyle gdsii\n"
    set r [magicflow::run filter [file join $d dens_$c] $body]
    set res [dict get $r results]
    set ok 1
    set o "density of $c (one window: the whole cell), the kit's check_density.py limits\n"
    dict for {l lim} [density_limits] {
        set v [dict get $res $l]
        lassign $lim lo hi
        set pass [expr {$lo eq "-" || ($v >= $lo && $v <= $hi)}]
        if {!$pass} { set ok 0 }
        append o [format "  %-8s %6.1f %%   limits %s   %s\n" $l [expr {100*$v}] [expr {$lo eq "-" ? "none" : [format "%.0f .. %.0f %%" [expr {100*$lo}] [expr {100*$hi}]]}] [expr {$pass ? "ok" : "FAIL"}]]
    }
    append o "density: [expr {$ok ? "pass" : "FAIL"}]\n"
    return [dict create ok $ok report $o density $res]
}
proc ::filter::top::need_fill {} {
    variable tile
    if {![file exists [dir layout $tile.mag]]} { fill }
}

proc ::filter::top::drc {{opts {}}} {
    variable tile
    need_fill
    set res [signoff::drc filter [dir layout] [list $tile]]
    spec::record filter lay.drc - - layout [dict get $res total]
    return $res
}

# ---------------------------------------------------------------- extraction
# {subckt {model count ...} ...} of the kit devices in an extracted netlist, sorted
proc ::filter::top::devcount {f} {
    set out {}; set sub ""; set cnt [dict create]
    foreach l [split [string map {"\n+" " "} [util::slurp $f]] \n] {
        if {[regexp {^\.subckt (\S+)} $l -> sub]} { set cnt [dict create]; continue }
        if {[regexp {^X\S*\s.*\s(sky130_fd_pr__\S+)} $l -> m]} { dict incr cnt $m }
        if {[regexp {^\.ends} $l]} { lappend out $sub [lsort -stride 2 -index 0 $cnt] }
    }
    return [lsort -stride 2 -index 0 $out]
}
# C-only extraction of the top, hierarchical (each block's parasitics in its own subckt, the
# top's routing and the couplings between blocks in filter_top): build/filter/top/pex/
# filter_top_pex.spice.  Couplings of 10 aF and more (cthresh 0.01 fF, as the memory's own
# extraction; the rest sum to about 1 % there).  R is not extracted at the top.
proc ::filter::top::pex {{opts {}}} {
    variable cell
    need_layout
    set d [dir pex]
    file delete -force $d
    file mkdir $d
    util::progress filter "top pex" "C-only extraction of $cell (hierarchical)"
    set body "cd [file normalize [dir layout]]\nload $cell\nselect top cell\nexpand\ncd [file normalize $d]\n"
    append body "extract do local\nextract do capacitance\nextract all\next2spice lvs\next2spice cthresh 0.01\next2spice rthresh 0\n"
    append body "ext2spice -o [file normalize $d]/${cell}_pex.spice\nextract no local\n"
    magicflow::run filter [file join $d work] $body
    set f [file join $d ${cell}_pex.spice]
    if {![file exists $f]} { util::fail "filter top pex: $f was not written" }
    signoff::canon_parasitics $f
    # summary: devices and parasitic capacitors per subckt
    set o ""; set sub ""; set nd 0; set nc 0
    foreach l [split [util::slurp $f] \n] {
        if {[regexp {^\.subckt (\S+)} $l -> sub]} { set nd 0; set nc 0; set ctot 0.0; continue }
        if {[regexp {^C\S*\s+\S+\s+\S+\s+(\S+)} $l -> v]} { incr nc; continue }
        if {[regexp {^X} $l]} { incr nd }
        if {[regexp {^\.ends} $l]} { append o [format "  %-22s %6d instances/devices %7d capacitors\n" $sub $nd $nc] }
    }
    # the extracted netlist holds the devices of the LVS-clean extraction (the same kit devices,
    # subckt by subckt): the parasitics are added, nothing else changes
    set lf [file join [dir layout] lvs ${cell}_lvs.spice]
    if {![file exists $lf]} { lvs }
    set a [devcount $f]; set b [devcount $lf]
    set same [expr {[llength $a] > 0 && $a eq $b}]
    set o "C-only extraction of $cell: [file normalize $f]\n${o}devices per subckt as in the LVS-clean extraction: [expr {$same ? "yes" : "NO: $a vs $b"}]\n"
    set l [dict create clean $same]
    util::spit [file join $d report.txt] $o
    puts -nonewline $o
    spec::record filter lay.pex - - pex [expr {[dict get $l clean] ? "pass" : "fail"}]
    return [dict create file $f clean [dict get $l clean]]
}

# signoff::lvs::run on several {name {args}} jobs, JOBS (the environment's, else 2) at a time in
# child tclsh processes.  Returns dict name -> the result dict of signoff::lvs::run.
proc ::filter::top::lvs_parallel {jobs dir} {
    set nj [expr {[info exists ::env(JOBS)] && [string is integer -strict $::env(JOBS)] && $::env(JOBS) > 0 ? $::env(JOBS) : 2}]
    file delete -force $dir
    file mkdir $dir
    set todo $jobs; set running [dict create]; set out [dict create]
    while {[llength $todo] || [dict size $running]} {
        while {[llength $todo] && [dict size $running] < $nj} {
            set todo [lassign $todo name args]
            set res [file join $dir $name.res]
            set sc [file join $dir $name.tcl]
            util::spit $sc "lappend auto_path [list [file join [util::root] lib]]\npackage require oddtap::signoff\nset r \[signoff::lvs::run [join [lmap a $args {list $a}] { }]\]\nset f \[open [list $res.tmp] w\]; puts -nonewline \$f \$r; close \$f\nfile rename -force [list $res.tmp] [list $res]\n"
            set pid [exec tclsh $sc >& [file join $dir $name.log] &]
            dict set running $name [list $res $pid]
        }
        after 500
        dict for {name rp} $running {
            lassign $rp res pid
            if {[file exists $res]} { dict set out $name [util::slurp $res]; dict unset running $name; continue }
            # (a child that ended without its result: an error, see its log)
            if {![file exists /proc/$pid] || [string match *Z* [lindex [split [util::slurp /proc/$pid/stat]] 2]]} {
                after 200
                if {![file exists $res]} { util::fail "filter top: netgen job $name ended without a result: see [file join $dir $name.log]" }
            }
        }
    }
    return $out
}

# ---------------------------------------------------------------- planted faults
# Copies of the top, each with one fault, checked against the top's composed netlist (netgen) and
# by full Magic DRC; the good top is the control.
#   wide_switch   slice 3 drawn with its MDAC's MSB switch pair at twice its width  -> LVS property
#   short         met4 bridge between the tap-bus wires of tap 3 and tap 4          -> LVS
#   open          the sum wire from the slices to the amplifier cut                  -> LVS
#   spacing       a met3 island 0.15 um from the p2 track left of slice 0 (met3.2)  -> DRC
#                 (drc(full) in a 6 um window around it, the control's window clean)
#   open_refresh  the memory drawn with its core's open_refresh variant (the refresh
#                 write-back driver's enable cut, its gates tied off: blocks/gcarray/core.tcl) -> LVS
#   half_msb      slice 5's MDAC with its MSB's unit capacitors at half capacitance
#                 (one side of each capm (L + dw)/2 - dw, as the MDAC's schematic fault) -> LVS property
# The halved MSB and the opened refresh path also have their simulated effect checked where
# their blocks are (tap.fault_half_msb in the filter's benches, mem.fault_open_refresh in the
# memory's): here the layout copy is what the sign-off must refuse.
proc ::filter::top::faults {{opts {}}} {
    variable cell; variable ntap
    need_layout
    set d [dir faults]
    # the cells and the drawings in their own folder
    set cd_ [dir faults_cells]
    file delete -force $cd_
    file mkdir $cd_
    gather $cd_
    set p [params]
    set sp [tapslice::blk::geom_params]
    set md [dict get $sp mdac]
    set wb [dict get $md wb]
    lset wb end [expr {2*[lindex $wb end]}]
    set spw [dict replace $sp mdac [dict replace $md wb $wb] mdac_cell mdac_wide]
    # the halved MSB: the MDAC schematic's fault formula (blocks/mdac/block.tcl devices, half_msb)
    set w [dict get $md w]
    set dw [expr {[sizing::cap_param sw_cap_mim_dw]*1e6}]
    set lh [expr {round((($w + $dw)/2.0 - $dw)/0.005)*0.005}]
    set sph [dict replace $sp mdac [dict replace $md half_msb $lh] mdac_cell mdac_hmsb]
    set sc {}; set sh {}
    for {set k 0} {$k < $ntap} {incr k} {
        lappend sc [expr {$k == 3 ? "tapslice_wide" : "tapslice"}]
        lappend sh [expr {$k == 5 ? "tapslice_hmsb" : "tapslice"}]
    }
    # the memory with the open_refresh core: drawn as the memory's layout verb draws its top
    # cell (blocks/gcarray/block.tcl layout), flattened as the good one
    gcarray::blk::need_ctrl
    gcarray::ctrl::need_layout
    set gp [gcarray::blk::layout_params]
    # (background DRC off: the copies are checked on demand below)
    set body "cd [file normalize $cd_]\ndrc off\n"
    foreach f [list [file join [util::root] blocks mdac layout.tcl] [file join [util::root] blocks tapslice layout.tcl] \
            [file join [util::root] blocks gcarray layout.tcl] [file join [util::root] blocks filter toplayout.tcl]] {
        append body "source $f\n"
    }
    append body "addpath [file normalize [gcarray::ctrl::dir layout]]\n"
    append body "set ::gca::ctrl_info [list [dict create seq [gcarray::blk::seq_geom] tim [gcarray::blk::tim_geom]]]\n"
    append body "set r \[gca::core gcarray_core_owb [list [dict replace $gp opts open_refresh]]\]\n"
    append body "gca::top gcarray_owb gcarray_core_owb \$r [list [gcarray::blk::ctrl_slot]]\n"
    append body "load gcarray_owb\nflatten -dotoplabels gcarray_owb_flat\nload gcarray_owb_flat\nsave gcarray_owb_flat\n"
    append body "ts::draw [list $spw] tapslice_wide\n"
    append body "ts::draw [list $sph] tapslice_hmsb\n"
    append body "set g \[ftop::draw [list $p] ${cell}\]\n"
    append body "ftop::draw [list [dict replace $p slice_cells $sc]] f_wide_switch\n"
    append body "ftop::draw [list [dict replace $p slice_cells $sh]] f_half_msb\n"
    set cm [dict get $p cells]
    append body "ftop::draw [list [dict replace $p cells [lreplace $cm 3 3 gcarray_owb_flat]]] f_open_refresh\n"
    append body "foreach f {short open spacing} { ftop::draw [list $p] f_\$f }\n"
    # the edits, from the control's geometry
    set sg [dict get $p slice_geom]
    set tys [dict get $sg tys]
    append body "set OY \[dict get \$g OY\]; set X0 \[dict get \$g X0\]; set XR8 \[dict get \$g XR8\]\n"
    append body "load f_short\nftop::R m4 \[expr {\$X0 - 1.3}\] \[expr {\$OY + [lindex $tys 3]}\] \[expr {\$X0 - 1.0}\] \[expr {\$OY + [lindex $tys 4]}\]\nsave f_short\n"
    set py [dict get $p mdac_py]
    append body "set ys \[expr {\$OY + \[dict get \$g rsum\]*$py}\]\n"
    append body "load f_open\nodt::erase_rect m4 \[odt::g \[expr {\$XR8 + 2.0}\]\] \[odt::g \[expr {\$ys - 0.4}\]\] \[odt::g \[expr {\$XR8 + 3.0}\]\] \[odt::g \[expr {\$ys + 0.4}\]\]\nsave f_open\n"
    set yc [dict get $sg tr p2]
    append body "load f_spacing\nset y \[expr {\$OY + $yc}\]\nftop::R m3 \[expr {\$X0 - 3.5}\] \[expr {\$y + 0.30}\] \[expr {\$X0 - 3.0}\] \[expr {\$y + 0.80}\]\nsave f_spacing\n"
    set nl [schematic]
    # one Magic run: the control extracted whole, each copy cell by cell (only what differs from
    # the control is extracted again: its own top cell and its own changed subcells); drc(full)
    # around the spacing fault on the control and the spacing copy
    set faults [list \
        [list $cell "control (the good top)" none {}] \
        [list f_wide_switch "slice 3: MDAC MSB switch 2x wide" {LVS property} {mdac_wide tapslice_wide}] \
        [list f_short "tap 3 and tap 4 wires shorted (met4)" LVS {}] \
        [list f_open "sum wire to the amplifier cut" LVS {}] \
        [list f_spacing "met3 island 0.15 um from the p2 track" DRC {}] \
        [list f_open_refresh "memory: refresh write-back path opened (open_refresh core)" LVS {gcarray_owb_flat}] \
        [list f_half_msb "slice 5: MDAC MSB unit capacitors at half capacitance" {LVS property} {mdac_hmsb tapslice_hmsb}]]
    set ed [file normalize [file join $d ext]]
    file delete -force $d
    file mkdir $ed
    set copies [lmap f [lrange $faults 1 end] {lindex $f 0}]
    append body "foreach c {$cell $copies} { load \$c; save \$c }\n"
    # (connectivity only: no parasitic capacitance)
    append body "extract no capacitance\nextract no coupling\nextract no adjust\n"
    append body "extract path $ed\nload $cell\nselect top cell\nextract all\next2spice lvs\next2spice -p $ed -o [file normalize $d]/${cell}_lvs.spice\n"
    foreach f [lrange $faults 1 end] {
        lassign $f c label exp subs
        if {$exp eq "DRC"} continue
        append body "foreach x {$subs $c} { load \$x; select top cell; extract cell $ed/\$x }\nload $c\next2spice lvs\next2spice -p $ed -o [file normalize $d]/${c}_lvs.spice\n"
    }
    # DRC of the control and the spacing copy in a window of 6 um around the planted island (the
    # control's whole-cell DRC is the drc step's; background DRC off, the window checked on
    # demand): the control's window clean, the copy's not
    append body "set wy \[expr {\$OY + $yc}\]\n"
    append body "foreach c {$cell f_spacing} {\n  load \$c\n  drc style drc(full)\n  odt::box \[expr {\$X0 - 6.25}\] \[expr {\$wy - 2.5}\] \[expr {\$X0 - 0.25}\] \[expr {\$wy + 3.5}\]\n  drc check\n  set n 0\n  foreach {why boxes} \[drc listall why\] { incr n \[llength \$boxes\] }\n  puts \"RESULT drc_\$c \$n\"\n}\n"
    util::progress filter "faults" "drawing the control and [expr {[llength $faults] - 1}] faulty copies, extracting, DRC"
    set r [dict get [magicflow::run filter [file join $d magic] $body] results]
    # netgen on the copies, JOBS at a time (each compares the whole top)
    set jobs {}
    foreach f $faults {
        lassign $f c label exp
        if {$exp ne "DRC"} { lappend jobs $c [list [file join $d ${c}_lvs.spice] $c $nl $cell [file join $d lvs_$c]] }
    }
    util::progress filter "faults" "lvs of [expr {[llength $jobs]/2}] copies"
    set lres [lvs_parallel $jobs [file join $d lvsjobs]]
    set rows {}
    foreach f $faults {
        lassign $f c label exp
        set drc [expr {[dict exists $r drc_$c] ? [dict get $r drc_$c] : "-"}]
        set clean "-"; set lv "-"
        if {$exp ne "DRC"} {
            set l [dict get $lres $c]
            set clean [dict get $l clean]
            set lv [expr {$clean ? "clean" : "[lindex [dict get $l reasons] 0]"}]
        }
        switch -- $exp {
            none           { set ok [expr {$drc == 0 && $clean eq "1"}]; set exp "none (control)" }
            LVS            { set ok [expr {$clean eq "0"}] }
            DRC            { set ok [expr {$drc ne "-" && $drc > 0}] }
            {LVS property} { set ok [expr {$clean eq "0" && [lsearch -glob [dict get $l reasons] *propert*] >= 0}] }
        }
        lappend rows [list $label $exp "drc=$drc lvs=$lv" [expr {$ok ? "yes" : "no"}]]
    }
    set o "fault\tcatcher\tseen\tcaught\n"
    foreach r $rows { append o [join $r \t]\n }
    util::spit [dir faults.tsv] $o
    puts -nonewline $o
    return $rows
}

# The density check on the top without its fill (it must fail: met5 holds fill only), for the
# tests that show the check bites.
proc ::filter::top::density_bare {} {
    variable cell
    need_layout
    set r [density $cell]
    puts -nonewline [dict get $r report]
    return $r
}

# ---------------------------------------------------------------- views
# The top's LEF (Magic's lef write of the layout, build/filter/top/layout/lef) copied into
# build/filter/top/views with the port list (filter_top.ports, one port a line: the list the
# Verilog model and the composed netlist carry); the LEF's pins must be that list, and so must
# the committed copies in blocks/filter/views (filter_top.lef, filter_top.ports).
proc ::filter::top::views {{opts {}}} {
    variable cell
    need_layout
    set d [dir views]
    file mkdir $d
    set lef [dir layout lef $cell.lef]
    if {![file exists $lef]} { util::fail "filter top: no LEF $lef" }
    file copy -force $lef [file join $d $cell.lef]
    set want [ports]
    util::spit [file join $d $cell.ports] [join $want \n]\n
    set have [lmap x [signoff::lef_pins $lef] {lindex $x 0}]
    set ok [expr {[lsort $have] eq [lsort $want]}]
    set o "LEF ports = top ports ([llength $want]): [expr {$ok ? "yes" : "NO"}]\n"
    # the committed views (blocks/filter/views: the LEF and the port list, for the Verilog model
    # and the benches) carry the same list
    set cv [file join [util::root] blocks filter views]
    foreach {f what} [list [file join $cv $cell.lef] LEF [file join $cv $cell.ports] "port list"] {
        if {![file exists $f]} { append o "committed $what: missing\n"; set ok 0; continue }
        set cp [expr {$what eq "LEF" ? [lmap x [signoff::lef_pins $f] {lindex $x 0}] : [split [string trim [util::slurp $f]] \n]}]
        set k [expr {[lsort $cp] eq [lsort $want]}]
        append o "committed $what ([file tail $f]) = top ports: [expr {$k ? "yes" : "NO"}]\n"
        if {!$k} { set ok 0 }
    }
    if {!$ok} {
        set miss [lmap x $want {expr {$x in $have ? [continue] : $x}}]
        set extra [lmap x $have {expr {$x in $want ? [continue] : $x}}]
        append o "  missing in the LEF: $miss\n  not in the list: $extra\n"
    }
    util::spit [file join $d report.txt] $o
    puts -nonewline $o
    if {!$ok} { util::fail "filter top: the LEF or the committed views do not carry the top's ports" }
    return $ok
}

# wsel's quick check for the tests: the committed views belong to today's RTL, the vectors on the
# RTL and on the gate netlist, the weight inputs gate loads only, the hand analysis.
proc ::filter::top::wsel_quick {{opts {}}} {
    set o [wsel::report]
    lassign [wsel::flow_current] okv why
    append o "views: $why\n"
    set v [wsel::vectors]
    append o [dict get $v report]
    set w [wsel::wload]
    append o [dict get $w report]
    util::spit [wsel::dir quick.txt] $o
    puts -nonewline $o
    return [expr {$okv && [dict get $v ok] && [dict get $w ok]}]
}
