# Tap slice (one MDAC, its nine weight flops, its share of the weight ring and the tap bus) --
# hand analysis of the floor plan (blocks/tapslice/layout.tcl draws it from the same equations).
#   (T1) slice width = the MDAC's width W_m and height H_m (M16); slices abut at that pitch
#   (T2) register band under the MDAC: the nine weight bits (b0..b7, sign) as flops (rotating
#        weights, docs/hand-analysis.md sec. 7 D0 d); two rows of kit flops (2 x 2.72 um) fit when
#        ceil(9/2) flops + a tap cell fit the width less 3 um (the supply verticals); the met3
#        track band above the flops: n_tr = 9 ring nets + clk + p1 + p2 at P_t = 0.65 um (met3 0.30
#        line, 0.30 space, via2 pads 0.33), 0.6 um from the bottom rail, 0.65 to the MDAC pins'
#        via row, 0.4 to the MDAC's edge, 0.24 rail half-width below:
#        h_band = max(n_rows h_row + 1.05, h_tr) + 0.24, h_tr = 0.6 + (n_tr - 1) P_t + 0.65 + 0.4
#        (1.05: the top row's rail kept clear of the MDAC pins' via row), with as many rows as h_tr
#        holds (n_rows = max(2, floor(h_tr / h_row))): the third row leaves room to place the flops
#        clear of each other's pin verticals
#   (T3) the delay line: split per slice or one strip.  A stage (D11: p_x x p_y) finds no free
#        region of its height inside the slice, so a split costs a band W_m x p_y per slice; the
#        strip costs the line area (D11) / 8 per slice, and its taps reach the slices on a
#        rotating met3 bus inside the MDACs' channel (no area).  The smaller is chosen.
#   (T4) slice area = W_m x (H_m + h_band)
package require oddtap::util
source [file join [file dirname [info script]] .. mdac size.tcl]
source [file join [file dirname [info script]] .. delayline size.tcl]
namespace eval ::tapslice {}
proc ::tapslice::size {{over {}}} {
    set p [dict merge [dict create h_row 2.72 w_flop 7.36 w_tap 0.46 pt 0.65 nring 9 nglob 3] $over]
    set m [mdac::switches]
    set d [delayline::size]
    # (T1) the MDAC outline (M16's equations)
    set C [expr {[dict get $m nc] + 2}]; set R [expr {[dict get $m nr] + 2}]
    set wm [expr {($C - 1)*[dict get $m px] + 0.9 + [dict get $m px]/2.0 + 1.6}]
    set hm [expr {[dict get $m area_total]/$wm}]
    # (T2)
    dict with p {}
    set ntr [expr {$nring + $nglob}]
    set rowlen [expr {ceil($nring/2.0)*$w_flop + $w_tap}]
    if {$rowlen > $wm - 3.0} { util::fail "tapslice: two register rows ([format %.2f $rowlen] um) do not fit the MDAC width [format %.2f $wm] um" }
    set htr [expr {0.6 + ($ntr - 1)*$pt + 0.65 + 0.4}]
    set nrows [expr {max(2, int(floor($htr/$h_row + 1e-9)))}]
    set hb [expr {max($nrows*$h_row + 1.05, $htr) + 0.24}]
    # (T3)
    set ds [dict get $d sizes]
    set split [expr {$wm*[dict get $ds py]}]
    set strip [expr {[dict get $ds line_area]/8.0}]
    set choice [expr {$strip <= $split ? "strip" : "split"}]
    # (T4)
    set area [expr {$wm*($hm + $hb)}]
    return [dict create p $p wm $wm hm $hm hb $hb area $area choice $choice figs [list \
        [list "MDAC outline W_m x H_m" "[format %.2f $wm]x[format %.2f $hm]" um T1] \
        [list "met3 tracks over the register (ring, clk, p1, p2)" "$ntr" - T2] \
        [list "register rows in the band (two needed: [format %.2f $rowlen] um per row)" "$nrows" - T2] \
        [list "register band height h_band" $hb um T2] \
        [list "delay line split per slice: band W_m x p_y per slice" $split um2 T3] \
        [list "delay line as one strip: line area / 8 per slice" $strip um2 T3] \
        [list "delay line layout chosen (least area)" $choice - T3] \
        [list "tap slice area W_m x (H_m + h_band)" $area um2 T4]]]
}
