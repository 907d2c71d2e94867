# t_78_clkgen: the clock/phase generator through every verb (short forms), every row of the table
# at its points on the schematic and the extracted netlist, the planted faults, the committed
# views, and checks that must fail on broken input.
section "clock generator: short form of every bench, sign-off, faults"
set t0 [clock seconds]
foreach {name args} {
    size      {size clkgen}
    schematic {schematic clkgen}
    sim       {sim clkgen --short}
    layout    {layout clkgen}
    drc       {drc clkgen}
    lvs       {lvs clkgen}
    pex       {pex clkgen --short}
    views     {views clkgen}
    faults    {faults clkgen}
    datasheet {datasheet clkgen --short}
} {
    lassign [oddtap {*}$args {*}$jopt] rc out
    ok "oddtap $args" [expr {$rc == 0}] "exit $rc: [lindex [split [string trim $out] \n] end]"
}
# KLayout's deck (second opinion) on the slice, the column and the top (clkdig's kit cells by
# reference, as the filter top places them)
set dr [util::build clkgen layout drc report.txt]
set dt [expr {[file exists $dr] ? [util::slurp $dr] : ""}]
foreach c {clkls_slice clkls clkgen} {
    ok "$c: KLayout sky130A_mr.drc (feol, beol) 0" [regexp -line "^klayout $c: 0$" $dt] [lsearch -inline -regexp [split $dt \n] "^klayout $c:"]
}
# every row at the points the short form holds (schematic: tt/27, ss/85, ff/-40, sf/-40; the whole
# top's rows clk.run, clk.idd at tt/27, ss/85, ff/-40; extracted: tt/27, ss/85, ff/-40, the whole
# top at tt/27), measured and within its limit
set res [spec::results clkgen]
set held 0
foreach r [spec::rows_for clkgen] {
    foreach p [spec::points $r] {
        lassign $p c t s
        set top [expr {[dict get $r id] in {clk.run clk.idd}}]
        if {$s eq "schematic" && "$c $t" ni [expr {$top ? {{tt 27} {ss 85} {ff -40}} : {{tt 27} {ss 85} {ff -40} {sf -40}}}]} continue
        if {$s eq "pex" && "$c $t" ni [expr {$top ? {{tt 27}} : {{tt 27} {ss 85} {ff -40}}}]} continue
        set m ""
        foreach x $res {
            if {[dict get $x id] eq [dict get $r id] && [dict get $x corner] eq $c && [dict get $x temp] eq $t && [dict get $x source] eq $s} {
                set m [dict get $x measured]
            }
        }
        set j [expr {$m eq "" ? 0 : [spec::judge [dict get $r op] [dict get $r limit] $m]}]
        ok "[dict get $r id] $c $t $s: $m [dict get $r op] [dict get $r limit] [dict get $r unit]" [expr {$j eq "info" || $j == 1}]
        incr held
    }
}
ok "clkgen rows held at 89 points (11 rows x 7 points, 2 x 4, the layout rows)" [expr {$held >= 89}] $held
set ff [util::build clkgen faults.tsv]
set nf 0
foreach line [lrange [split [string trim [util::slurp $ff]] \n] 1 end] {
    lassign [split $line \t] name exp seen caught
    incr nf
    ok "fault caught: $name by $exp" [expr {$caught eq "yes"}] $seen
}
ok "five layout faults planted (control, open, short, spacing, mis-sized)" [expr {$nf == 5}] $nf
# the mis-sized fall device is a clean size fault: its catcher is the property check alone, and the
# row shows DRC 0 and LVS property errors only (no pin, net or device-count mismatch beside them)
set wl [lsearch -inline -regexp [lrange [split [string trim [util::slurp $ff]] \n] 1 end] {mis-sized}]
ok "mis-sized fault: caught by 'LVS property only', DRC 0, LVS property errors only" [regexp {\tLVS property only\tdrc=0 lvs=(\S+: properties \([0-9]+\)|property errors)(; (\S+: properties \([0-9]+\)|property errors))*\tyes$} $wl] $wl
# the extracted top holds every device: 9 x 7 of ours, and the kit cells' transistors
set ptxt [util::slurp [util::build clkgen pex clkgen_pex.spice]]
ok "extracted top: 9 long fall devices (L 12) and 9 MOS capacitors" \
    [expr {[regexp -all -line {sky130_fd_pr__nfet_01v8 .*l=12$} $ptxt] == 18}] [regexp -all -line {sky130_fd_pr__nfet_01v8 .*l=12$} $ptxt]
# the vboost tolerance (E9): at both ends of the pin's range the sampling clock still meets its rows
foreach tag {_vblo _vbhi} {
    set f [util::build clkgen vb$tag.txt]
    set txt [expr {[file exists $f] ? [util::slurp $f] : ""}]
    set ok0 [regexp {s0 high ([0-9.]+) V, fall ([0-9.]+) ns, nov_s ([0-9.-]+) ns} $txt -> hi fall nov]
    ok "vboost at the end of its tolerance ($tag): fall >= 20 ns and nov_s >= 3 ns" [expr {$ok0 && $fall >= 20 && $nov >= 3}] [string trim $txt]
}
# (oddtap check holds every point of the table: the full form's, `make run`)
puts "   (clock generator flow took [expr {[clock seconds] - $t0}] s)"

section "clock generator: checks that must fail"
package require oddtap::signoff
# the committed layout views belong to today's RTL; a changed phase table makes them stale
source [file join $root blocks clkgen block.tcl]
lassign [clkgen::flow_current] okc why
ok "committed clkdig views belong to today's RTL" $okc $why
set ph [clkgen::phases 20e-9]
dict set ph win p1 {17 29}
set stale [expr {[::orfs::hash [clkgen::rtl::verilog $ph]] ne [::orfs::hash [clkgen::rtl::verilog [clkgen::phases 20e-9]]]}]
ok "a changed phase table changes the RTL the views are checked against" $stale
# the Icarus vectors fail on an RTL with a wrong window
set tb [file join [util::build] test_clk_tb.v]
set bad [file join [util::build] test_clk_bad.v]
util::spit $tb [clkgen::rtl::testbench [clkgen::phases 20e-9]]
util::spit $bad "[string map {sky130_fd_sc_hd__clkinv_8 clkinv_model} [clkgen::rtl::verilog $ph]]\nmodule clkinv_model(input A, output Y); assign Y = ~A; endmodule\n"
lassign [util::run [list iverilog -g2012 -o [file join [util::build] test_clk.vvp] $tb $bad]] c1 l1
lassign [util::run [list vvp -n [file join [util::build] test_clk.vvp]]] c2 l2
ok "the vectors catch p1 one tick late" [expr {$c1 == 0 && [string match "*VECTORS FAILED*" $l2]}] [lindex [split [string trim $l2] \n] end]
# LVS reports a wrong fall-device length in the column
set nl [util::build clkgen netlist clkls_lvs.spice]
set badn [file join [util::build] test_clk_lvs_bad.spice]
util::spit $badn [regsub {(XMO[^\n]* L=)[0-9.]+} [util::slurp $nl] {\16}]
set r [signoff::lvs::run [util::build clkgen layout lvs clkls_lvs.spice] clkls $badn clkls [file join [util::build] test_clk_lvs_bad]]
ok "LVS reports a wrong fall-device length" [expr {![dict get $r clean]}] [dict get $r reasons]
# a failing figure makes the check fail
set tmpb [file join [util::build] test_clk_checkfail]
file delete -force $tmpb
file mkdir [file join $tmpb clkgen]
file copy [util::build clkgen results.tsv] [file join $tmpb clkgen results.tsv]
set env(ODT_BUILD) $tmpb
spec::record clkgen clk.s_fall ss 85 schematic 12
lassign [oddtap check clkgen] rc out
ok "check fails on a 12 ns sampling-clock fall" [expr {$rc != 0 && [string match "*clk.s_fall*ss*85*FAIL*" $out]}]
unset env(ODT_BUILD)
file delete -force $tmpb
