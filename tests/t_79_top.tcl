# t_79_top: the tap slice and the filter top (issue 11, physical half): layout from the sizes,
# full DRC (the top as the finished tile, with the kit's fill and density), hierarchical LVS
# against the composed netlist (every own cell at transistor level, the memory with its
# controller, the weight selector wsel and the clock generator clkgen on the kit's cell SPICE),
# C extraction, the area breakdown, the planted faults on the top, the top's ports against the
# architecture's list; and that the checks bite (density without fill, wsel's vectors on a wrong
# netlist).
# Needs the blocks' layouts (t_45, t_70, t_72, t_74, t_78 draw them first; drawn here if missing).
# Runs before t_80_datasheets: the tap slice's page and the filter's top rows and area are held
# there against this run's figures.
section "tap slice: layout, DRC, LVS, extraction"
set t0 [clock seconds]
foreach {name args} {
    size   {size tapslice}
    layout {layout tapslice}
    drc    {drc tapslice}
    lvs    {lvs tapslice}
    pex    {pex tapslice}
    views  {views tapslice}
    check  {check tapslice}
} {
    lassign [oddtap {*}$args {*}$jopt] rc out
    ok "oddtap $args" [expr {$rc == 0}] "exit $rc: [lindex [split [string trim $out] \n] end]"
}
set res [spec::results tapslice]
foreach {id want} {slice.area 1 lay.drc 1 lay.lvs 1 lay.pex 1 views.lef_verilog 1} {
    set m ""; set pv ""
    foreach x $res { if {[dict get $x id] eq $id} { set m [dict get $x measured]; set pv [dict get $x pass] } }
    ok "tapslice $id: $m" [expr {$pv eq "1"}]
}
set a [util::slurp [util::build tapslice layout area.txt]]
ok "tapslice area reported beside its hand estimate" [regexp {= [0-9.]+ um2 \(hand T4 [0-9.]+ um2\)} $a] $a
puts "   (tap slice took [expr {[clock seconds] - $t0}] s)"

# the top's procs (blocks/filter/top.tcl) in a child tclsh
set drv [file join [util::build] t82_driver.tcl]
file mkdir [util::build]
util::spit $drv [string map [list @ROOT@ $root] {
    lappend auto_path [file join @ROOT@ lib]
    package require oddtap::util
    package require oddtap::spec
    source [file join @ROOT@ blocks filter top.tcl]
    foreach step $argv {
        set t [clock seconds]
        if {[catch {set r [::filter::top::$step]} err]} { puts "STEPFAIL $step $err"; exit 1 }
        puts "STEPOK $step [expr {[clock seconds] - $t}]"
    }
}]

section "weight selector wsel: committed views, vectors, weight loads"
set t1 [clock seconds]
set rc [catch {exec tclsh $drv wsel_quick 2>@stderr} out]
ok "wsel: quick check ran" [expr {!$rc && [regexp {STEPOK wsel_quick} $out]}] [lindex [split [string trim $out] \n] end]
set wr [expr {[file exists [util::build filter wsel quick.txt]] ? [util::slurp [util::build filter wsel quick.txt]] : ""}]
ok "wsel: the committed views belong to today's RTL" [regexp {views: views placed from today's RTL} $wr] $wr
ok "wsel: vectors on the RTL (every slot, 40 weight sets)" [regexp {wsel vectors \(rtl[^\n]*: pass} $wr] $wr
ok "wsel: vectors on the committed gate netlist (kit cell models)" [regexp {wsel vectors \(gates[^\n]*: pass} $wr] $wr
ok "wsel: every weight input is a gate load" [regexp {gate loads only: yes} $wr] $wr
ok "wsel: hand analysis W1..W10 written" [regexp {\(W10\)} $wr] $wr
# the hand analysis's wsel block (docs/hand-analysis.md sec. 8.1) is the tool's output
set doc [util::slurp [file join $root docs hand-analysis.md]]
set a [string first "<!-- wsel hand analysis" $doc]
set b0 [expr {[string first "```\n" $doc $a] + 4}]
set b1 [string first "```" $doc $b0]
set sz [expr {[file exists [util::build filter wsel size.txt]] ? [string trim [util::slurp [util::build filter wsel size.txt]]] : ""}]
ok "hand analysis sec. 8.1 (wsel W1..W10) matches the tool" [expr {$a >= 0 && $sz ne "" && [string trim [string range $doc $b0 [expr {$b1 - 1}]]] eq $sz}]
# the vectors bite: the gate netlist with two weight inputs swapped must fail them
set bad [file join [util::build] test_wsel_bad.v]
set good [util::slurp [file join $root blocks filter wsel views wsel_cells.v]]
set swapped [regsub {\.A0\(w\[0\]\)} $good {.A0(w[9])} ]
util::spit $bad $swapped
set kv [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set vvp [file join [util::build] test_wsel_bad.vvp]
set rc1 [catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $vvp [util::build filter wsel vectors tb.v] $bad [file join $kv primitives.v] [file join $kv sky130_fd_sc_hd.v] 2>@1} o1]
set rc2 [catch {exec vvp -n $vvp 2>@1} o2]
ok "wsel vectors fail on a gate netlist with two weight inputs swapped" [expr {$swapped ne $good && !$rc1 && [regexp {VECTORS FAILED} $o2]}] [lindex [split [string trim $o2] \n] end]
puts "   (wsel took [expr {[clock seconds] - $t1}] s)"

section "filter top: layout, fill and density, DRC, LVS, extraction, faults"
set t1 [clock seconds]
set times {}
foreach step {layout fill drc lvs pex faults views} {
    set rc [catch {exec tclsh $drv $step 2>@stderr} out]
    set okline [regexp "STEPOK $step (\\d+)" $out -> dt]
    ok "filter top: $step" [expr {!$rc && $okline}] [lindex [split [string trim $out] \n] end]
    if {$okline} { lappend times $step $dt }
}
set d [util::build filter top]
set area [expr {[file exists [file join $d area.txt]] ? [util::slurp [file join $d area.txt]] : ""}]
ok "top area: total, per tap, breakdown by block (memory, wsel, clkgen), hand beside drawn" \
    [expr {[regexp {um2 per tap} $area] && [regexp {tap slices} $area] && [regexp {charge amplifier} $area] && \
        [regexp {weight memory} $area] && [regexp {weight selector wsel \(die[^)]*\)\s+\d+\s+\d+} $area] && [regexp {clock generator clkgen\s+\d+\s+\d+} $area] && \
        [regexp {total\s+\d+\s+\d+} $area]}] $area
set dens [util::slurp [file join $d layout density.txt]]
ok "tile density within the kit's limits on every layer" [regexp {density: pass} $dens] $dens
set drc [util::slurp [file join $d layout drc report.txt]]
ok "tile DRC: Magic drc(full) 0 (hierarchical and flattened)" [regexp {magic filter_tile: 0 \(flattened 0\)} $drc] $drc
ok "tile DRC: KLayout sky130A_mr.drc 0" [regexp {klayout filter_tile: 0} $drc] $drc
set lvs [util::slurp [file join $d layout lvs report.txt]]
ok "top LVS clean (hierarchical, pins and sizes)" [regexp {^filter_top: clean} $lvs] $lvs
set lo [util::slurp [file join $d layout lvs filter_top.out]]
foreach c {tapslice delayline chargeamp gcarray_flat wsel clkgen clkls clkdig mdac sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__mux4_2} {
    ok "top LVS compared $c's contents" [regexp "Device classes $c and $c are equivalent" $lo]
}
set px [util::slurp [file join $d pex report.txt]]
ok "top C extraction written, its devices those of the LVS-clean extraction" [regexp {as in the LVS-clean extraction: yes} $px] $px
set ff [file join $d faults.tsv]
set nf 0
foreach line [lrange [split [string trim [util::slurp $ff]] \n] 1 end] {
    lassign [split $line \t] name exp seen caught
    incr nf
    ok "top fault caught: $name by $exp" [expr {$caught eq "yes"}] $seen
}
ok "seven fault rows on the top (control + six faults)" [expr {$nf == 7}]
# the top's ports: its LEF (Magic's lef write of the layout) against the architecture's list
set vr [expr {[file exists [file join $d views report.txt]] ? [util::slurp [file join $d views report.txt]] : ""}]
ok "top LEF ports = the architecture's top ports" [regexp {LEF ports = top ports \(\d+\): yes} $vr] $vr
ok "committed views (blocks/filter/views: LEF, port list) = the top's ports" \
    [expr {[regexp {committed LEF \(filter_top.lef\) = top ports: yes} $vr] && [regexp {committed port list \(filter_top.ports\) = top ports: yes} $vr]}] $vr
set fres [spec::results filter]
foreach id {top.area top.area_tap} {
    set m ""
    foreach x $fres { if {[dict get $x id] eq $id} { set m [dict get $x measured] } }
    ok "$id recorded: $m um2" [string is double -strict $m]
}

section "filter top: the checks bite"
# the density check fails on the top without its fill (met5 is fill only)
set rc [catch {exec tclsh $drv density_bare 2>@stderr} out]
ok "density of the top without fill fails the kit's limits" [regexp {density: FAIL} $out] [lindex [split [string trim $out] \n] end]
# the ports comparison fails on a LEF with one pin removed (vboost)
package require oddtap::signoff
set lefc [util::slurp [file join $d views filter_top.lef]]
set bad [file join [util::build] test_top_bad.lef]
util::spit $bad [regsub {\n\s*PIN vboost\n.*?\n\s*END vboost} $lefc ""]
set want [lsort [split [string trim [util::slurp [file join $root blocks filter views filter_top.ports]]] \n]]
set lpb [lsort [lmap x [signoff::lef_pins $bad] {lindex $x 0}]]
set lpg [lsort [lmap x [signoff::lef_pins [file join $d views filter_top.lef]] {lindex $x 0}]]
ok "the ports comparison fails on a LEF without vboost (and passes on the real one)" [expr {$lpg eq $want && $lpb ne $want && [llength $lpb] == [llength $want] - 1}] "bad: [llength $lpb] pins"
puts "   (filter top took [expr {[clock seconds] - $t1}] s: $times)"
