# blocks/gcarray/ctrl/seq.tcl -- the refresh sequencer generator (plain tclsh side).
#
# One phase table, written from the periphery's timing (blocks/gcarray/INTERFACE.md on the gcarray
# branch), gives two independent texts of the same logic:
#   - XSPICE: a gate netlist of d_* code models inside a .subckt whose pins are analog, with
#     adc_bridge / dac_bridge at the edge (what the gcarray benches instance);
#   - Verilog: synthesizable RTL (behavioural always blocks, a counter written as arithmetic, the
#     row decoder as a shift) that OpenROAD-flow-scripts synthesizes onto sky130_fd_sc_hd cells.
# The gate netlist is built here gate by gate; the RTL is written from the same table by a
# different path (Verilog functions and arithmetic), so the Icarus cycle-by-cycle comparison of
# the two (seq_compare) checks the generator, not a copy of itself.
#
# Architecture (docs/hand-analysis.md sec. 6.2):
#   - row cycle = a Johnson (twisted-ring) counter j[n-1:0] of 2n states, state 0 = idle (all 0).
#     Every output is high on one interval [a,b] of states, decoded from two adjacent-in-time bits
#     as J(a-1) & ~J(b) with J(k) = j[k] (k < n) or ~j[k-n]: exactly one bit changes per clock, so
#     no output glitches high (the wordline drivers see no runt pulse).
#   - the timer's tick is asynchronous: two flops (s1, s2) synchronize it; the timer is cleared
#     (tclr) in the cycle's states 2..3, after which tick falls and s2 is low again before idle.
#   - arbitration at idle: an external request (ext_req, ext_we, ext_addr) wins unless the last
#     cycle was also external and a refresh is pending (round robin through the mode flop m), so
#     neither side starves; a running cycle is never interrupted.
#   - row counter rc (0..rows-1) advances when a refresh is granted and the cycle refreshes the new
#     value; external cycles use ext_addr (held by the requester until one clock after ext_ack).
#   - clock gating by OR, the gated clocks idling high: the root gclk = ext_clk | ~en (en = tick
#     | s1 | s2 | ext_req | busy); from it gclk_j = gclk | ~en_j for the Johnson counter (en_j =
#     busy | s2 | ext_req: not during synchronization), gclk_s = gclk | ~en_s for the
#     synchronizer (en_s = tick | s1 | s2) and gclk_b = gclk | ~en_b for the mode and row counter
#     (en_b = idle & request: clocked once per cycle, at the grant).  Nothing toggles
#     between row cycles (a latch-based gate's latch would, every clock) and ext_clk drives one
#     gate.  No glitch reaches a flop: the synchronous terms of the enables (flop outputs, and
#     ext_req, which changes after a rising edge) settle in the clock's high half, where the OR
#     output is high whatever they do; the one asynchronous term, tick, can cut at most one runt
#     rising edge, at which every flop but s1 has D = Q (idle holds) and s1 is the first flop of
#     the two-flop synchronizer.  The derived clocks lag gclk by one OR gate, less than a flop's
#     clock-to-output delay (the hold check is the transistor-level run at ff/-40 C).
# Equations (S-numbers, docs/hand-analysis.md sec. 6.2):
#   (S1) n_s  = ceil((t_s + t_m)/T_c)   cycles from rd rise to sae rise (t_s: read time to sense)
#   (S2) n_wp = ceil((t_wp + t_m)/T_c)  cycles of the write pulse wr
#   (S3) states per row cycle S = 6 + n_s + n_wp, rounded up to even (Johnson counter, n = S/2 bits)
#   (S4) clock period: the least S (energy per row is about S times the energy of one gated clock
#        cycle, whatever T_c), i.e. n_s = n_wp = 1: t_wp + t_m <= T_c <= t_s,max - t_m; within that
#        window the slowest clock, T_c = t_s,max - t_m, for the most timing slack at 1.2 V (where
#        the kit has no Liberty) and the least power in the clock pin
package require oddtap::util

namespace eval ::gcarray::ctrl::seq {
    variable M   ;# module/subckt name
    set M gcseq
}

# ---------------------------------------------------------------- the phase table
# Parameters (times in s): rows, t_c (clock period, 0 = pick by S4), t_s, t_wp, t_m, vdd.
proc ::gcarray::ctrl::seq::params {{over {}}} {
    set p [dict merge [dict create rows 9 t_c 0 t_s 3e-9 t_smax 20e-9 t_wp 10e-9 t_m 0.5e-9 vdd 1.2] $over]
    if {[dict get $p rows] < 2 || [dict get $p rows] > 64} { util::fail "sequencer: rows must be 2..64" }
    if {[dict get $p t_c] == 0} {
        dict set p t_c [expr {[dict get $p t_smax] - [dict get $p t_m]}]                     ;# (S4)
    }
    if {[dict get $p t_c] < [dict get $p t_wp] + [dict get $p t_m] || [dict get $p t_c] > [dict get $p t_smax] - [dict get $p t_m]} {
        util::fail "sequencer: clock period [dict get $p t_c] s outside the read window (S4)"
    }
    return $p
}

# Interval of states of each output (refresh/read cycles; write cycles keep only wr and row).
# Returns dict: n (Johnson bits), S (states), nb (row-counter bits), iv (signal -> {a b}).
proc ::gcarray::ctrl::seq::table {p} {
    set tc [dict get $p t_c]
    set ns  [expr {int(ceil(([dict get $p t_s] + [dict get $p t_m])/$tc - 1e-9))}]       ;# (S1)
    set nwp [expr {int(ceil(([dict get $p t_wp] + [dict get $p t_m])/$tc - 1e-9))}]      ;# (S2)
    set ns [expr {max($ns, 1)}]; set nwp [expr {max($nwp, 1)}]
    set S [expr {6 + $ns + $nwp}]                                                          ;# (S3)
    if {$S % 2} { incr S }
    set n [expr {$S / 2}]
    # state 1: row rises (t0); 2: pre_n rises; 3: rd rises; 3+ns: sae rises; rd falls one state
    # later, pre_n one after that; wr from sae+1 for nwp states; sae falls one state after wr; the
    # row falls one state after sae (the last state, S-1, may be a pad state)
    set sae0 [expr {3 + $ns}]
    set wr0  [expr {$sae0 + 1}]
    set wr1  [expr {$wr0 + $nwp - 1}]
    set iv [dict create \
        row   [list 1 [expr {$S - 1}]] \
        pre_n [list 2 [expr {$sae0 + 1}]] \
        rd    [list 3 $sae0] \
        sae   [list $sae0 [expr {$wr1 + 1}]] \
        wr    [list $wr0 $wr1] \
        tclr  [list 2 3] \
        ack   [list [expr {$S - 1}] [expr {$S - 1}]]]
    dict for {k ab} $iv {
        lassign $ab a b
        if {$k ne "row" && $b - $a + 1 > $n} { util::fail "sequencer: interval of $k ($a..$b) longer than $n states" }
    }
    set nb 1
    while {(1 << $nb) < [dict get $p rows]} { incr nb }
    return [dict create n $n S $S nb $nb ns $ns nwp $nwp iv $iv]
}

# Port list in order: {name dir}.  Analog pin names (the SPICE subckt and the layout).
proc ::gcarray::ctrl::seq::ports {p} {
    set t [table $p]
    set l {{ext_clk in} {ext_rst_n in} {tick in} {ext_req in} {ext_we in}}
    for {set k 0} {$k < [dict get $t nb]} {incr k} { lappend l [list ext_addr<$k> in] }
    for {set b 0} {$b < [dict get $p rows]} {incr b} { lappend l [list row<$b> out] }
    foreach s {pre_n rd sae wr wbsel ext_ack tclr busy} { lappend l [list $s out] }
    return $l
}

# ---------------------------------------------------------------- gate netlist (XSPICE path)
# Gates: {kind out ins}; kinds and, or, nand, nor, xor, inv, buf, dff (ins: d clk reset), dlatch
# (ins: d enable).  Names are digital node names inside the subckt.
proc ::gcarray::ctrl::seq::gates {p} {
    set t [table $p]
    set n [dict get $t n]; set nb [dict get $t nb]; set rows [dict get $p rows]
    set G {}
    # Johnson bit J(k) as a literal: {name inverted}
    set J {apply {{n k} { if {$k < $n} { return [list j$k 0] } else { return [list j[expr {$k - $n}] 1] } }}}
    set lit {apply {{l} { expr {[lindex $l 1] ? "nj[string range [lindex $l 0] 1 end]" : [lindex $l 0]} }}}
    set neg {apply {{l} { list [lindex $l 0] [expr {![lindex $l 1]}] }}}
    lappend G [list inv rst i_rstn]
    for {set k 0} {$k < $n} {incr k} { lappend G [list inv nj$k j$k] }
    # state decode: d_busy = j0 | j(n-1); idle = ~d_busy
    lappend G [list or d_busy [list j0 j[expr {$n-1}]]]
    lappend G [list inv idle d_busy]
    # requests and arbitration
    lappend G [list or anyreq {s2 i_req}]
    lappend G [list nand nge {s2 m}]
    lappend G [list and ge [list i_req nge]]                 ;# grant external (round robin)
    lappend G [list inv nge2 ge]
    lappend G [list and gr [list idle s2 nge2]]                ;# grant refresh: counter advances
    # Johnson next state: j0' = ~j(n-1) & (j0 | s2 | i_req); j(k)' = j(k-1)
    lappend G [list or j0r {j0 anyreq}]
    lappend G [list and j0d [list nj[expr {$n-1}] j0r]]
    # mode: m' = idle ? ge : m
    # mode and row counter change only at a grant: their own gated clock (en_b = idle & request),
    # so they are not clocked through the row cycle; m' = ge (round robin: m = last was external)
    lappend G [list and en_b {idle anyreq}]
    # row counter: rc' = gr ? (rc == rows-1 ? 0 : rc + 1) : rc   (ripple increment)
    set wrapl {}
    for {set k 0} {$k < $nb} {incr k} {
        if {($rows - 1) >> $k & 1} { lappend wrapl rc$k } else { lappend wrapl nrc$k }
        lappend G [list inv nrc$k rc$k]
    }
    set pow2 [expr {(1 << $nb) == $rows}]
    if {!$pow2} {
        lappend G [list and wrap $wrapl]
        lappend G [list inv nwrap wrap]
    }
    for {set k 0} {$k < $nb} {incr k} {
        if {$k == 0} {
            lappend G [list inv sum0 rc0]
            set carry rc0
        } else {
            lappend G [list xor sum$k [list rc$k $carry]]
            if {$k < $nb - 1} { lappend G [list and cy$k [list rc$k $carry]]; set carry cy$k }
        }
        set ina [list gr sum$k]
        if {!$pow2} { lappend ina nwrap }
        lappend G [list and rcn_a$k $ina]
        lappend G [list inv ngr$k gr]
        lappend G [list and rcn_b$k [list ngr$k rc$k]]
        lappend G [list or rcd$k [list rcn_a$k rcn_b$k]]
    }
    # row address: m ? ext_addr : rc; one-hot decode gated by d_busy
    lappend G [list inv nm m]
    for {set k 0} {$k < $nb} {incr k} {
        lappend G [list and ad_a$k [list m ea$k]]
        lappend G [list and ad_b$k [list nm rc$k]]
        lappend G [list or ad$k [list ad_a$k ad_b$k]]
        lappend G [list inv nad$k ad$k]
    }
    for {set b 0} {$b < $rows} {incr b} {
        set ins {d_busy}
        for {set k 0} {$k < $nb} {incr k} { lappend ins [expr {($b >> $k) & 1 ? "ad$k" : "nad$k"}] }
        lappend G [list and row$b $ins]
    }
    # read cycle (refresh or external read): rdc = ~(m & i_we)
    lappend G [list nand rdc {m i_we}]
    # interval outputs J(a-1) & ~J(b)
    set iv [dict get $t iv]
    foreach {sig gate} {pre_n 1 rd 1 sae 1 wr 0 tclr 2 ack 3} {
        lassign [dict get $iv $sig] a b
        set la [{*}$J $n [expr {$a - 1}]]
        set lb [{*}$neg [{*}$J $n $b]]
        set ins [list [{*}$lit $la] [{*}$lit $lb]]
        # an interval J(a-1) & ~J(b) where both literals are the same bit reduces to that bit
        if {[lindex $ins 0] eq [lindex $ins 1]} { set ins [lrange $ins 0 0] }
        switch $gate {
            1 { lappend ins rdc }
            2 { lappend ins nm }
            3 { lappend ins m }
        }
        if {[llength $ins] == 1} { lappend G [list buf o_$sig [lindex $ins 0]] } else { lappend G [list and o_$sig $ins] }
    }
    lappend G [list buf o_wbsel rdc]
    # clock gating by OR (the clocks idle high): gclk = ext_clk | ~en (the root); gclk_j =
    # gclk | ~en_j (Johnson counter), gclk_s = gclk | ~en_s (synchronizer), gclk_b = gclk | ~en_b
    # (mode, row counter)
    lappend G [list nor nen [list i_tick s1 s2 i_req d_busy]]
    lappend G [list or gclk [list i_clk nen]]
    lappend G [list nor nen_s [list i_tick s1 s2]]
    lappend G [list or gclk_s [list gclk nen_s]]
    lappend G [list nor nen_j [list d_busy s2 i_req]]
    lappend G [list or gclk_j [list gclk nen_j]]
    lappend G [list inv nen_b en_b]
    lappend G [list or gclk_b [list gclk nen_b]]
    # flops (async reset)
    lappend G [list dff s1 [list i_tick gclk_s rst]]
    lappend G [list dff s2 [list s1 gclk_s rst]]
    lappend G [list dff j0 [list j0d gclk_j rst]]
    for {set k 1} {$k < $n} {incr k} { lappend G [list dff j$k [list j[expr {$k-1}] gclk_j rst]] }
    lappend G [list dff m [list ge gclk_b rst]]
    for {set k 0} {$k < $nb} {incr k} { lappend G [list dff rc$k [list rcd$k gclk_b rst]] }
    return $G
}

# Digital inputs/outputs of the gate netlist: {port digital-node} pairs.
proc ::gcarray::ctrl::seq::dmap {p} {
    set t [table $p]
    set in {ext_clk i_clk ext_rst_n i_rstn tick i_tick ext_req i_req ext_we i_we}
    for {set k 0} {$k < [dict get $t nb]} {incr k} { lappend in ext_addr<$k> ea$k }
    set out {}
    for {set b 0} {$b < [dict get $p rows]} {incr b} { lappend out row<$b> row$b }
    foreach s {pre_n rd sae wr wbsel tclr} { lappend out $s o_$s }
    lappend out ext_ack o_ack busy d_busy
    return [list $in $out]
}

# SPICE-safe pin name (ngspice takes <>, but keep subckt pins plain): row<3> -> row_3
proc ::gcarray::ctrl::seq::pn {name} { return [string map {< _ > {}} $name] }

# The XSPICE subckt text.  Pins: the ports in order, then vdd vss.  Gate delays (XSPICE default
# 1 ns) are set to 0.1 ns, flops 0.3 ns; the dac_bridge edges are 0.2 ns.
proc ::gcarray::ctrl::seq::xspice {p} {
    variable M
    lassign [dmap $p] in out
    set vdd [dict get $p vdd]
    set pins [lmap x [ports $p] {pn [lindex $x 0]}]
    set o "* $M: refresh sequencer, XSPICE digital models (generated by blocks/gcarray/ctrl/seq.tcl)\n"
    append o "* phases: [table $p]\n"
    append o ".subckt $M [join $pins { }] vdd vss\n"
    append o "a_in \[[join [lmap {a d} $in {pn $a}] { }]\] \[[join [lmap {a d} $in {set d}] { }]\] ${M}_adc\n"
    foreach g [gates $p] {
        lassign $g k out1 ins
        set nm a_$out1
        switch $k {
            and - or - nand - nor - xor {
                if {$k eq "xor"} { append o "$nm \[[join $ins { }]\] $out1 ${M}_xor\n" } \
                else { append o "$nm \[[join $ins { }]\] $out1 ${M}_$k\n" }
            }
            inv { append o "$nm $ins $out1 ${M}_inv\n" }
            buf { append o "$nm $ins $out1 ${M}_buf\n" }
            dff { lassign $ins d c r; append o "$nm $d $c NULL $r $out1 n_$out1 ${M}_dff\n" }
            dlatch { lassign $ins d e; append o "$nm $d $e NULL NULL $out1 n_$out1 ${M}_lat\n" }
            default { util::fail "xspice: unknown gate $k" }
        }
    }
    append o "a_out \[[join [lmap {a d} $out {set d}] { }]\] \[[join [lmap {a d} $out {pn $a}] { }]\] ${M}_dac\n"
    set gd "rise_delay=0.1n fall_delay=0.1n"
    append o ".model ${M}_adc adc_bridge(in_low=[expr {$vdd/2}] in_high=[expr {$vdd/2}] rise_delay=10p fall_delay=10p)\n"
    append o ".model ${M}_dac dac_bridge(out_low=0 out_high=$vdd out_undef=[expr {$vdd/2}] t_rise=0.2n t_fall=0.2n)\n"
    foreach k {and or nand nor xor} { append o ".model ${M}_$k d_${k}($gd)\n" }
    append o ".model ${M}_inv d_inverter(${gd})\n.model ${M}_buf d_buffer(${gd})\n"
    append o ".model ${M}_dff d_dff(clk_delay=0.3n set_delay=0.3n reset_delay=0.3n ic=0)\n"
    append o ".model ${M}_lat d_dlatch(data_delay=0.2n enable_delay=0.2n set_delay=0.2n reset_delay=0.2n ic=0)\n"
    append o ".ends $M\n"
    return $o
}

# ---------------------------------------------------------------- RTL (Verilog path)
proc ::gcarray::ctrl::seq::verilog {p} {
    variable M
    set t [table $p]
    set n [dict get $t n]; set nb [dict get $t nb]; set rows [dict get $p rows]
    set iv [dict get $t iv]
    set o "// $M: refresh sequencer of the gain-cell weight memory (generated by blocks/gcarray/ctrl/seq.tcl).\n"
    append o "// Synthesizable RTL; the same logic as the XSPICE gate netlist $M.cir (compared cycle by cycle).\n"
    append o "// Row cycle: [dict get $t S] states of a Johnson counter (state 0 idle), one state per ext_clk period.\n"
    append o "module $M (\n    input  wire ext_clk, ext_rst_n, tick, ext_req, ext_we,\n"
    append o "    input  wire \[[expr {$nb-1}]:0\] ext_addr,\n    output wire \[[expr {$rows-1}]:0\] row,\n"
    append o "    output wire pre_n, rd, sae, wr, wbsel, ext_ack, tclr, busy);\n"
    append o "    localparam N = $n, ROWS = $rows;\n"
    append o "    // Johnson-counter interval: state s has j\[k\] = 1 for s in \[k+1, k+N\]; J(k) extends the index past N\n"
    append o "    function automatic jb(input \[N-1:0\] j, input integer k);\n"
    append o "        jb = (k < N) ? j\[k\] : ~j\[k-N\];\n    endfunction\n"
    append o "    function automatic win(input \[N-1:0\] j, input integer a, input integer b);\n"
    append o "        win = jb(j, a-1) & ~jb(j, b);\n    endfunction\n"
    append o "    reg \[N-1:0\] j;\n    reg m, s1, s2;\n    reg \[[expr {$nb-1}]:0\] rc;\n"
    append o "    assign busy = j\[0\] | j\[N-1\];\n"
    append o "    wire en = tick | s1 | s2 | ext_req | busy;\n"
    append o "    wire en_b = !busy & (s2 | ext_req);\n"
    append o "    // clock gating by OR with kit cells instanced by reference (synthesis must not restructure\n"
    append o "    // them): the gated clock idles high; see the generator's header for why no glitch passes\n"
    append o "    wire gclk, gclk_s, gclk_j, gclk_b;\n"
    append o "    wire en_s = tick | s1 | s2;\n    wire en_j = busy | s2 | ext_req;\n"
    append o "    sky130_fd_sc_hd__or2_1 cga (.A(ext_clk), .B(!en), .X(gclk));\n"
    append o "    sky130_fd_sc_hd__or2_1 cgj (.A(gclk), .B(!en_j), .X(gclk_j));\n"
    append o "    sky130_fd_sc_hd__or2_1 cgs (.A(gclk), .B(!en_s), .X(gclk_s));\n"
    append o "    sky130_fd_sc_hd__or2_1 cgb (.A(gclk), .B(!en_b), .X(gclk_b));\n"
    append o "    wire grant_ext = ext_req & !(s2 & m);\n"
    append o "    always @(posedge gclk_j or negedge ext_rst_n) begin\n"
    append o "        if (!ext_rst_n) j <= 0;\n"
    append o "        else j <= {j\[N-2:0\], ~j\[N-1\] & (j\[0\] | s2 | ext_req)};\n"
    append o "    end\n"
    append o "    always @(posedge gclk_s or negedge ext_rst_n) begin\n"
    append o "        if (!ext_rst_n) begin\n            s1 <= 1'b0; s2 <= 1'b0;\n        end else begin\n"
    append o "            s1 <= tick;\n            s2 <= s1;\n        end\n    end\n"
    append o "    always @(posedge gclk_b or negedge ext_rst_n) begin\n"
    append o "        if (!ext_rst_n) begin\n            m <= 1'b0; rc <= 0;\n        end else begin\n"
    append o "            m <= grant_ext;\n"
    append o "            if (s2 && !grant_ext) rc <= (rc == ROWS-1) ? 0 : rc + 1'b1;\n"
    append o "        end\n    end\n"
    append o "    wire \[[expr {$nb-1}]:0\] addr = m ? ext_addr : rc;\n"
    append o "    wire rdc = !(m & ext_we);\n"
    append o "    assign row = busy ? ({{[expr {$rows-1}]{1'b0}}, 1'b1} << addr) : {$rows{1'b0}};\n"
    foreach {sig cond} {pre_n "rdc & " rd "rdc & " sae "rdc & " wr "" tclr "!m & " ack "m & "} {
        lassign [dict get $iv $sig] a b
        set name [expr {$sig eq "ack" ? "ext_ack" : $sig}]
        append o "    assign $name = ${cond}win(j, $a, $b);\n"
    }
    append o "    assign wbsel = rdc;\nendmodule\n"
    append o "`ifndef SYNTHESIS\n// simulation model of the kit cell (synthesis keeps the instance as the cell itself)\n"
    append o "module sky130_fd_sc_hd__or2_1 (input wire A, input wire B, output wire X);\n    assign X = A | B;\nendmodule\n`endif\n"
    return $o
}

# ---------------------------------------------------------------- the XSPICE netlist as Verilog
# A mechanical translation of the XSPICE subckt text (parsed back, not the gate list), so the
# Icarus run checks exactly the text ngspice simulates.
proc ::gcarray::ctrl::seq::xspice_to_verilog {cir p} {
    variable M
    set mod ${M}_x
    set lines [split $cir \n]
    set models [dict create]
    foreach l $lines {
        if {[regexp {^\.model\s+(\S+)\s+(\w+)} $l -> nm kind]} { dict set models $nm $kind }
    }
    set t [table $p]
    set nb [dict get $t nb]; set rows [dict get $p rows]
    set body ""; set nets {}; set rs {}
    set inmap {}; set outmap {}
    foreach l $lines {
        if {![regexp {^a} $l]} continue
        # a_name [ins] out model  |  a_name in out model  |  dff/latch positional
        set toks [regexp -all -inline {\[[^\]]*\]|\S+} $l]
        set model [lindex $toks end]
        set kind [dict get $models $model]
        set args [lrange $toks 1 end-1]
        set vec {apply {{x} { string trim $x {[]} }}}
        switch $kind {
            adc_bridge {
                lassign $args a d
                foreach ai [{*}$vec $a] di [{*}$vec $d] { lappend inmap $ai $di; lappend nets $di }
            }
            dac_bridge {
                lassign $args d a
                foreach di [{*}$vec $d] ai [{*}$vec $a] { lappend outmap $ai $di }
            }
            d_and - d_or - d_nand - d_nor - d_xor {
                lassign $args ins out
                set op [dict get {d_and & d_or | d_nand & d_nor | d_xor ^} $kind]
                set e [join [{*}$vec $ins] " $op "]
                if {$kind in {d_nand d_nor}} { set e "~($e)" }
                append body "    assign $out = $e;\n"; lappend nets $out
            }
            d_inverter { lassign $args a y; append body "    assign $y = ~$a;\n"; lappend nets $y }
            d_buffer   { lassign $args a y; append body "    assign $y = $a;\n"; lappend nets $y }
            d_dff {
                lassign $args d c s r q nq
                lappend rs $q
                append body "    always @(posedge $c or posedge $r) if ($r) $q <= 1'b0; else $q <= $d;\n"
            }
            d_dlatch {
                lassign $args d e s r q nq
                lappend rs $q
                append body "    always @($d or $e) if ($e) $q <= $d;\n"
            }
            default { util::fail "xspice_to_verilog: model kind $kind" }
        }
    }
    set o "// ${mod}: Verilog transcription of the XSPICE netlist (generated; for the Icarus comparison only)\n"
    append o "module $mod (\n    input  wire ext_clk, ext_rst_n, tick, ext_req, ext_we,\n"
    append o "    input  wire \[[expr {$nb-1}]:0\] ext_addr,\n    output wire \[[expr {$rows-1}]:0\] row,\n"
    append o "    output wire pre_n, rd, sae, wr, wbsel, ext_ack, tclr, busy);\n"
    set decl {}
    foreach x [lsort -unique $nets] { lappend decl $x }
    # every net not a reg is a wire
    foreach x $rs { append o "    reg $x;\n" }
    foreach x $decl { if {$x ni $rs} { append o "    wire $x;\n" } }
    foreach {a d} $inmap {
        set v [expr {[regexp {^ext_addr_(\d+)$} $a -> k] ? "ext_addr\[$k\]" : $a}]
        append o "    assign $d = $v;\n"
    }
    append o $body
    foreach {a d} $outmap {
        set v [expr {[regexp {^row_(\d+)$} $a -> k] ? "row\[$k\]" : $a}]
        append o "    assign $v = $d;\n"
    }
    append o "endmodule\n"
    return $o
}

# ---------------------------------------------------------------- stimulus and comparison
# A fixed-seed schedule on the clock grid: timer ticks (asynchronous: they rise 0.37 T_c after a
# clock edge and fall 2 ns after tclr rises, like the timer) and external requests (held until
# one clock after ext_ack), with collisions.  Returns the Icarus testbench that drives one or two
# DUT modules from the same reactive stimulus and logs inputs (every quarter clock) and outputs
# (every clock, 1 ns before the rising edge).
proc ::gcarray::ctrl::seq::testbench {p mods ncyc seed {st {}}} {
    # st: stimulus knobs: req (external requests per 16 idle clocks), tmin/trnd (clocks between ticks)
    set st [dict merge [dict create req 2 tmin 20 trnd 31] $st]
    set t [table $p]
    set nb [dict get $t nb]; set rows [dict get $p rows]
    set tc [expr {[dict get $p t_c]*1e9}]
    set o "`timescale 1ps/1ps\nmodule tb;\n"
    append o "    localparam real TC = [format %.1f [expr {$tc*1000}]];\n"
    append o "    reg ext_clk = 0, ext_rst_n = 0, tick = 0, ext_req = 0, ext_we = 0;\n    reg \[[expr {$nb-1}]:0\] ext_addr = 0;\n"
    set k 0
    foreach m $mods {
        append o "    wire \[[expr {$rows-1}]:0\] row$k;\n    wire pre_n$k, rd$k, sae$k, wr$k, wbsel$k, ack$k, tclr$k, busy$k;\n"
        append o "    $m dut$k (.ext_clk(ext_clk), .ext_rst_n(ext_rst_n), .tick(tick), .ext_req(ext_req), .ext_we(ext_we), .ext_addr(ext_addr),\n"
        append o "        .row(row$k), .pre_n(pre_n$k), .rd(rd$k), .sae(sae$k), .wr(wr$k), .wbsel(wbsel$k), .ext_ack(ack$k), .tclr(tclr$k), .busy(busy$k));\n"
        incr k
    }
    append o "    always #(TC/2) ext_clk = ~ext_clk;\n"
    append o "    integer cyc = 0, errs = 0, seed = $seed, r, f, fi, hold = 0, tgap = 0;\n    integer lastref = -1, nref = 0, ntick = 0, next = 0, ri, rr;\n"
    append o "    // the timer stand-in: tick falls 2 ns after tclr\n"
    append o "    always @(posedge tclr0) #2000 tick = 0;\n"
    append o "    initial begin\n        f = \$fopen(\"outputs.txt\"); fi = \$fopen(\"inputs.txt\");\n"
    append o "        #(TC*2.25) ext_rst_n = 1;\n    end\n"
    append o "    // every input change with its time (the ngspice and transistor runs replay it; ext_clk is a PULSE there)\n"
    append o "    always @(ext_rst_n or tick or ext_req or ext_we or ext_addr) \$fdisplay(fi, \"%0d %b %b %b %b %b\", \$time, ext_rst_n, tick, ext_req, ext_we, ext_addr);\n"
    append o "    always @(posedge ext_clk) begin\n        cyc = cyc + 1;\n"
    append o "        // requester: drops ext_req when it sees ext_ack, holds we/addr one clock longer\n"
    append o "        if (hold == 2) hold = 0;\n"
    append o "        else if (hold == 1 && ack0) begin hold = 2; #(TC/4) ext_req = 0; end\n"
    append o "        else if (hold == 0 && cyc > 4) begin\n"
    append o "            r = \$random(seed);\n"
    append o "            if ((r & 15) < [dict get $st req]) begin #(TC/4) ext_req = 1; ext_we = (r >> 4) & 1; ext_addr = ((r >> 5) & 255) % $rows; hold = 1; end\n"
    append o "        end\n"
    append o "        // timer: a tick every 20..50 clocks while none is pending, 0.37 clock after the edge\n"
    append o "        if (!tick && cyc > 4) begin\n            tgap = tgap + 1;\n"
    append o "            if (tgap > [dict get $st tmin] + ((\$random(seed) & [dict get $st trnd]))) begin tgap = 0; fork #(TC*0.37) tick = 1; join_none end\n        end\n"
    append o "        if (cyc == $ncyc) begin\n            \$display(\"COUNTS ticks %0d refreshes %0d external %0d\", ntick, nref, next);\n            \$display(\"DONE %0d cycles, %0d mismatches\", cyc, errs);\n            \$fclose(f); \$fclose(fi); \$finish;\n        end\n    end\n"
    append o "    // outputs 1 ns before each rising edge\n"
    append o "    always @(posedge ext_clk) begin\n        #(TC - 1000);\n"
    append o "        \$fdisplay(f, \"%0d %0d %b %b %b %b %b %b %b %b %b\", cyc, \$time, row0, pre_n0, rd0, sae0, wr0, wbsel0, ack0, tclr0, busy0);\n"
    if {[llength $mods] > 1} {
        append o "        if ({row0, pre_n0, rd0, sae0, wr0, wbsel0, ack0, tclr0, busy0} !== {row1, pre_n1, rd1, sae1, wr1, wbsel1, ack1, tclr1, busy1}) begin\n"
        append o "            errs = errs + 1;\n"
        append o "            if (errs < 10) \$display(\"MISMATCH cycle %0d: %b %b%b%b%b%b%b%b%b vs %b %b%b%b%b%b%b%b%b\", cyc, row0, pre_n0, rd0, sae0, wr0, wbsel0, ack0, tclr0, busy0, row1, pre_n1, rd1, sae1, wr1, wbsel1, ack1, tclr1, busy1);\n"
        append o "        end\n"
    }
    append o "    end\n"
    # protocol checks on the first DUT (the periphery's rules), so a wrong phase table fails
    append o "    // the periphery's rules (INTERFACE.md): one-hot row, nothing active outside a row cycle\n"
    append o "    always @(posedge ext_clk) begin #(TC - 1000);\n"
    append o "        if ((row0 & (row0 - 1)) != 0) begin errs = errs + 1; \$display(\"RULE cycle %0d: row not one-hot %b\", cyc, row0); end\n"
    append o "        if (row0 == 0 && (pre_n0 | rd0 | sae0 | wr0)) begin errs = errs + 1; \$display(\"RULE cycle %0d: control active without a row\", cyc); end\n"
    append o "        if (wr0 && rd0) begin errs = errs + 1; \$display(\"RULE cycle %0d: rd and wr together\", cyc); end\n"
    append o "    end\n"
    append o "    // refreshes visit the rows in order, one per tick; count ticks, refreshes and external cycles\n"
    append o "    always @(posedge tick) ntick = ntick + 1;\n"
    append o "    always @(posedge ack0) next = next + 1;\n"
    append o "    always @(posedge tclr0) begin\n        #1;\n        ri = -1;\n"
    append o "        for (rr = 0; rr < $rows; rr = rr + 1) if (row0\[rr\]) ri = rr;\n"
    append o "        if (lastref >= 0 && ri != (lastref + 1) % $rows) begin errs = errs + 1; \$display(\"RULE refresh of row %0d after row %0d\", ri, lastref); end\n"
    append o "        lastref = ri; nref = nref + 1;\n    end\n"
    append o "endmodule\n"
    return $o
}

# Parse outputs.txt: list of {cycle time bits...} with bits as one string.
proc ::gcarray::ctrl::seq::read_outputs {f} {
    set out {}
    foreach l [split [string trim [util::slurp $f]] \n] {
        set w [split [string trim $l]]
        lappend out [list [lindex $w 0] [lindex $w 1] [join [lrange $w 2 end] {}]]
    }
    return $out
}
