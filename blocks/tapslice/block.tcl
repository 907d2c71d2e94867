# Tap slice (issue 11): one MDAC, its nine weight flops (the slice's share of the rotating weight
# ring) and its share of the rotating tap bus; eight slices abut in the filter top.
#
#   size     hand analysis (size.tcl, T1..T4)
#   layout   blocks/tapslice/layout.tcl (ts::draw), from the MDAC's sizes and the kit cell's .mag
#   drc      full Magic DRC (and flattened), KLayout second opinion
#   lvs      extracted slice against the composed schematic netlist: the MDAC's xschem netlist
#            (its devices and sizes), the kit SPICE of sky130_fd_sc_hd__dfxtp_1 and tap cell,
#            and the slice's own subckt (below); pins and sizes, no black box
#   pex      C-only (and R+C) extraction
# The delay line is not in the slice: it stays one strip beside the slices (T3: least area).
package require oddtap::util
package require oddtap::spec
package require oddtap::sizing
package require oddtap::magic
package require oddtap::signoff
source [file join [file dirname [info script]] size.tcl]
source [file join [util::root] blocks mdac block.tcl]

namespace eval ::tapslice::blk {
    variable flop sky130_fd_sc_hd__dfxtp_1
    variable tap sky130_fd_sc_hd__tapvpwrvgnd_1
}

proc ::tapslice::blk::dir {args} { return [util::build tapslice {*}$args] }

proc ::tapslice::blk::size {opts} {
    set r [tapslice::size]
    set rep [sizing::report tapslice $r]
    util::spit [dir size.txt] $rep
    puts -nonewline $rep
    return $r
}

# The slice's ports, in the order of its subckt (the layout's labels).
proc ::tapslice::blk::ports {N} {
    set p {}
    # ti<i>: the tap bus's track i at the left edge; the same net leaves on track i-1 at the
    # right edge (the next slice's ti<i-1>); ti0 drops to the MDAC's vin
    for {set i 0} {$i < 8} {incr i} { lappend p ti$i }
    for {set k 0} {$k < $N} {incr k} { lappend p wi$k }
    lappend p wisg
    for {set k 0} {$k < $N} {incr k} { lappend p wo$k }
    lappend p wosg clk p1 p2 vref sum vdd vss
    return $p
}

proc ::tapslice::blk::geom_params {} {
    variable flop; variable tap
    return [dict create mdac [mdac::blk::geom_params] flop $flop tap $tap]
}

# ---------------------------------------------------------------- kit cells as SPICE
proc ::tapslice::blk::kit_spice {} {
    set f [file join [util::pdk_root] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    if {![file exists $f]} { util::fail "kit cell SPICE missing: $f" }
    return $f
}
# {cell {text pins}} of the kit cells named (their .subckt blocks, as the kit writes them)
proc ::tapslice::blk::kit_cells {cells} {
    set out [dict create]
    set cur ""; set txt ""
    foreach l [split [util::slurp [kit_spice]] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $l -> c pins]} {
            if {$c in $cells} { set cur $c; set txt "$l\n"; set pl [string trim $pins] }
            continue
        }
        if {$cur ne ""} {
            append txt "$l\n"
            if {[regexp -nocase {^\.ends} $l]} { dict set out $cur [list $txt $pl]; set cur "" }
        }
    }
    foreach c $cells { if {![dict exists $out $c]} { util::fail "kit cell $c not in [kit_spice]" } }
    return $out
}

# ---------------------------------------------------------------- schematic (composed)
# The slice's subckt text: the MDAC instance and the nine flops (their ring and MDAC nets), two tap
# cells.  place: the layout's placement {net row x xm} (the flop instance per ring net).
# over: fault hooks (none today).  opts (the simulation form the filter's benches compose,
# blocks/filter/block.tcl netlist_mem): mdacpins = the MDAC subckt's pin order as its netlist
# file gives it (an extracted MDAC orders its ports its own way; default: mdac::blk::ports),
# taps 0 = no tap cells (they hold no devices; the count comes from the layout's geometry).
proc ::tapslice::blk::subckt {N {name tapslice} {mdacname mdac} {opts {}}} {
    variable flop; variable tap
    set opts [dict merge [dict create mdacpins [lmap x [mdac::blk::ports $N] {lindex $x 0}] taps 1] $opts]
    set kp [dict create]
    dict for {c v} [kit_cells [list $flop $tap]] { dict set kp $c [lindex $v 1] }
    set o ".subckt $name [join [ports $N] { }]\n"
    # the MDAC: vin = ti0 (track 0 of the tap bus drops to the MDAC's vin)
    set conn [dict create vin ti0 vref vref sum sum sign wosg p1 p1 p2 p2 vdd vdd vss vss]
    for {set k 0} {$k < $N} {incr k} { dict set conn b$k wo$k }
    set nets {}
    foreach pn [dict get $opts mdacpins] {
        set pn [string tolower $pn]
        if {![dict exists $conn $pn]} { util::fail "tapslice: no net for the MDAC's port $pn" }
        lappend nets [dict get $conn $pn]
    }
    append o "Xmdac [join $nets { }] $mdacname\n"
    set nets {}
    for {set k 0} {$k < $N} {incr k} { lappend nets [list b$k wi$k wo$k] }
    lappend nets {sign wisg wosg}
    foreach n $nets {
        lassign $n bit d q
        set c [dict create CLK clk D $d Q $q VGND vss VNB vss VPB vdd VPWR vdd]
        append o "Xff_$bit [join [lmap pn [dict get $kp $flop] {dict get $c $pn}] { }] $flop\n"
    }
    # the tap cells the layout placed (no devices: their wells' and substrate's ties)
    set nt [expr {[dict get $opts taps] ? [llength [dict get [geom] taps]] : 0}]
    for {set r 0} {$r < $nt} {incr r} {
        set c [dict create VGND vss VPWR vdd]
        append o "Xtap$r [join [lmap pn [dict get $kp $tap] {dict get $c $pn}] { }] $tap\n"
    }
    append o ".ends $name\n"
    return $o
}

# Compose the LVS netlist: kit cells, the MDAC's LVS netlist (xschem), the slice.
proc ::tapslice::blk::schematic {{tag ""}} {
    variable flop; variable tap
    set s [mdac::blk::sizes]
    set N [dict get $s p bits]
    set nl [mdac::blk::schematic]
    set d [dir netlist$tag]
    file mkdir $d
    set o "* tapslice: composed LVS netlist (oddtap-sizer): kit cells, mdac (xschem), tapslice\n"
    dict for {c v} [kit_cells [list $flop $tap]] { append o [lindex $v 0] }
    append o [mdac_body [dict get $nl lvs]]
    append o [subckt $N]
    set f [file join $d tapslice_lvs.spice]
    util::spit $f $o
    return $f
}

# The .subckt ... .ends blocks of an xschem LVS netlist (without .end and the header lines).
proc ::tapslice::blk::mdac_body {f} {
    set o ""; set in 0
    foreach l [split [util::slurp $f] \n] {
        if {[regexp -nocase {^\.subckt} $l]} { set in 1 }
        if {$in} { append o "$l\n" }
        if {[regexp -nocase {^\.ends} $l]} { set in 0 }
    }
    return $o
}

# ---------------------------------------------------------------- layout
proc ::tapslice::blk::layout {opts} {
    set d [dir layout]
    file delete -force $d
    file mkdir $d
    set p [geom_params]
    util::progress tapslice "layout" "drawing the MDAC and the slice around it"
    set body "source [file join [util::root] blocks mdac layout.tcl]\ncd [file normalize $d]\n"
    append body "set g \[ts::draw [list $p]\]\n"
    append body "puts \"RESULT geom \$g\"\n"
    append body "puts \"RESULT mdac_bbox \[ts::bb mdac\]\"\n"
    append body "foreach c {mdac tapslice} { load \$c; save \$c; odt::write_gds \$c gds; odt::write_lef \$c lef }\n"
    set r [magicflow::run tapslice $d $body]
    set g [dict get $r results geom]
    util::spit [dir layout geom.tcl] [list set geom $g]\n
    set w [dict get $g w]; set h [dict get $g h]
    set area [expr {$w*$h}]
    set hand [tapslice::size]
    set ha [dict get $hand area]
    lassign [dict get $r results mdac_bbox] x0 y0 x1 y1
    set ma [expr {($x1-$x0)*($y1-$y0)}]
    util::spit [dir layout area.txt] [format "tapslice %.3f x %.3f um = %.1f um2 (hand T4 %.1f um2); MDAC %.1f um2, register band %.3f um high (%.1f um2)\n" \
        $w $h $area $ha $ma [expr {$h - ($y1-$y0)}] [expr {$area - $ma}]]
    spec::record tapslice slice.area - - layout [format %.1f $area]
    util::progress tapslice "layout" [string trim [util::slurp [dir layout area.txt]]]
    return $area
}

proc ::tapslice::blk::geom {} {
    set f [dir layout geom.tcl]
    if {![file exists $f]} { layout {} }
    set geom {}
    source $f
    return $geom
}

proc ::tapslice::blk::need_layout {} {
    if {![file exists [dir layout tapslice.mag]]} { layout {} }
}

proc ::tapslice::blk::drc {opts} {
    need_layout
    set res [signoff::drc tapslice [dir layout] [list tapslice]]
    spec::record tapslice lay.drc - - layout [dict get $res total]
    return $res
}

proc ::tapslice::blk::lvs {opts} {
    need_layout
    set nl [schematic]
    set res [signoff::lvs tapslice [dir layout] [list [list tapslice $nl tapslice]]]
    spec::record tapslice lay.lvs - - layout [expr {[dict get $res clean] ? "clean" : "not-clean"}]
    return $res
}

proc ::tapslice::blk::pex {opts} {
    need_layout
    return [signoff::pex tapslice [dir layout] tapslice [dir pex]]
}
