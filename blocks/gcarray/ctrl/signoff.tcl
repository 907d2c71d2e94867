# blocks/gcarray/ctrl/signoff.tcl -- layout, DRC, LVS, extraction and planted faults of the timer
# (gctimer, hand-painted) and the sequencer (gcseq, the committed ORFS DEF on kit cells).
#
# Magic runs use lib/magic (odt helpers); LVS uses lib/signoff/lvs.tcl (strict parse).  The
# sequencer is flattened before its DRC and extraction: its cells are the kit's, and a flat
# compare checks every transistor of every cell against the kit's cell SPICE.
package require oddtap::util
package require oddtap::magic
package require oddtap::signoff

namespace eval ::gcarray::ctrl::so {}

proc ::gcarray::ctrl::so::magic_src {} {
    set h $::gcarray::ctrl::here
    return "source [file join $h timer_geom.tcl]\nsource [file join $h layout_timer.tcl]\n"
}
proc ::gcarray::ctrl::so::techlef {} {
    set f [file join [util::pdk_root] sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
    if {![file exists $f]} { util::fail "kit tech LEF missing: $f" }
    return $f
}

# Draw gctimer (from the sizes), read gcseq from the committed DEF; write .mag, GDS, LEF.
# Returns dict: dir, timer {w h}, seq {w h}.
proc ::gcarray::ctrl::layout {{opts {}}} {
    set d [dir layout]
    file delete -force $d
    file mkdir $d
    lassign [flow_current] ok why
    if {!$ok} { util::fail "sequencer layout: $why" }
    set s [timer_sizes]
    util::progress gcarray "layout" "timer (hand-painted) and sequencer (ORFS DEF on sky130_fd_sc_hd)"
    set b [so::magic_src]
    append b "set g \[gctimer::draw [list $s]\]\nputs \"RESULT timer \[dict get \$g w\] \[dict get \$g h\]\"\n"
    append b "lef read [so::techlef]\ndef read [flow::views gcseq.def]\nload gcseq\n"
    append b "lassign \[odt::bbox gcseq\] w h\nputs \"RESULT seq \$w \$h\"\n"
    append b "foreach c {gctimer gcseq} { load \$c; save \$c; odt::write_gds \$c gds; odt::write_lef \$c lef }\n"
    set r [dict get [magicflow::run gcarray $d $b] results]
    set out [dict create dir $d timer [dict get $r timer] seq [dict get $r seq]]
    lassign [dict get $r timer] tw th
    lassign [dict get $r seq] sw sh
    util::spit [file join $d area.txt] [format "gctimer %.3f x %.3f um = %.1f um2 (hand T6: %.1f um2)\ngcseq %.2f x %.2f um = %.1f um2 (die of the ORFS run)\n" \
        $tw $th [expr {$tw*$th}] [dict get $s area] $sw $sh [expr {$sw*$sh}]]
    return $out
}
proc ::gcarray::ctrl::need_layout {} {
    set mag [dir layout gcseq.mag]
    # a rerun of the flow (a new committed DEF) makes the built cell stale: the memory's top cell
    # would place the old cell while wiring it from the new DEF's pins (seq_geom)
    if {![file exists [dir layout gctimer.mag]] || ![file exists $mag] ||
        [file mtime [flow::views gcseq.def]] > [file mtime $mag]} { layout }
}

# Full Magic DRC of gctimer and of the flattened sequencer.  Returns dict timer seq (counts), why.
proc ::gcarray::ctrl::drc {} {
    need_layout
    set d [dir layout]
    set b "cd [file normalize $d]\n"
    append b "load gctimer\nputs \"RESULT timer \[odt::drc_full gctimer\]\"\nputs \"RESULT why_timer \[odt::drc_why gctimer\]\"\n"
    append b "load gcseq\nflatten gcseq_flat\nputs \"RESULT seq \[odt::drc_full gcseq_flat\]\"\nputs \"RESULT why_seq \[odt::drc_why gcseq_flat\]\"\n"
    # an empty cell has no DRC errors: the checked cells must have their size
    append b "puts \"RESULT bb_timer \[odt::bbox gctimer\]\"\nputs \"RESULT bb_seq \[odt::bbox gcseq_flat\]\"\n"
    util::progress gcarray "drc" "magic drc(full): gctimer, gcseq (flattened)"
    set r [dict get [magicflow::run gcarray [file join $d drc] $b] results]
    foreach k {timer seq} {
        lassign [dict get $r bb_$k] w h
        if {$w*$h < 10} { dict set r $k "empty" }
    }
    set o [dict create timer [dict get $r timer] seq [dict get $r seq] why "timer: [dict get $r why_timer]; seq: [dict get $r why_seq]"]
    util::spit [file join $d drc report.txt] "gctimer: [dict get $r timer] [dict get $r why_timer]\ngcseq (flat): [dict get $r seq] [dict get $r why_seq]\n"
    return $o
}

# The sequencer's LVS netlist: the ORFS gate netlist with the DEF's pin names, the kit cell SPICE.
proc ::gcarray::ctrl::seq_lvs_netlist {} {
    set p [seq::params]
    set f [dir layout gcseq_sch.spice]
    set kp [flow::kit_pins]
    set pins {}
    foreach x [seq::ports $p] {
        lappend pins [string map {< \[ > \]} [lindex $x 0]]
    }
    set insts [flow::parse_v [flow::views gcseq_cells.v]]
    set sub [flow::kit_subset [lmap i $insts {lindex $i 0}] [dir layout gcseq_kit.spice]]
    set o "* gcseq: ORFS gate netlist for LVS (pins as in the DEF)\n.include $sub\n"
    append o ".subckt gcseq [join $pins { }] VDD VSS\n"
    set k 0
    foreach i $insts {
        lassign $i cell name conns
        set nets {}
        foreach pin [dict get $kp $cell] {
            switch -- $pin {
                VPWR - VPB { lappend nets VDD }
                VGND - VNB { lappend nets VSS }
                default {
                    if {[dict exists $conns $pin]} { set n [string trim [dict get $conns $pin]] } else { set n "nc_${k}_$pin" }
                    if {$n eq "1'b0"} { set n VSS } elseif {$n eq "1'b1"} { set n VDD }
                    lappend nets $n
                }
            }
        }
        append o "X$k [join $nets { }] $cell\n"
        incr k
    }
    append o ".ends gcseq\n"
    util::spit $f $o
    return $f
}

# LVS: gctimer (extracted, the MIM flattened in) against its xschem netlist; the flattened gcseq
# against the ORFS netlist with the kit's cell SPICE.  Returns dict timer seq (clean 0/1) reasons.
proc ::gcarray::ctrl::lvs {} {
    need_layout
    set d [dir layout]
    set l [file join $d lvs]
    file mkdir $l
    set b "cd [file normalize $d]\nodt::extract_lvs gctimer [file normalize $l]\n"
    append b "load gcseq\nflatten gcseq_flat\nodt::extract_lvs gcseq_flat [file normalize $l]\n"
    magicflow::run gcarray $l $b
    util::progress gcarray "lvs" "netgen gctimer, gcseq"
    set rt [signoff::lvs::run [file join $l gctimer_lvs.spice] gctimer [timer_subckt lvs] gctimer [file join $l gctimer]]
    set rs [signoff::lvs::run [file join $l gcseq_flat_lvs.spice] gcseq_flat [seq_lvs_netlist] gcseq [file join $l gcseq]]
    set rep "gctimer: [expr {[dict get $rt clean] ? "clean" : "NOT clean: [join [dict get $rt reasons] {; }]"}]\n"
    append rep "gcseq: [expr {[dict get $rs clean] ? "clean" : "NOT clean: [join [dict get $rs reasons] {; }]"}]\n"
    util::spit [file join $l report.txt] $rep
    return [dict create timer [dict get $rt clean] seq [dict get $rs clean] report $rep]
}

# C-only extraction of gctimer: build/gcarray/ctrl/layout/pex/gctimer_pex.spice (subckt gctimer).
proc ::gcarray::ctrl::pex {} {
    need_layout
    # C only (cthresh 0), the FLOW-NOTES recipe; the R+C flow (extresist) crashes Magic 8.3 on
    # this cell and the nets here carry nA: R does not matter, C on x does
    set d [dir layout pex]
    file delete -force $d
    file mkdir $d
    set b "cd [file normalize $d]\nload [file normalize [dir layout gctimer]]\nselect top cell\nextract do local\nextract all\n"
    append b "ext2spice lvs\next2spice cthresh 0\next2spice rthresh 0\next2spice -o [file normalize $d]/gctimer_pex.spice\n"
    util::progress gcarray "pex" "extracting gctimer (C)"
    magicflow::run gcarray $d $b
    set f [file join $d gctimer_pex.spice]
    if {![file exists $f]} { util::fail "pex: gctimer_pex.spice was not written" }
    return $f
}

# Planted faults on the timer layout (the sequencer is the kit's cells placed by the flow; its
# LVS catches a changed netlist, tested with a netlist fault): control, open, short, spacing cut,
# mis-sized key device.  Returns rows {label catcher seen caught}.
proc ::gcarray::ctrl::faults {} {
    set s [timer_sizes]
    set body "[so::magic_src]gctimer::draw [list $s] gctimer\n"
    foreach k {open short spacing wide} { append body "gctimer::draw [list $s] f_$k $k\n" }
    set rows [signoff::layout_faults gcarray [dir faults] $body [list \
        [list gctimer "good timer (control)" none] \
        [list f_open "net opened in layout (stack output cut from x)" LVS] \
        [list f_short "net shorted in layout (x to vss)" LVS] \
        [list f_spacing "spacing cut (met1 at 0.10 um)" DRC] \
        [list f_wide "key device mis-sized in layout (current-source device 4x wide)" {LVS property}]] \
        [timer_subckt lvs] gctimer]
    return $rows
}
