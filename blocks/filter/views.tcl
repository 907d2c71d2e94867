# blocks/filter/views.tcl -- the behavioural Verilog model of the filter top (issue 11), its port
# list (ARCH11: the top's ports after integration) and the Icarus runs that drive it.
#
# The model is composed from the generators of the blocks it stands for, not typed twice:
#   clkdig        the clock generator's RTL (blocks/clkgen/rtl.tcl, the phase table of sec. 10.1);
#                 its kit clock inverters become inverting assigns (as clkgen's own views)
#   gcseq         the refresh sequencer's RTL (blocks/gcarray/ctrl/seq.tcl: the row cycle, the
#                 ext_req/ext_ack arbitration with the refresh, round robin)
#   gcarray_core  the weight memory's behavioural model (blocks/gcarray/block.tcl: one-hot row,
#                 sense at sae, write back or din at wr's fall, a row not rewritten for the
#                 retention time becomes unknown; w<9t+b> = bit b of tap t)
#   filter_top    the rest, behavioural: the refresh timer (tick every TICK_NS after its clear),
#                 the weight selector and the slices' 9-bit pipeline (ARCH11: on the rising edge of
#                 az, slice k takes slice k-1's bits and slice 0 takes memory column `slot`), the
#                 rotating-bank delay line (slot k samples vin when s<k> falls), the eight MDACs
#                 (Q_k = (1 - 2 sign) code C_u,eff (tap_k - vref), sec. 3.1) and the CDS charge
#                 amplifier (out = avref - A Q / C_f in the amplify phase, avref in reset).
# So in period m slice k holds memory column (m - k) mod 8 = the weight of the sample's age and
#     y(m) = avref - KCAL A (C_u,eff / C_f) sum_k w_k (tap(x(m - k)) - vref),
#     tap(x) = VTAPMID + DLGAIN (x - VMID),
# the FIR of hand analysis sec. 5; for the bench's impulse (V_hi - mid) one LSB of weight moves
# the output by G_hand = A (C_u,eff / C_f) DLGAIN (V_hi - mid) (F6, with the amplifier's finite
# loop gain A).  KCAL (1 by default) scales the common gain: a test sets it to a measured G over
# G_hand.  Analog pins are wires and the model keeps their voltages as reals (as the delay line's
# model): the environment sets vin_v (and may set vref_v, avref_v, vcm_v); the output is out_v,
# with out_known = 0 when a weight bit or a sample it used was unknown.
package require oddtap::util
package require oddtap::spec
package require oddtap::signoff
source [file join [util::root] blocks clkgen size.tcl]
source [file join [util::root] blocks clkgen rtl.tcl]
source [file join [util::root] blocks gcarray ctrl seq.tcl]
if {[info commands ::gcarray::blk::verilog] eq ""} { source [file join [util::root] blocks gcarray block.tcl] }

namespace eval ::filter::views {
    variable module filter_top
}

# The top's ports after integration (ARCH11.md, "Top ports after integration"): {name dir width}.
# The Verilog model, the LEF and the top's schematic must all have these.
proc ::filter::views::ports {} {
    return {
        {vin input 1} {ibias input 1} {vref input 1} {avref input 1} {vcm input 1} {out output 1}
        {clk input 1} {rst_n input 1}
        {ext_clk input 1} {ext_rst_n input 1} {ext_req input 1} {ext_we input 1} {ext_addr input 4}
        {ext_ack output 1} {ext_busy output 1} {din input 8} {dout output 8}
        {vdd inout 1} {vss inout 1} {vneg inout 1} {vboost inout 1}
    }
}
# the same as bit names (a bus name<i>, the layout's and SPICE's spelling)
proc ::filter::views::pin_names {} {
    set o {}
    foreach p [ports] {
        lassign $p n d w
        if {$w == 1} { lappend o $n } else { for {set i 0} {$i < $w} {incr i} { lappend o "$n<$i>" } }
    }
    return $o
}

# The model's parameters, from the sizes (hand figures) of the blocks it stands for.
proc ::filter::views::params {} {
    set b [filter::blk::bench_params]
    set dh [delayline::blk::sizes hand]
    set cs [chargeamp::blk::sizes]; set ch [chargeamp::blk::sizes hand]
    # the amplifier's closed-loop factor 1 - 1/(beta A_0) (hand, as chargeamp's own model)
    set again [expr {1.0 - 1.0/([dict get $cs beta]*pow(10, [dict get $ch a0]/20.0))}]
    set sp [::gcarray::ctrl::seq::params]
    set st [::gcarray::ctrl::seq::table $sp]
    set tc [dict get $sp t_c]
    set rows [dict get $sp rows]
    # the refresh timer: the row interval may not exceed T_ref,max / rows (mem.refresh_period);
    # the model's timer restarts when the sequencer clears it, so the interval is TICK_NS plus
    # the sequencer's latency, at most its worst wait (2 S + 6) T_c (an external cycle first)
    set tref [expr {[spec::limit mem.refresh_period]*1e3}]
    set wait [expr {(2*[dict get $st S] + 6)*$tc*1e9}]
    set ph [::clkgen::phases]
    # the physical figures as the model file states them (6 digits), so Tcl and Verilog agree
    set r6 {apply {{x} { expr {double([format %.6g $x])} }}}
    return [dict create \
        T_NS [expr {[dict get $ph T]*1e9}] T_TICK_NS [expr {[dict get $ph T_tick]*1e9}] \
        TC_NS [expr {$tc*1e9}] rows $rows cols 8 bits [dict get $b bits] nb [dict get $st nb] S [dict get $st S] \
        CUE [{*}$r6 [dict get $b cue]] CF [{*}$r6 [dict get $b cf]] AGAIN [{*}$r6 $again] DLGAIN [{*}$r6 [dict get $dh ghi]] \
        VMID [{*}$r6 [dict get $b mid]] VTAPMID [{*}$r6 [dict get $b vrefd]] VREF [{*}$r6 [dict get $b vrefd]] AVREF [{*}$r6 [dict get $b vrefo]] \
        VCM [dict get $b vcm] IB [dict get $b ib] VB [dict get $b vb] lo [dict get $b lo] hi [dict get $b hi] mid [{*}$r6 [dict get $b mid]] \
        TICK_NS [expr {$tref/$rows - $wait}] RETENTION_NS [expr {[spec::limit gc.retention]*1e3}] tref_ns $tref]
}

# Output volts per LSB of weight for the bench's impulse (V_hi - mid), KCAL = 1 (F6 with A).
proc ::filter::views::g_hand {p} {
    return [expr {[dict get $p AGAIN]*[dict get $p CUE]/[dict get $p CF]*[dict get $p DLGAIN]*([dict get $p hi] - [dict get $p mid])}]
}

# The model text (written to path).
proc ::filter::views::verilog {path {p {}}} {
    variable module
    if {$p eq ""} { set p [params] }
    set R [dict get $p rows]; set C [dict get $p cols]
    set rtl [::clkgen::rtl::verilog [::clkgen::phases]]
    regsub -all {  sky130_fd_sc_hd__clkinv_8 ub_(\w+) \(\.A\((\w+)\), \.Y\((\w+)\)\);\n} $rtl "  assign \\3 = ~\\2;\n" rtl
    set seq [::gcarray::ctrl::seq::verilog [::gcarray::ctrl::seq::params]]
    set tmp [util::build filter views gcarray_core.tmp.v]
    ::gcarray::blk::verilog $tmp
    set core [util::slurp $tmp]
    file delete $tmp
    regsub {^(//[^\n]*\n)+`timescale[^\n]*\n} $core "" core
    set f {apply {{x} { format %.6g $x }}}
    set o "// $module: behavioural model of the filter top (oddtap-sizer, generated by blocks/filter/views.tcl).\n"
    append o "// Ports: the top's after integration (ARCH11.md). Composed of the clock generator's RTL (clkdig),\n"
    append o "// the refresh sequencer's RTL (gcseq) and the weight memory's model (gcarray_core), with the\n"
    append o "// refresh timer, the weight selector and pipeline, the delay line, the MDACs and the charge\n"
    append o "// amplifier written here (blocks/filter/views.tcl explains each). Analog pins are wires; their\n"
    append o "// voltages are the reals vin_v, vref_v, avref_v, vcm_v (set by the environment) and out_v:\n"
    append o "//   y(m) = avref - KCAL*AGAIN*(CUE/CF) * sum_k w_k * (VTAPMID + DLGAIN*(x(m-k) - VMID) - vref)\n"
    append o "// with w_k = (1 - 2 sign) code of memory column k (row b = bit b, row 8 = sign), sampled at p2.\n"
    append o "// Compile it alone (it carries its submodules).\n"
    append o "`timescale 1ns/1ps\n"
    append o "module $module #(parameter real KCAL = 1.0, parameter real CUE = [{*}$f [dict get $p CUE]], parameter real CF = [{*}$f [dict get $p CF]],\n"
    append o "    parameter real AGAIN = [{*}$f [dict get $p AGAIN]], parameter real DLGAIN = [{*}$f [dict get $p DLGAIN]], parameter real VMID = [{*}$f [dict get $p VMID]],\n"
    append o "    parameter real VTAPMID = [{*}$f [dict get $p VTAPMID]], parameter real TICK_NS = [format %.1f [dict get $p TICK_NS]]) (\n"
    set decl {}
    foreach x [ports] {
        lassign $x n d w
        lappend decl "$d wire [expr {$w > 1 ? "\[[expr {$w-1}]:0\] " : ""}]$n"
    }
    append o "    [join $decl ",\n    "]);\n"
    append o "    // analog levels (V): the environment sets them; defaults are the design's\n"
    append o "    real vin_v = [{*}$f [dict get $p mid]], vref_v = [{*}$f [dict get $p VREF]], avref_v = [{*}$f [dict get $p AVREF]], vcm_v = [{*}$f [dict get $p VCM]];\n"
    append o "    real ibias_a = [{*}$f [dict get $p IB]];  // the delay line's bias current (A), a stated reference\n"
    append o "    real out_v = [{*}$f [dict get $p AVREF]];\n    reg out_known = 1'b0;\n"
    append o "    assign out = 1'bz;\n"
    append o "    // ---- clock generator (clkdig: [dict get $p T_NS] ns period, [dict get $p T_TICK_NS] ns ticks)\n"
    append o "    wire p1, p2, amp, az, rst, wld, sin, sin_n;\n    wire \[2:0\] slot;\n    wire \[7:0\] s, s_n;\n"
    append o "    clkdig u_clk (.clk(clk), .rst_n(rst_n), .p1(p1), .p2(p2), .amp(amp), .az(az), .rst(rst), .wld(wld), .slot(slot), .sin(sin), .sin_n(sin_n), .s(s), .s_n(s_n));\n"
    append o "    // ---- weight memory: refresh timer, sequencer (gcseq), core (gcarray_core)\n"
    append o "    wire tick_w, tclr; reg tick = 1'b0;\n    assign tick_w = tick;\n"
    append o "    wire \[[expr {$R-1}]:0\] row;\n    wire pre_n, rd, sae, wr, wbsel;\n    wire \[[expr {$R*$C-1}]:0\] w;\n"
    append o "    gcseq u_seq (.ext_clk(ext_clk), .ext_rst_n(ext_rst_n), .tick(tick_w), .ext_req(ext_req), .ext_we(ext_we), .ext_addr(ext_addr),\n"
    append o "        .row(row), .pre_n(pre_n), .rd(rd), .sae(sae), .wr(wr), .wbsel(wbsel), .ext_ack(ext_ack), .tclr(tclr), .busy(ext_busy));\n"
    append o "    gcarray_core u_mem (.row(row), .pre_n(pre_n), .rd(rd), .sae(sae), .wr(wr), .wbsel(wbsel), .din(din), .dout(dout), .w(w), .vneg(vneg), .vdd(vdd), .vss(vss));\n"
    append o "    // the timer: its ramp restarts when the clear (tclr) ends; tick rises TICK_NS later and falls\n"
    append o "    // with the clear (row interval <= T_ref,max / rows = [format %.1f [expr {[dict get $p tref_ns]/$R}]] ns with the sequencer's worst wait)\n"
    append o "    initial forever begin #(TICK_NS) tick = 1'b1; @(posedge tclr); tick = 1'b0; @(negedge tclr); end\n"
    append o "    // ---- weight selector and the slices' pipeline: q\[k\] = slice k's nine flops (bit 8 = sign)\n"
    append o "    reg \[8:0\] q \[0:7\];\n    integer k;\n"
    append o "    function \[8:0\] column(input \[2:0\] t);\n        integer i;\n        begin for (i = 0; i < $R; i = i + 1) column\[i\] = w\[$R*t + i\]; end\n    endfunction\n"
    append o "    always @(posedge az) begin\n        for (k = 7; k > 0; k = k - 1) q\[k\] = q\[k-1\];\n        q\[0\] = column(slot);\n    end\n"
    append o "    // ---- delay line: slot k samples vin when s<k> falls (valid with sin high)\n"
    append o "    real held \[0:7\];\n    reg hvalid \[0:7\];\n"
    append o "    initial for (k = 0; k < 8; k = k + 1) begin held\[k\] = 0.0; hvalid\[k\] = 1'b0; q\[k\] = 9'bx; end\n"
    append o "    genvar g;\n    generate for (g = 0; g < 8; g = g + 1) begin : slot_\n"
    append o "        always @(negedge s\[g\]) begin held\[g\] = vin_v; hvalid\[g\] = (sin === 1'b1); end\n    end endgenerate\n"
    append o "    function real tap_v(input integer i); tap_v = VTAPMID + DLGAIN*(held\[i\] - VMID); endfunction\n"
    append o "    // ---- MDACs and the charge amplifier: the charge of p1 -> p2, the output in the amplify phase\n"
    append o "    real qsum;\n    reg known;\n"
    append o "    always @(posedge p2) begin\n        qsum = 0.0; known = 1'b1;\n"
    append o "        for (k = 0; k < 8; k = k + 1) begin\n"
    append o "            if ((^q\[k\]) === 1'bx || hvalid\[k\] !== 1'b1) known = 1'b0;\n"
    append o "            else qsum = qsum + (q\[k\]\[8\] ? -1.0 : 1.0)*q\[k\]\[7:0\]*CUE*(tap_v(k) - vref_v);\n"
    append o "        end\n        out_v = avref_v - KCAL*AGAIN*qsum/CF;\n        out_known = known;\n    end\n"
    append o "    always @(posedge az) begin out_v = avref_v; out_known = 1'b1; end\n"
    append o "endmodule\n\n"
    append o "// ---- clkdig: blocks/clkgen/rtl.tcl\n$rtl\n"
    append o "// ---- gcseq: blocks/gcarray/ctrl/seq.tcl\n$seq\n"
    append o "// ---- gcarray_core: blocks/gcarray/block.tcl (::gcarray::blk::verilog)\n$core"
    util::spit $path $o
    return $path
}

# ---------------------------------------------------------------- driving the model
# Sign-magnitude rows of a weight vector: row b = bit b of |w_t| at column t, row 8 the signs.
proc ::filter::views::rows_of {w} {
    set out {}
    for {set b 0} {$b < 9} {incr b} {
        set v 0
        for {set t 0} {$t < 8} {incr t} {
            set c [lindex $w $t]
            set bit [expr {$b < 8 ? ((abs($c) >> $b) & 1) : ($c < 0)}]
            set v [expr {$v | ($bit << $t)}]
        }
        lappend out $v
    }
    return $out
}

# The input of each period of a bench plan (blocks/filter/bench.tcl): the level, plus from the
# null part's first period the tones, at the value they have at the sample instant
# (filbench::input phases them to peak at the hold instant: a cos(2 pi m i / 8), i periods on).
proc ::filter::views::inputs {plan} {
    set pi [expr {acos(-1)}]
    set ts [dict get $plan tstart]
    set x {}
    set n 0
    foreach l [dict get $plan levels] {
        set v $l
        if {$ts >= 0 && $n >= $ts} {
            foreach tn [filbench::tones] { lassign $tn a m; set v [expr {$v + $a*cos(2*$pi*$m*($n - $ts)/8.0)}] }
        }
        lappend x $v
        incr n
    }
    return $x
}

# A one-vector weight plan (filbench::plan, no null part) moved by whole periods so that its first
# impulse lands in slot `slot` (the transistor deck's slot for that vector).
proc ::filter::views::plan_at {w imp slot lo mid hi} {
    set pl [filbench::plan [list $w] 0 $lo $mid $hi $imp]
    set p0 [lindex [dict get $pl resp] 0 3]
    set d [expr {($slot - $p0) % 8}]
    if {$d == 0} { return $pl }
    set pad [lrepeat $d $mid]
    dict set pl levels [concat $pad [dict get $pl levels]]
    dict set pl wper [concat [lrepeat $d $w] [dict get $pl wper]]
    dict set pl resp [lmap r [dict get $pl resp] {
        lassign $r v s j q bq
        set p [expr {$q - $j + $d}]
        list $v [expr {$p % 8}] $j [expr {$q + $d}] [expr {$bq + $d}]
    }]
    dict set pl meas [lmap n [dict get $pl meas] {expr {$n + $d}}]
    dict set pl np [expr {[dict get $pl np] + $d}]
    return $pl
}

# Icarus testbench: writes the weight vector w into the memory through the write port (9 rows,
# the sequencer's handshake: ext_req with ext_we/ext_addr/din held until ext_ack is seen at a
# rising ext_clk edge, we/addr held one clock longer), reads every row back through dout (a row
# cycle: dout is valid while sae is high), then releases the clock generator's reset and drives
# x (one level per period, set when the period starts) while ext_clk keeps running (refresh by the
# timer).  Prints "Y period out_v out_known" at each fall of p2 (the sample instant), "READBACK"
# lines on a wrong word.  noclk: ext_clk stops after the load (no refresh, no port activity).
proc ::filter::views::testbench {p w x kcal {noclk 0}} {
    variable module
    set np [llength $x]
    set tc [dict get $p TC_NS]; set tt [dict get $p T_TICK_NS]
    set o "`timescale 1ns/1ps\nmodule tb;\n"
    append o "    reg clk = 0, rst_n = 0, ext_clk = 0, ext_rst_n = 0, ext_req = 0, ext_we = 0, ext_run = 1, capturing = 0;\n"
    append o "    reg \[[expr {[dict get $p nb]-1}]:0\] ext_addr = 0;\n    reg \[7:0\] din = 0, cap = 0, r;\n"
    append o "    wire \[7:0\] dout;\n    wire ext_ack, ext_busy, out, vin, ibias, vref, avref, vcm, vdd, vss, vneg, vboost;\n"
    set conn [lmap n [lmap pp [ports] {lindex $pp 0}] {string cat "." $n "(" $n ")"}]
    append o "    $module #(.KCAL([format %.9g $kcal])) dut ([join $conn {, }]);\n"
    append o "    always #[expr {$tt/2.0}] clk = ~clk;\n"
    append o "    always #[expr {$tc/2.0}] if (ext_run) ext_clk = ~ext_clk;\n"
    append o "    reg \[7:0\] rowdat \[0:8\];\n    real x \[0:[expr {$np-1}]\];\n    integer b, errs = 0, pn = 0, guard;\n"
    append o "    always @(negedge ext_clk) if (capturing) cap = cap | dout;\n"
    append o "    task memop(input we, input \[[expr {[dict get $p nb]-1}]:0\] a, input \[7:0\] d, output \[7:0\] rr);\n        begin\n"
    append o "            @(posedge ext_clk); #[expr {$tc/4.0}]; ext_req = 1; ext_we = we; ext_addr = a; din = d; cap = 0; capturing = 1;\n"
    append o "            @(posedge ext_clk); guard = 0;\n"
    append o "            while (ext_ack !== 1'b1 && guard < 200) begin @(posedge ext_clk); guard = guard + 1; end\n"
    append o "            if (guard >= 200) begin errs = errs + 1; \$display(\"NOACK row %0d\", a); end\n"
    append o "            #[expr {$tc/4.0}] ext_req = 0;\n            @(posedge ext_clk); capturing = 0; ext_we = 0; rr = cap;\n        end\n    endtask\n"
    append o "    initial begin\n"
    set b 0
    foreach v [rows_of $w] { append o "        rowdat\[$b\] = 8'd$v;\n"; incr b }
    set n 0
    foreach v $x { append o "        x\[$n\] = [format %.9g $v];\n"; incr n }
    append o "        #[expr {2.25*$tc}] ext_rst_n = 1;\n"
    append o "        for (b = 0; b < 9; b = b + 1) memop(1, b, rowdat\[b\], r);\n"
    append o "        for (b = 0; b < 9; b = b + 1) begin memop(0, b, 8'd0, r); if (r !== rowdat\[b\]) begin errs = errs + 1; \$display(\"READBACK row %0d %b want %b\", b, r, rowdat\[b\]); end end\n"
    if {$noclk} { append o "        ext_run = 0;\n" }
    append o "        @(negedge clk) rst_n = 1;\n    end\n"
    append o "    // one input level per period, set when the period starts (sin rises at tick 0)\n"
    append o "    always @(posedge dut.sin) begin if (pn < $np) dut.vin_v = x\[pn\]; pn = pn + 1; end\n"
    append o "    always @(negedge dut.p2) if (pn >= 1) begin\n"
    append o "        \$display(\"Y %0d %.12e %0d\", pn - 1, dut.out_v, dut.out_known);\n"
    append o "        if (pn >= $np) begin \$display(\"ERRS %0d\", errs); \$display(\"DONE\"); \$finish; end\n    end\n"
    append o "    initial begin #[expr {($np + 40)*[dict get $p T_NS]}]; \$display(\"TIMEOUT\"); \$finish; end\n"
    append o "endmodule\n"
    return $o
}

# Run the model (compiled file vfile) on weight vector w and inputs x.  Returns dict ok (ran to
# the end, no port error) y (period -> out_v) known (period -> 0/1) errs log.
proc ::filter::views::run {p vfile w x kcal dir tag {noclk 0}} {
    file mkdir $dir
    set tb [file join $dir tb_$tag.v]
    util::spit $tb [testbench $p $w $x $kcal $noclk]
    set vvp [file join $dir tb_$tag.vvp]
    lassign [util::run [list iverilog -g2012 -o $vvp $vfile $tb]] c1 l1
    if {$c1 != 0} { return [dict create ok 0 y {} known {} errs NA log $l1] }
    lassign [util::run [list vvp -n $vvp]] c2 l2
    util::spit [file join $dir tb_$tag.log] $l2
    set y [dict create]; set kn [dict create]; set errs NA
    foreach l [split $l2 \n] {
        if {[regexp {^Y (\d+) (\S+) (\d)} $l -> n v k]} { dict set y $n $v; dict set kn $n $k }
        regexp {^ERRS (\d+)} $l -> errs
    }
    set ok [expr {$c2 == 0 && [string match "*DONE*" $l2] && $errs eq "0"}]
    return [dict create ok $ok y $y known $kn errs $errs log $l2]
}

# The model's figures for a plan measured the bench's way: filbench::weights on the model's y at
# the plan's periods.  Returns dict ok known (every measured period known) w (filbench::weights) dy
# (list of {slot j dy_V}).
proc ::filter::views::measure {r plan w} {
    set figs [dict create]; set known 1
    foreach n [dict get $plan meas] {
        if {![dict exists [dict get $r y] $n]} { return [dict create ok 0 known 0] }
        dict set figs y$n [dict get $r y $n]
        if {[dict get $r known $n] != 1} { set known 0 }
    }
    set f [filbench::weights $figs $plan [list $w]]
    set dy {}
    foreach rr [dict get $plan resp] {
        lassign $rr v s j q bq
        lappend dy [list $s $j [expr {[dict get $figs y$bq] - [dict get $figs y$q]}]]
    }
    return [dict create ok [dict get $f ok] known $known w $f dy $dy figs $figs]
}

# ---------------------------------------------------------------- ports against the LEF and the schematic
# Returns dict ok (the model's ports = ARCH11's; = the LEF's pins when the top's LEF exists)
# report lef (path or "") lef_same sch_same.
proc ::filter::views::check_ports {vfile} {
    variable module
    set want [pin_names]
    set vp [signoff::verilog_pins $vfile $module]
    set ok 1; set rep ""
    set same [expr {[lsort $vp] eq [lsort $want]}]
    if {!$same} { set ok 0 }
    append rep "model ports against ARCH11.md's list ([llength $want] pins): [expr {$same ? "same" : "DIFFER: model {$vp}, ARCH11 {$want}"}]\n"
    # the directions as declared
    set vd [dict create]
    foreach x [ports] { lassign $x n d wd; dict set vd $n $d }
    set lef [util::build filter top layout lef $module.lef]
    set lsame ""
    if {[file exists $lef]} {
        set lp [signoff::lef_pins $lef]
        set ln [lmap x $lp {lindex $x 0}]
        set lsame [expr {[lsort $ln] eq [lsort $vp]}]
        if {!$lsame} { set ok 0 }
        set only_l [lmap n $ln {expr {$n in $vp ? [continue] : $n}}]
        set only_v [lmap n $vp {expr {$n in $ln ? [continue] : $n}}]
        append rep "model ports against the top's LEF $lef ([llength $ln] pins): [expr {$lsame ? "same" : "DIFFER: only in the LEF {$only_l}, only in the model {$only_v}"}]\n"
        set dd {}
        foreach x $lp {
            lassign $x n d u
            regsub {<\d+>$} $n "" base
            if {![dict exists $vd $base]} continue
            if {[string tolower $d] ne [dict get $vd $base]} { lappend dd "$n LEF [string tolower $d] model [dict get $vd $base]" }
        }
        if {[llength $dd]} { append rep "  directions that differ (noted): [join $dd {; }]\n" }
    } else {
        append rep "model ports against the top's LEF: no LEF yet ($lef)\n"
    }
    # the top's composed schematic (blocks/filter/top.tcl) when its procs are loaded
    set ssame ""
    if {[info commands ::filter::top::ports] ne ""} {
        set sp [::filter::top::ports]
        set ssame [expr {[lsort $sp] eq [lsort $vp]}]
        set only_s [lmap n $sp {expr {$n in $vp ? [continue] : $n}}]
        set only_v [lmap n $vp {expr {$n in $sp ? [continue] : $n}}]
        append rep "model ports against the top's composed schematic (::filter::top::ports): [expr {$ssame ? "same" : "DIFFER: only in the schematic {$only_s}, only in the model {$only_v}"}]\n"
    }
    return [dict create ok $ok report $rep lef [expr {[file exists $lef] ? $lef : ""}] lef_same $lsame sch_same $ssame ports $vp]
}
