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

# lay.pex: the slice has no benches of its own (the filter's benches run the MDAC's netlists), so
# the row holds that the C-extracted netlist was written and carries the devices of the
# LVS-clean extraction, subckt by subckt (the parasitics added, nothing else changed).
proc ::tapslice::blk::pex {opts} {
    need_layout
    set r [signoff::pex tapslice [dir layout] tapslice [dir pex]]
    set lf [dir layout lvs tapslice_lvs.spice]
    if {![file exists $lf]} { lvs $opts }
    set a [signoff::devcount [lindex $r 0]]; set b [signoff::devcount $lf]
    set same [expr {[llength $a] > 0 && $a eq $b}]
    set n 0
    foreach {- c} $a { foreach {- k} $c { incr n $k } }
    set np [llength [regexp -all -inline -line {^C\d+ } [util::slurp [lindex $r 0]]]]
    util::spit [dir pex report.txt] "C-only extraction of tapslice: $n kit devices and $np parasitic capacitors; devices per subckt as in the LVS-clean extraction: [expr {$same ? "yes" : "NO: $a vs $b"}]\n"
    spec::record tapslice lay.pex - - pex [expr {$same ? "pass" : "fail"}]
    return $r
}

# ---------------------------------------------------------------- views
# LEF (the layout writes it) and a structural Verilog view: the MDAC's behavioural model
# (blocks/mdac views) and the nine kit flops (their models from the kit's Verilog); vectors: a
# weight word clocked into the flops reaches the MDAC (wo*) and the MDAC latches it at p1.
proc ::tapslice::blk::views {opts} {
    variable flop
    need_layout
    set N [dict get [mdac::blk::sizes] p bits]
    set mv [util::build mdac views mdac.v]
    if {![file exists $mv]} { mdac::blk::views $opts }
    file mkdir [dir views]
    set v [dir views tapslice.v]
    set ports [ports $N]
    set o "// tapslice: structural view of the tap slice (oddtap-sizer, generated): the MDAC's behavioural\n"
    append o "// model (blocks/mdac) and the nine $flop flops of the weight ring (the kit's models).\n"
    append o "// ti1..ti7 pass through the slice (each leaves one track lower at the right edge).\n`timescale 1ns/1ps\n"
    set decl [lmap p $ports {expr {$p in {clk p1 p2} || [string match wi* $p] ? "input wire $p" : ([string match wo* $p] ? "output wire $p" : "inout wire $p")}}]
    append o "module tapslice ([join $decl {, }]);\n"
    set bits {}
    for {set k 0} {$k < $N} {incr k} { lappend bits [list b$k wi$k wo$k] }
    lappend bits {sign wisg wosg}
    foreach x $bits {
        lassign $x b d q
        append o "  $flop ff_$b (.CLK(clk), .D($d), .Q($q), .VPWR(vdd), .VGND(vss), .VPB(vdd), .VNB(vss));\n"
    }
    append o "  mdac xmdac (.vin(ti0), .vref(vref), .sum(sum), [join [lmap k [lsearch -all -inline -glob [lmap x $bits {lindex $x 0}] b*] {set x ".$k\(wo[string range $k 1 end])"}] {, }], .sign(wosg), .p1(p1), .p2(p2), .vdd(vdd), .vss(vss));\nendmodule\n"
    util::spit $v $o
    set nl [schematic]
    set kv [file join [util::pdk_root] sky130A libs.ref sky130_fd_sc_hd verilog]
    set libs [list $mv [file join $kv primitives.v] [file join $kv sky130_fd_sc_hd.v]]
    set flags {-DUSE_POWER_PINS -DFUNCTIONAL -DUNIT_DELAY=#1}
    set r [signoff::views tapslice [dir layout] tapslice $nl $v [dir views] $libs $flags]
    # vectors: a walking one through the bits (alternating sign), the sign alone, full scale, zero:
    # after each clock edge wo* = the word (a swapped or open ring net shows), and the MDAC's
    # weight latched at the next p1 is the word's signed code
    set tb [dir views tb_tapslice.v]
    set t "`timescale 1ns/1ps\nmodule tb;\n  reg \[[expr {$N-1}]:0\] w = 0; reg sg = 0, clk = 0, p1 = 0, p2 = 0;\n  wire \[[expr {$N-1}]:0\] q; wire qs;\n  wire [join [lmap p $ports {expr {$p in {clk p1 p2} || [string match w* $p] ? [continue] : $p}}] {, }];\n  integer errs = 0;\n"
    append t "  assign vdd = 1'b1; assign vss = 1'b0;\n"
    append t "  tapslice dut([join [lmap p $ports {expr {[regexp {^wi(\d+)$} $p -> k] ? ".$p\(w\[$k\])" : ([regexp {^wo(\d+)$} $p -> k] ? ".$p\(q\[$k\])" : ($p eq "wisg" ? ".wisg(sg)" : ($p eq "wosg" ? ".wosg(qs)" : ".$p\($p)")))}}] {, }]);\n"
    append t "  task word(input \[[expr {$N-1}]:0\] code, input s);\n    begin w = code; sg = s; #10 clk = 1; #10 clk = 0; #10;\n"
    append t "      if (q !== code || qs !== s) begin errs = errs + 1; \$display(\"ring: wo %b %b, want %b %b\", qs, q, s, code); end\n"
    append t "      #200 p1 = 1; #100 p1 = 0; #10;\n"
    append t "      if (dut.xmdac.valid !== 1'b1 || dut.xmdac.weight != (s ? -code : code)) begin errs = errs + 1; \$display(\"mdac weight %0d, want %0d\", dut.xmdac.weight, s ? -code : code); end\n    end\n  endtask\n"
    append t "  integer i;\n  initial begin\n    for (i = 0; i < $N; i = i + 1) word(1 << i, i % 2);\n    word(0, 1); word([expr {(1 << $N) - 1}], 0); word(0, 0);\n"
    append t "    if (errs == 0) \$display(\"VECTORS OK\"); else \$display(\"VECTORS FAILED %0d\", errs);\n    \$finish;\n  end\nendmodule\n"
    util::spit $tb $t
    set vvp [dir views tb_tapslice.vvp]
    lassign [util::run [list iverilog -g2012 {*}$flags -o $vvp $tb $v {*}$libs]] c1 l1
    lassign [expr {$c1 == 0 ? [util::run [list vvp -n $vvp]] : [list 1 $l1]}] c2 l2
    set vok [expr {$c2 == 0 && [string match "*VECTORS OK*" $l2]}]
    dict append r report "verilog vectors (a walking one, the sign alone, full scale and zero clocked into the ring's flops, latched by the MDAC at p1): [expr {$vok ? "pass" : "FAIL: [lindex [split [string trim $l2] \n] end]"}]\n"
    if {!$vok} { dict set r ok 0 }
    util::spit [dir views report.txt] [dict get $r report]
    spec::record tapslice views.lef_verilog - - layout [expr {[dict get $r ok] ? "present" : "missing"}]
    return $r
}
