# blocks/filter/wsel/wsel.tcl -- the weight selector wsel of the filter top (issue 11).
#
# Why it exists (docs/hand-analysis.md sec. 8.1): the gain-cell memory is the only store of the
# weights.  Memory column t holds tap weight t (w<9t+b> = bit b of tap t, INTERFACE.md), the tap
# slices' 72 flops are a pipeline fed from it: every period wsel puts column `slot` of the
# memory's held outputs on slice 0's nine inputs (q[b] = w[9 slot + b]) and the slices shift on
# the rising edge of rclk (clkgen's az, tick 1, buffered here).  In period m slice k then holds
# column (m - k) mod 8 = the weight of age (m - k) mod 8, which is what the rotating bank asks
# (delay line D0).
#
# Why here (blocks/filter/wsel): wsel is glue of the filter top between two blocks (the memory and
# the slices) and is used nowhere else; like the memory's controller (blocks/gcarray/ctrl) it is
# a folder under the block that places it, not a block of the tool's verbs.
#
# It is digital control logic: RTL written here (verilog), synthesized, placed and routed by the
# installed ORFS (lib/orfs) onto sky130_fd_sc_hd cells (the rules' one kit-cell exception); the
# routed DEF, the gate netlist and the flow stamp are committed in views/.  Sign-off: Magic DRC of
# the DEF read into Magic, LVS by Magic extraction + netgen against the gate netlist on the kit's
# cell SPICE (lvs_netlist), Icarus vectors on the RTL and on the gate netlist.
#
# Entry points:
#   ::wsel::size                 hand analysis W1..W10 (dict; report in build/filter/wsel/size.txt)
#   ::wsel::verilog              the RTL (text)
#   ::wsel::flow_run             ORFS -> views/ (minutes, by hand, not in CI)
#   ::wsel::flow_current         {ok why}: the committed views belong to today's RTL
#   ::wsel::lvs_netlist ?file?   gate netlist as SPICE, subckt wsel, ports as the layout names them
#                                (w[0].. slot[0].. az q[0].. rclk VDD VSS), kit cells by reference;
#                                includes the kit cell subset
#   ::wsel::sim_netlist ?file?   the same in the simulation form (w_0 .. vdd vss) for benches
#   ::wsel::ports                the port list {name dir} (layout names)
#   ::wsel::layout / drc / lvs / vectors / check
package require oddtap::util
package require oddtap::spec
package require oddtap::sizing
package require oddtap::orfs
package require oddtap::magic
package require oddtap::signoff

namespace eval ::wsel {
    variable here [file dirname [file normalize [info script]]]
    variable ntap 8           ;# taps = memory columns = slots
    variable nbit 9           ;# bits per weight: 8 magnitude + sign (memory rows)
}
if {[info commands ::tapslice::size] eq ""} { source [file join [util::root] blocks tapslice size.tcl] }
if {[info commands ::gcarray::ctrl::seq::table] eq ""} {
    namespace eval ::gcarray::ctrl {}
    source [file join [util::root] blocks gcarray ctrl seq.tcl]
}

proc ::wsel::dir {args} { return [util::build filter wsel {*}$args] }
proc ::wsel::views {args} { return [file join $::wsel::here views {*}$args] }

# ---------------------------------------------------------------- hand analysis
#   (W1)  selector: q_b = w_(n_b slot + b), b = 0..n_b-1: per bit an n_t:1 multiplexer; with the
#         kit's cells two mux4 and one mux2 per bit: A_sel = n_b (2 A_mux4 + A_mux2), mux4_2 (the
#         smallest kit mux4).  The RTL instances them (the flow's own mapping of the same function,
#         a one-hot decode into nand gates with buffered selects, took 887 um2 against 507)
#   (W2)  load of rclk: C_L = n_t n_b C_CLK (the slices' flops, kit Liberty) + (L_slices + L_route)
#         c'_m3; c'_m3 of a 0.3 um met3 track between neighbours 0.35 um away (the slices' track
#         pitch 0.65 um) from the kit's extraction figures (sky130A.tech): area 12.37 aF/um2,
#         fringe 40.99 aF/um per edge, sidewall 74.0 aF/um at 0.40 um (scaled 0.40/s)
#   (W3)  rclk driver: two kit clock inverters (non-inverting; inverters, which the flow's buffer
#         removal keeps); the last the smallest clkinv_N with stage effort f_2 = C_L / C_A,N <=
#         f_max, the first the smallest clkinv_M with f_1 = C_A,N / C_A,M <= f_max; f_max = 8
#         keeps each edge within two fan-out-4 edges of the kit's inverter (clkgen E3)
#   (W4)  delay az -> rclk: t = tau ((p + f_1) + (p + f_2)), tau = t_FO4 / (p + 4), p = 1, t_FO4
#         the slowest corner's fan-out-4 delay of the kit's inverter at 1.2 V (clkgen E3)
#   (W5)  slot: select bit i loads n_b mux4 S0 (i = 0) or S1 (i = 1) pins, or n_b mux2 S pins
#         (i = 2); clkgen's slot flops drive the line across the bar; wsel takes each through a
#         pair of kit clock inverters sized as W3 (the line sees one clkinv_1):
#         t_slot = tau (p + C_line / C_A,inv1) + the pair + the selector (two mux levels, ~ 2 t_FO4
#         each) must end before rclk rises (one tick after slot changes)
#   (W6)  load a weight output w<9t+b> sees: the selector pin's gate (Liberty) + the fan-out
#         wire (L_fan c'_m3) against INTERFACE.md's C_out,min (about 5 fF for < 0.2 V droop)
#   (W7)  area of the chosen weight path: A_wsel + n_t n_b A_dfxtp; per weight bit / (n_t n_b)
#   (W8)  (a) the closed ring loaded once: n_t n_b A_dfxtp + n_b A_mux2, the memory redundant
#   (W9)  (b) a latch per bit loaded by row reads: n_t n_b A_dlxtp + a rotator n_t log2(n_t) A_mux2
#         + n_b row enables; time n_b t_row in the window, and the sequencer's worst wait
#         (2 S + 6) T_c before a read is granted
#   (W10) (c) the memory's outputs straight to the MDACs: an n_t:1 selection per bit per MDAC,
#         n_t A_sel, no flops
proc ::wsel::params {{over {}}} {
    return [dict merge [dict create f_max 8.0 p_inv 1.0 w_trk 0.30 s_trk 0.35 \
        ca_m3 12.37e-18 cf_m3 40.99e-18 cs_m3 74.0e-18 s_ref 0.40 \
        l_route 190e-6 l_slot 450e-6 l_fan 12e-6 c_out_min 5e-15 t_row 17e-9 t_win 300e-9 \
        t_tick 20e-9] $over]
}
# l_route: the rclk line from wsel to slice 7's right edge in the floor plan (sec. 8.2: across the
# amplifier's width, 120 um, and the gap column, down the right column, ~60 um); l_slot: clkgen
# (left column) to wsel (right column) along the bar; l_fan: the fan-out from the memory's pins.

# Two kit clock inverters (W3) for a load C: {n1 n2 f1 f2}, clkinv_n2 the smallest with C/C_A <= f_max,
# clkinv_n1 the smallest with C_A,n2 / C_A,n1 <= f_max.
proc ::wsel::chain {c fmax} {
    set sizes {1 2 4 8 16}
    set ca {apply {{n} { dict get [orfs::pin_caps sky130_fd_sc_hd__clkinv_$n] A }}}
    set n2 ""
    foreach n $sizes { if {$c/[{*}$ca $n] <= $fmax} { set n2 $n; break } }
    if {$n2 eq ""} { util::fail "wsel: no kit clock inverter drives [format %.0f [expr {$c*1e15}]] fF within f_max" }
    set n1 ""
    foreach n $sizes { if {[{*}$ca $n2]/[{*}$ca $n] <= $fmax} { set n1 $n; break } }
    return [list $n1 $n2 [expr {[{*}$ca $n2]/[{*}$ca $n1]}] [expr {$c/[{*}$ca $n2]}]]
}

proc ::wsel::size {{over {}}} {
    variable ntap; variable nbit
    set p [params $over]
    dict with p {}
    set kit {apply {{c} { return sky130_fd_sc_hd__$c }}}
    set A {apply {{c} { orfs::cell_area sky130_fd_sc_hd__$c }}}
    set Cp {apply {{c pin} { dict get [orfs::pin_caps sky130_fd_sc_hd__$c] $pin }}}
    # (W1)
    set a_mux4 [{*}$A mux4_2]; set a_mux2 [{*}$A mux2_1]
    set a_sel [expr {$nbit*(2*$a_mux4 + $a_mux2)}]
    # (W2)
    set ts [tapslice::size]
    set l_sl [expr {$ntap*[dict get $ts wm]*1e-6}]
    set cm3 [expr {$ca_m3*$w_trk + 2*$cf_m3 + 2*$cs_m3*$s_ref/$s_trk}]   ;# F per um
    set c_ff [expr {$ntap*$nbit*[{*}$Cp dfxtp_1 CLK]}]
    set c_trk [expr {($l_sl + $l_route)*1e6*$cm3}]
    set cl [expr {$c_ff + $c_trk}]
    # (W3)
    lassign [chain $cl $f_max] n1 n2 f1 f2
    # (W4) the slowest corner's FO4 delay (clkgen's characterization; tclsh runs it once)
    if {[info commands ::clkgen::blk::sizes] eq ""} { source [file join [util::root] blocks clkgen block.tcl] }
    set h [::clkgen::blk::sizes hand]
    set tfo4 [dict get $h tinvmax]
    set tau [expr {$tfo4/($p_inv + 4)}]
    set t_rclk [expr {$tau*(($p_inv + $f1) + ($p_inv + $f2))}]
    # (W5) the select lines: each through a pair sized as W3 for its load
    set sl {}
    foreach i {0 1 2} pin {S0 S1 S} cell {mux4_2 mux4_2 mux2_1} n {2 2 1} {
        set c [expr {$n*$nbit*[{*}$Cp $cell $pin]}]
        lappend sl [list $c {*}[chain $c $f_max]]
    }
    set c_inv [{*}$Cp clkinv_[lindex $sl 0 1] A]
    set c_sline [expr {$l_slot*1e6*$cm3 + $c_inv}]
    set t_sline [expr {$tau*($p_inv + $c_sline/[{*}$Cp inv_1 A])}]
    set t_pair 0
    foreach x $sl { lassign $x c a b g1 g2; set t_pair [expr {max($t_pair, $tau*(2*$p_inv + $g1 + $g2))}] }
    set t_sel [expr {$t_sline + $t_pair + 2*2*$tfo4}]
    # (W6) the selector's data pin (the largest of mux4's) + the fan-out wire
    set c_pin 0
    foreach pn {A0 A1 A2 A3} { set c_pin [expr {max($c_pin, [{*}$Cp mux4_2 $pn])}] }
    set c_w [expr {$c_pin + $l_fan*1e6*$cm3}]
    # (W7..W10)
    set a_ff [{*}$A dfxtp_1]; set a_lat [{*}$A dlxtp_1]; set a_and [{*}$A and2_1]
    set a_drv [expr {[{*}$A clkinv_$n1] + [{*}$A clkinv_$n2]}]
    foreach x $sl { set a_drv [expr {$a_drv + [{*}$A clkinv_[lindex $x 1]] + [{*}$A clkinv_[lindex $x 2]]}] }
    set a_wsel [expr {$a_sel + $a_drv}]
    set nw [expr {$ntap*$nbit}]
    set a_path [expr {$a_wsel + $nw*$a_ff}]
    set a_ring [expr {$nw*$a_ff + $nbit*$a_mux2}]
    set lg 0; while {(1 << $lg) < $ntap} { incr lg }
    set a_latch [expr {$nw*$a_lat + $ntap*$lg*$a_mux2 + $nbit*$a_and}]
    set sp [gcarray::ctrl::seq::params]
    set tb [gcarray::ctrl::seq::table $sp]
    set t_wait [expr {(2*[dict get $tb S] + 6)*[dict get $sp t_c]}]
    set t_reads [expr {$nbit*$t_row}]
    set a_direct [expr {$ntap*$a_sel}]
    set r [dict create p $p sel_drv [lmap x $sl {lrange $x 1 2}] a_sel $a_sel a_mux4 $a_mux4 a_mux2 $a_mux2 cm3 $cm3 c_ff $c_ff c_trk $c_trk cl $cl \
        n1 $n1 n2 $n2 f1 $f1 f2 $f2 tfo4 $tfo4 tau $tau t_rclk $t_rclk c_sline $c_sline t_sline $t_sline t_sel $t_sel \
        c_pin $c_pin c_w $c_w a_ff $a_ff a_lat $a_lat a_wsel $a_wsel a_path $a_path a_ring $a_ring a_latch $a_latch \
        a_direct $a_direct t_wait $t_wait t_reads $t_reads nw $nw \
        bit_path [expr {$a_path/$nw}] bit_ring [expr {$a_ring/$nw}] bit_latch [expr {$a_latch/$nw}] bit_direct [expr {$a_direct/$nw}]]
    dict set r figs [list \
        [list "selector cells: n_b (2 A_mux4 + A_mux2), mux4_2 [format %.2f $a_mux4], mux2_1 [format %.2f $a_mux2] um2" $a_sel um2 W1] \
        [list "met3 track capacitance c'_m3 (0.3 um, neighbours 0.35 um away)" [expr {$cm3*1e18}] aF/um W2] \
        [list "rclk load: 72 flop clocks [format %.0f [expr {$c_ff*1e15}]] fF + track [format %.0f [expr {($l_sl + $l_route)*1e6}]] um" [expr {$cl*1e15}] fF W2] \
        [list "rclk driver: clkinv_$n1 -> clkinv_$n2 (f_1 [format %.1f $f1], f_2 [format %.1f $f2] <= $f_max)" $n2 - W3] \
        [list "az -> rclk delay at the slowest corner (t_FO4 [format %.2f [expr {$tfo4*1e9}]] ns)" [expr {$t_rclk*1e9}] ns W4] \
        [list "select pairs (S0, S1, S): [join [lmap x $sl {format "clkinv_%d->clkinv_%d (%.0f fF)" [lindex $x 1] [lindex $x 2] [expr {[lindex $x 0]*1e15}]}] {, }]" [llength $sl] - W5] \
        [list "slot line [format %.0f [expr {$c_sline*1e15}]] fF; slot change -> q settled" [expr {$t_sel*1e9}] ns W5] \
        [list "  against one tick (slot changes at tick 0, rclk rises at tick 1)" [expr {$t_tick*1e9}] ns W5] \
        [list "load on a weight output: selector pin [format %.2f [expr {$c_pin*1e15}]] fF + fan-out wire" [expr {$c_w*1e15}] fF W6] \
        [list "  INTERFACE.md C_out,min (the droop needs at least this much)" [expr {$c_out_min*1e15}] fF W6] \
        [list "wsel cells (selector + inverter pairs)" $a_wsel um2 W7] \
        [list "chosen path: wsel + 72 flops" $a_path um2 W7] \
        [list "  per weight bit" [expr {$a_path/$nw}] um2 W7] \
        [list "(a) closed ring loaded once (memory redundant): 72 flops + 9 mux2" $a_ring um2 W8] \
        [list "(b) latch per bit + rotator + row enables" $a_latch um2 W9] \
        [list "  (b) 9 row reads [format %.0f [expr {$t_reads*1e9}]] ns, sequencer's worst wait" [expr {$t_wait*1e9}] ns W9] \
        [list "  (b) against the read window" [expr {$t_win*1e9}] ns W9] \
        [list "(c) memory straight to the MDACs: 8 selectors, no flops" $a_direct um2 W10] \
        [list "a latch per bit alone (dlxtp_1)" $a_lat um2 W10]]
    return $r
}
proc ::wsel::report {} {
    set r [size]
    set o [sizing::report wsel $r]
    util::spit [dir size.txt] $o
    return $o
}

# ---------------------------------------------------------------- RTL
proc ::wsel::ports {} {
    variable ntap; variable nbit
    set p {}
    for {set i 0} {$i < $ntap*$nbit} {incr i} { lappend p [list "w\[$i\]" in] }
    for {set i 0} {$i < 3} {incr i} { lappend p [list "slot\[$i\]" in] }
    lappend p {az in}
    for {set i 0} {$i < $nbit} {incr i} { lappend p [list "q\[$i\]" out] }
    lappend p {rclk out}
    return $p
}

# The inverter pairs the RTL instances (W3, W5): dict rclk {n1 n2} sel {{n1 n2} x3}
proc ::wsel::drivers {} {
    set f [dir drivers.tcl]
    if {![file exists $f]} {
        set r [size]
        util::spit $f [list set d [dict create rclk [list [dict get $r n1] [dict get $r n2]] sel [dict get $r sel_drv]]]\n
    }
    set d {}
    source $f
    return $d
}

proc ::wsel::verilog {{drv ""}} {
    variable ntap; variable nbit
    if {$drv eq ""} { set drv [drivers] }
    lassign [dict get $drv rclk] n1 n2
    set nw [expr {$ntap*$nbit}]
    if {$ntap != 8} { util::fail "wsel: the selector is drawn for 8 taps (two mux4 and a mux2 per bit)" }
    set o "// wsel: the weight selector of the filter top (generated by blocks/filter/wsel/wsel.tcl).\n"
    append o "// q = column `slot` of the memory's held weight outputs, q\[b\] = w\[$nbit*slot + b\] (W1: two kit mux4\n"
    append o "// and a mux2 per bit, instanced); rclk = az through two kit clock inverters (W3), the slices' shift clock.\n"
    append o "module wsel (\n  input  wire \[[expr {$nw-1}]:0\] w,\n  input  wire \[2:0\] slot,\n  input  wire az,\n"
    append o "  output wire \[[expr {$nbit-1}]:0\] q,\n  output wire rclk);\n"
    append o "  // each select line (from clkgen, across the bar) through a pair of kit clock inverters (W5)\n"
    append o "  wire \[2:0\] sn, s;\n  wire azn;\n"
    set cells [list 1 $n1 $n2]
    foreach i {0 1 2} pr [dict get $drv sel] {
        lassign $pr a b
        lappend cells $a $b
        append o "  sky130_fd_sc_hd__clkinv_$a ui_s$i (.A(slot\[$i\]), .Y(sn\[$i\]));\n"
        append o "  sky130_fd_sc_hd__clkinv_$b ub_s$i (.A(sn\[$i\]), .Y(s\[$i\]));\n"
    }
    append o "  sky130_fd_sc_hd__clkinv_$n1 ub_rclk0 (.A(az), .Y(azn));\n"
    append o "  sky130_fd_sc_hd__clkinv_$n2 ub_rclk1 (.A(azn), .Y(rclk));\n"
    append o "  wire \[[expr {$nbit-1}]:0\] lo, hi;\n"
    for {set b 0} {$b < $nbit} {incr b} {
        set a [lmap t {0 1 2 3 4 5 6 7} {expr {$nbit*$t + $b}}]
        append o "  sky130_fd_sc_hd__mux4_2 um_lo$b (.A0(w\[[lindex $a 0]\]), .A1(w\[[lindex $a 1]\]), .A2(w\[[lindex $a 2]\]), .A3(w\[[lindex $a 3]\]), .S0(s\[0\]), .S1(s\[1\]), .X(lo\[$b\]));\n"
        append o "  sky130_fd_sc_hd__mux4_2 um_hi$b (.A0(w\[[lindex $a 4]\]), .A1(w\[[lindex $a 5]\]), .A2(w\[[lindex $a 6]\]), .A3(w\[[lindex $a 7]\]), .S0(s\[0\]), .S1(s\[1\]), .X(hi\[$b\]));\n"
        append o "  sky130_fd_sc_hd__mux2_1 um_q$b (.A0(lo\[$b\]), .A1(hi\[$b\]), .S(s\[2\]), .X(q\[$b\]));\n"
    }
    append o "endmodule\n"
    append o "`ifndef SYNTHESIS\n// simulation models of the kit cells (synthesis keeps the instances as the cells themselves)\n"
    foreach n [lsort -unique -integer $cells] {
        append o "module sky130_fd_sc_hd__clkinv_$n (input wire A, output wire Y);\n  assign Y = ~A;\nendmodule\n"
    }
    append o "module sky130_fd_sc_hd__mux4_2 (input wire A0, A1, A2, A3, S0, S1, output wire X);\n  assign X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0);\nendmodule\n"
    append o "module sky130_fd_sc_hd__mux2_1 (input wire A0, A1, S, output wire X);\n  assign X = S ? A1 : A0;\nendmodule\n"
    append o "`endif\n"
    return $o
}

# Icarus testbench: every slot with random weight words (fixed seed), q against w[9 slot + b];
# rclk follows az.  Prints "VECTORS OK" or the errors.
proc ::wsel::testbench {} {
    variable ntap; variable nbit
    set nw [expr {$ntap*$nbit}]
    set t "`timescale 1ns/1ps\nmodule tb;\n  reg \[[expr {$nw-1}]:0\] w;\n  reg \[2:0\] slot;\n  reg az;\n"
    append t "  wire \[[expr {$nbit-1}]:0\] q;\n  wire rclk;\n  integer errs = 0, k, n, b, seed = 11;\n"
    append t "  wsel dut(.w(w), .slot(slot), .az(az), .q(q), .rclk(rclk));\n"
    append t "  initial begin\n    for (n = 0; n < 40; n = n + 1) begin\n"
    append t "      for (k = 0; k < $nw; k = k + 1) w\[k\] = \$random(seed);\n"
    append t "      for (k = 0; k < $ntap; k = k + 1) begin\n        slot = k; az = k % 2; #10;\n"
    append t "        for (b = 0; b < $nbit; b = b + 1) if (q\[b\] !== w\[$nbit*k + b\]) begin errs = errs + 1; \$display(\"q%0d wrong at slot %0d\", b, k); end\n"
    append t "        if (rclk !== az) begin errs = errs + 1; \$display(\"rclk wrong\"); end\n"
    append t "      end\n    end\n"
    append t "    if (errs == 0) \$display(\"VECTORS OK\"); else \$display(\"VECTORS FAILED %0d\", errs);\n    \$finish;\n  end\nendmodule\n"
    return $t
}

# Vectors on the RTL and on the committed gate netlist (the kit's cell models).  Returns dict ok report.
proc ::wsel::vectors {} {
    util::need_tool iverilog
    set d [dir vectors]
    file mkdir $d
    set rtl [file join $d wsel.v]
    util::spit $rtl [verilog]
    set tb [file join $d tb.v]
    util::spit $tb [testbench]
    set kv [file join [util::pdk_root] sky130A libs.ref sky130_fd_sc_hd verilog]
    set ok 1; set rep ""
    foreach {what files} [list rtl [list $rtl] gates [list [views wsel_cells.v] [file join $kv primitives.v] [file join $kv sky130_fd_sc_hd.v]]] {
        set vvp [file join $d tb_$what.vvp]
        lassign [util::run [list iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $vvp $tb {*}$files]] c1 l1
        lassign [expr {$c1 == 0 ? [util::run [list vvp -n $vvp]] : [list 1 $l1]}] c2 l2
        set k [expr {$c2 == 0 && [string match "*VECTORS OK*" $l2]}]
        if {!$k} { set ok 0 }
        append rep "wsel vectors ($what: every slot, 40 random weight sets, rclk = az): [expr {$k ? "pass" : "FAIL: [lindex [split [string trim $l2] \n] end]"}]\n"
    }
    util::spit [file join $d report.txt] $rep
    return [dict create ok $ok report $rep]
}

# ---------------------------------------------------------------- flow
# The pin plan (io.tcl, place_pin): on the bottom edge, left to right, the control pins (az,
# slot, q, rclk on met2) and the 72 weight inputs on met2/met3/met4 in the order of the memory's
# pins as the filter top places the memory (mirrored: its tap 7 leftmost), each on the layer of
# the memory pin it faces, so the top's fan-out channel runs every wire on its own layer without a
# via (blocks/filter/toplayout.tcl: ftop::fanout).  Pitch pp (the met2 track pitch, 0.46 um) for
# the weights, 2 pp for the control pins (14 met2 pins on adjacent tracks congested the router).
# The memory's pin of w<9t + b>: column triplet c = 3t + (b mod 3), layer met4 / met3 / met2 for
# b div 3 = 0 / 1 / 2 (blocks/gcarray/core.tcl draws them so).
namespace eval ::wsel { variable geo [dict create pp 0.46 x0 0.92 gap 1.38 h 28.56 margin 1.38 rows 9] }
proc ::wsel::pin_plan {} {
    variable ntap; variable nbit; variable geo
    dict with geo {}
    set pins {}
    set x $x0
    # (az first: the top channels its track leftmost and highest, over the others' ends)
    foreach n [concat az [lmap i {0 1 2} {expr {"slot\[$i\]"}}] [lmap i [lsearch -all [lrepeat $nbit x] x] {expr {"q\[$i\]"}}] rclk] {
        lappend pins [list $n met2 $x]
        set x [expr {$x + 2*$pp}]
    }
    set x [expr {$x - 2*$pp + $gap}]
    set ntr [expr {$ntap*3}]
    for {set c [expr {$ntr - 1}]} {$c >= 0} {incr c -1} {
        set t [expr {$c/3}]; set j [expr {$c % 3}]
        foreach {k lay} {0 met4 1 met3 2 met2} {
            lappend pins [list "w\[[expr {$nbit*$t + 3*$k + $j}]\]" $lay $x]
            set x [expr {$x + $pp}]
        }
    }
    set w [expr {$pp*ceil(($x - $pp + $x0)/$pp - 1e-9)}]
    return [dict create pins $pins w $w h $h]
}

proc ::wsel::flow_config {dir rtl} {
    variable geo
    set pl [pin_plan]
    set w [dict get $pl w]; set h [dict get $pl h]; set m [dict get $geo margin]
    # the die and core of the pin plan; no clock tree (combinational; rclk is driven by the two
    # inverters of W3); routing up to met4 (the weight pins on met4 are reached on it)
    set ex [list ABC_AREA 1 DIE_AREA "0 0 $w $h" CORE_AREA "$m 2.72 [expr {$w - $m}] [expr {2.72*(1 + [dict get $geo rows])}]" \
        PLACE_DENSITY 0.70 PDN_TCL DIR/pdn.tcl DONT_BUFFER_PORTS 1 MAX_ROUTING_LAYER met4 ROUTING_LAYER_ADJUSTMENT 0.10 GLOBAL_ROUTE_ARGS "-congestion_iterations 50 -allow_congestion -verbose" \
        CELL_PAD_IN_SITES_GLOBAL_PLACEMENT 1 CELL_PAD_IN_SITES_DETAIL_PLACEMENT 1 \
        HOLD_SLACK_MARGIN -1000 SETUP_SLACK_MARGIN -1000 SKIP_CTS_REPAIR_TIMING 1 \
        SKIP_INCREMENTAL_REPAIR 1 SKIP_LAST_GASP 1 TNS_END_PERCENT 0 IO_CONSTRAINTS DIR/io.tcl]
    set sdc "current_design wsel\ncreate_clock -name vclk -period 20\n"
    append sdc "set_input_delay 4 -clock vclk \[all_inputs\]\nset_output_delay 4 -clock vclk \[all_outputs\]\n"
    set io ""
    foreach p [dict get $pl pins] {
        lassign $p n lay x
        set pw [expr {$lay eq "met2" ? 0.14 : 0.30}]
        append io "place_pin -pin_name {$n} -layer $lay -location {[format %.3f $x] 0.3} -pin_size {$pw 0.6}\n"
    }
    # power: met4 straps stopping at the core's edge (the weight pins on met4 lie below them), a VDD
    # and a VSS strap over the control pins at the left end (the top reaches them there, beside
    # the weight fan-out), then pairs every 13.6 um
    orfs::write_config $dir wsel $rtl $ex $sdc $io [list 0 "-width {1.6} -spacing {1.0} -pitch {13.6} -offset {1.2}"]
}

proc ::wsel::flow_run {} {
    orfs::flow_home
    set d [dir flow]
    file delete -force $d
    file mkdir $d
    set rtl [file join $d wsel.v]
    set rtltext [verilog]
    util::spit $rtl $rtltext
    flow_config $d $rtl
    return [orfs::run filter wsel $d [views] $rtltext]
}
proc ::wsel::flow_current {} {
    return [orfs::current [views] wsel [verilog] "rerun ::wsel::flow_run"]
}

# ---------------------------------------------------------------- netlists
# The gate netlist as SPICE (LVS form: the DEF's names, VDD VSS), with the kit cells it uses.
proc ::wsel::lvs_netlist {{out ""}} {
    lassign [flow_current] ok why
    if {!$ok} { util::fail "wsel: $why" }
    if {$out eq ""} { set out [dir netlist wsel_lvs.spice] }
    set insts [orfs::parse_v [views wsel_cells.v]]
    set sub [orfs::kit_subset [lmap i $insts {lindex $i 0}] [file join [file dirname $out] wsel_kit.spice]]
    return [orfs::gate_spice [views wsel_cells.v] wsel [lmap p [ports] {lindex $p 0}] $out lvs $sub]
}
# The simulation form (w_0 .. slot_0 .. q_0 .. vdd vss), kit cells by reference (the bench
# includes the kit's cell SPICE, or the subset file written beside it).
proc ::wsel::sim_netlist {{out ""}} {
    lassign [flow_current] ok why
    if {!$ok} { util::fail "wsel: $why" }
    if {$out eq ""} { set out [dir netlist wsel.spice] }
    set insts [orfs::parse_v [views wsel_cells.v]]
    set sub [orfs::kit_subset [lmap i $insts {lindex $i 0}] [file join [file dirname $out] wsel_kit.spice]]
    return [orfs::gate_spice [views wsel_cells.v] wsel [lmap p [ports] {lindex $p 0}] $out sim $sub]
}

# Every kit cell pin a weight input reaches is a gate (INTERFACE.md: gate loads only); the load
# each weight input sees (the pins' Liberty capacitance).  Returns dict ok cmax report.
proc ::wsel::wload {} {
    variable ntap; variable nbit
    set load [dict create]; set bad {}
    foreach i [orfs::parse_v [views wsel_cells.v]] {
        lassign $i cell name conns
        set caps [orfs::pin_caps $cell]
        set sd [orfs::sd_pins $cell]
        foreach {pin net} $conns {
            set net [string trim $net]
            if {![regexp {^w\[(\d+)\]$} $net]} continue
            if {$pin in $sd} { lappend bad "$net -> $name.$pin (source/drain)" }
            if {[dict exists $caps $pin]} { dict set load $net [expr {[expr {[dict exists $load $net] ? [dict get $load $net] : 0}] + [dict get $caps $pin]}] }
        }
    }
    set cmax 0; set cmin 1
    for {set k 0} {$k < $ntap*$nbit} {incr k} {
        if {![dict exists $load "w\[$k\]"]} { lappend bad "w\[$k\] reaches no cell"; continue }
        set c [dict get $load "w\[$k\]"]
        set cmax [expr {max($cmax, $c)}]; set cmin [expr {min($cmin, $c)}]
    }
    set ok [expr {[llength $bad] == 0}]
    set rep "weight inputs: gate loads only: [expr {$ok ? "yes" : "NO: [join $bad {; }]"}]; pin load [format %.2f [expr {$cmin*1e15}]] .. [format %.2f [expr {$cmax*1e15}]] fF (Liberty)\n"
    return [dict create ok $ok cmax $cmax cmin $cmin report $rep]
}

# ---------------------------------------------------------------- layout and sign-off
# The DEF read into Magic (the kit's cells by reference), saved as wsel.mag; GDS and LEF.
proc ::wsel::magic_read {} {
    return "lef read [orfs::techlef]\ndef read [views wsel.def]\nload wsel\n"
}
proc ::wsel::layout {} {
    lassign [flow_current] ok why
    if {!$ok} { util::fail "wsel: $why" }
    set d [dir layout]
    file delete -force $d
    file mkdir $d
    util::progress filter "wsel" "layout: the ORFS DEF read into Magic"
    set b "cd [file normalize $d]\n[magic_read]"
    append b "lassign \[odt::bbox wsel\] w h\nputs \"RESULT size \$w \$h\"\nload wsel\nsave wsel\nodt::write_gds wsel gds\nodt::write_lef wsel lef\n"
    set r [dict get [magicflow::run filter [file join $d run] $b] results]
    lassign [dict get $r size] w h
    set cells 0.0
    foreach i [orfs::parse_v [views wsel_cells.v]] { set cells [expr {$cells + [orfs::cell_area [lindex $i 0]]}] }
    # the die of the flow (what the top places; the drawn shapes stop short of its top margin)
    lassign [orfs::die [views wsel.def]] w h
    set o [format "wsel %.2f x %.2f um = %.1f um2 (die; its logic cells %.1f um2, utilization %.0f %%)\n" $w $h [expr {$w*$h}] $cells [expr {100*$cells/($w*$h)}]]
    util::spit [file join $d area.txt] $o
    return [dict create w $w h $h area [expr {$w*$h}] cells $cells]
}
proc ::wsel::need_layout {} {
    # (rebuilt after a rerun of the flow: a newer committed DEF)
    set mag [dir layout wsel.mag]
    if {![file exists $mag] || [file mtime [views wsel.def]] > [file mtime $mag]} { layout }
}
# Magic drc(full) of wsel flattened (its cells are the kit's); KLayout on its GDS.
proc ::wsel::drc {} {
    need_layout
    set d [dir layout]
    set b "cd [file normalize $d]\nload wsel\nflatten wsel_flat\nputs \"RESULT n \[odt::drc_full wsel_flat\]\"\nputs \"RESULT why \[odt::drc_why wsel_flat\]\"\nputs \"RESULT bb \[odt::bbox wsel_flat\]\"\n"
    set r [dict get [magicflow::run filter [file join $d drc] $b] results]
    lassign [dict get $r bb] w h
    set n [dict get $r n]
    if {$w*$h < 10} { set n empty }
    set kl [signoff::klayout_drc [file join $d gds wsel.gds] wsel [file join $d drc]]
    set rep "magic wsel (flattened): $n [dict get $r why]\nklayout wsel: $kl\n"
    util::spit [file join $d drc report.txt] $rep
    return [dict create n $n klayout $kl report $rep]
}
# LVS: wsel flattened, extracted, against the gate netlist on the kit's cell SPICE (every
# transistor of every cell compared).
proc ::wsel::lvs {} {
    need_layout
    set d [dir layout]
    set l [file join $d lvs]
    file mkdir $l
    set b "cd [file normalize $d]\nload wsel\nflatten wsel_flat\nodt::extract_lvs wsel_flat [file normalize $l]\n"
    magicflow::run filter $l $b
    util::progress filter "wsel" "lvs: netgen wsel (flattened) vs the gate netlist"
    set r [signoff::lvs::run [file join $l wsel_flat_lvs.spice] wsel_flat [lvs_netlist] wsel [file join $l wsel]]
    set rep "wsel: [expr {[dict get $r clean] ? "clean" : "NOT clean: [join [dict get $r reasons] {; }]"}]\n"
    util::spit [file join $l report.txt] $rep
    return [dict create clean [dict get $r clean] report $rep]
}

# The whole check: views current, vectors, weight loads, layout, DRC, LVS.  Returns dict ok report.
proc ::wsel::check {} {
    set rep [report]
    lassign [flow_current] okv why
    append rep "views: $why\n"
    set v [vectors]; append rep [dict get $v report]
    set wl [wload]; append rep [dict get $wl report]
    set a [layout]; append rep [util::slurp [dir layout area.txt]]
    set dr [drc]; append rep [dict get $dr report]
    set lv [lvs]; append rep [dict get $lv report]
    set ok [expr {$okv && [dict get $v ok] && [dict get $wl ok] && [dict get $dr n] eq "0" && [dict get $dr klayout] eq "0" && [dict get $lv clean]}]
    append rep "wsel: [expr {$ok ? "pass" : "FAIL"}]\n"
    util::spit [dir report.txt] $rep
    return [dict create ok $ok report $rep]
}
