# Tap slice: the description its datasheet page is built from (lib/datasheet; the hook is
# explained in lib/datasheet/README.md).  The slice has no benches of its own (the filter's benches
# run the MDAC's netlists); its page holds what it is, its pins, the floor plan's hand figures
# (T1..T4) beside the drawn ones, its table rows, the sign-off reports and the layout.
package require oddtap::util
package require oddtap::spec
package require oddtap::datasheet
if {[info commands ::tapslice::blk::layout] eq ""} { source [file join [util::root] blocks tapslice block.tcl] }

namespace eval ::tapslice::sheet {}

# The drawn geometry of the slice ({} when the layout has not been drawn in this build).
proc ::tapslice::sheet::geom {} {
    set f [util::build tapslice layout geom.tcl]
    if {![file exists $f]} { return {} }
    set geom {}
    source $f
    return $geom
}

# The drawn figures of area.txt: dict w h area mdac band band_area ({} without a layout).
proc ::tapslice::sheet::drawn {} {
    set f [util::build tapslice layout area.txt]
    if {![file exists $f]} { return {} }
    set t [util::slurp $f]
    if {![regexp {tapslice ([0-9.]+) x ([0-9.]+) um = ([0-9.]+) um2 .*MDAC ([0-9.]+) um2, register band ([0-9.]+) um high \(([0-9.]+) um2\)} $t -> w h a m b ba]} { return {} }
    return [dict create w $w h $h area $a mdac $m band $b band_area $ba]
}

proc ::tapslice::sheet::describe {} {
    variable ::tapslice::blk::flop
    set ms [mdac::blk::sizes]
    set N [dict get $ms p bits]
    set r [tapslice::size]
    set g [geom]
    set dr [drawn]
    set o [dict create title "tapslice: tap slice, one MDAC with its nine weight flops, its share of the weight ring and of the tap bus (sky130A, 1.2 V)"]
    dict set o what "The filter top's repeated column: one tap's MDAC (blocks/mdac, ${N} bits + sign) over a register band of [expr {$N + 1}] `$flop` flops (the only kit cells, instanced by reference) that hold the tap's weight, with the slice's share of the two rotating structures of the filter (docs/hand-analysis.md sec. 7 D0 d, sec. 8):\n\n- **Weight ring.** The delay line is a rotating bank (samples stay in their slots, the weights move): MDAC k applies w_((n-k) mod 8) in period n. A slice's flops take D from the previous slice's Q (wi* <- the previous slice's wo*), so the eight slices' registers form [expr {$N + 1}] eight-stage rings and one rising clk edge per sample period moves every weight one slice on. Q drives the MDAC's bit and sign inputs directly (wo*). The ring is closed, and loaded, in the filter top.\n- **Tap bus.** Eight met4 tracks in the MDAC's channel: track 0 drops to the MDAC's vin, tracks 1..7 leave at the right edge one track lower, so identical slices abutted give slice k the delay-line tap that entered slice 0 on track k.\n\nEight slices abut left to right at the MDAC's width (T1). The delay line is not in the slice: one strip beside slice 0 costs less than a band per slice (T3). Hand analysis: docs/hand-analysis.md sec. 8 (T1..T4); every figure below is the tool's output."
    set pins {}
    lappend pins [list ti0 inout "tap bus track 0 at the left edge: the MDAC's sampled input vin (this slice's delay-line tap)"]
    lappend pins [list ti1..ti7 inout "tap bus tracks 1..7 at the left edge; track i leaves at the right edge as track i-1 (the next slice's ti<i-1>): no device in the slice"]
    lappend pins [list "wi0..wi[expr {$N-1}], wisg" in "ring input: D of the weight flops (bits b0..b[expr {$N-1}], sign), from the previous slice's wo* (slice 0: the ring's entry in the top)"]
    lappend pins [list "wo0..wo[expr {$N-1}], wosg" out "ring output: Q of the flops, the MDAC's bit and sign inputs; to the next slice's wi*"]
    lappend pins [list clk in "ring clock: one rising edge per sample period moves the weights one slice on (0 / 1.2 V)"]
    lappend pins [list p1 in "the MDAC's sampling phase (weight latched, bottom plates to vref)"]
    lappend pins [list p2 in "the MDAC's transfer phase (bottom plates to vin)"]
    lappend pins [list vref in "the MDAC's reference (the delay line's mid-range tap level)"]
    lappend pins [list sum inout "summing node: the MDAC's top plates, one bus through all slices to the charge amplifier"]
    lappend pins [list vdd inout "1.2 V (MDAC rail and the flops' VPWR)"] [list vss inout "0 V"]
    dict set o pins $pins
    # hand figure (T1..T4) beside the drawn one
    set sz {}
    set f {apply {{x} { util::fmt $x 4 }}}
    foreach fig [dict get $r figs] {
        lassign $fig q v u eq
        set chosen "-"
        if {[llength $dr]} {
            switch -glob -- $q {
                "MDAC outline*" { if {[llength $g]} { set chosen "[format %.2f [dict get $dr w]] x [format %.2f [expr {[dict get $dr h] - [dict get $dr band]}]] (MDAC [dict get $dr mdac] um2)" } }
                "register rows*" { if {[llength $g]} { set chosen [llength [dict get $g rows]] } }
                "register band height*" { set chosen [dict get $dr band] }
                "delay line layout chosen*" { set chosen "strip (one strip beside slice 0 in the filter top)" }
                "tap slice area*" { set chosen [dict get $dr area] }
            }
        }
        lappend sz [list $q $eq [expr {[string is double -strict $v] ? [{*}$f $v] : $v}] $chosen $u]
    }
    dict set o sizes $sz
    dict set o definitions "- **slice.area**: the bounding box of the drawn slice (the MDAC and the register band under it, the pitch at which slices abut), checked on the full DRC deck; the limit is the hand figure T4 + 10 %, as mdac.area.
- **lay.drc**: Magic drc(full) on the slice, hierarchical and flattened, and KLayout's sky130A_mr.drc (FEOL, BEOL); the count of errors.
- **lay.lvs**: netgen, the extracted slice against the composed schematic netlist: the MDAC's xschem netlist (its devices and sizes), the kit's SPICE of `$flop` and of the tap cell, and the slice's own subckt (blocks/tapslice/block.tcl); pins and sizes, no black box.
- **lay.pex**: the slice has no benches of its own (the filter's benches run the MDAC's netlists): the row holds that the C-only extraction was written and carries the LVS-clean extraction's devices, subckt by subckt (parasitics added, nothing else changed).
- **views.lef_verilog**: the LEF (from the layout) and a structural Verilog view (the MDAC's behavioural model, the kit's flop models) with the same pins as the schematic, and vectors: words clocked into the flops reach wo* and the MDAC latches them at p1.
- The short and the full form measure the same: the slice's rows are all layout rows."
    set about "Cell `tapslice` (blocks/tapslice/layout.tcl, Magic): the MDAC (drawn by its own generator) over the register band, [expr {[llength $g] ? "[llength [dict get $g rows]] rows of flops" : "the rows of flops"}] under a band of met3 tracks (the nine ring nets, clk, p1, p2), the tap bus's staircase at the right edge of the channel."
    set af [util::build tapslice layout area.txt]
    if {[file exists $af]} {
        append about "\n\nDrawn: [string trim [util::slurp $af]]."
        if {[llength $dr]} {
            set ha [dict get $r area]
            append about " Area drawn / hand (T4): [format %.3f [expr {[dict get $dr area]/$ha}]]; the MDAC is [format %.1f [expr {100.0*[dict get $dr mdac]/[dict get $dr area]}]] % of the slice, the register band [format %.1f [expr {100.0*[dict get $dr band_area]/[dict get $dr area]}]] %."
        }
    }
    set sign {}
    foreach p [list [util::build tapslice layout drc report.txt] [util::build tapslice layout lvs report.txt] [util::build tapslice pex report.txt] [util::build tapslice views report.txt]] {
        if {[file exists $p]} { lappend sign [string trim [util::slurp $p]] }
    }
    if {[llength $sign]} { append about "\n\nDRC (Magic drc(full), KLayout sky130A_mr.drc), LVS (netgen), C extraction and views:\n\n```\n[join $sign \n]\n```" }
    dict set o layout [dict create gds [util::build tapslice layout gds tapslice.gds] cell tapslice about $about texts 0 width 480 height 720]
    return $o
}

# The hand figure of a table row: the slice area T4; "-" for the sign-off rows.
proc ::tapslice::sheet::hand {id c t} {
    if {$id eq "slice.area"} { return [util::fmt [dict get [tapslice::size] area] 4] }
    return "-"
}

proc ::tapslice::sheet::data {dir opts} {
    set secs {}
    set f [util::build tapslice size.txt]
    if {[file exists $f]} { lappend secs [list "Hand analysis (oddtap size tapslice)" "```\n[string trim [util::slurp $f]]\n```"] }
    return [dict create sections $secs]
}
