# t_79_top: the tap slice and the filter top (issue 11, physical half): layout from the sizes,
# full DRC (the top as the finished tile, with the kit's fill and density), hierarchical LVS
# against the composed netlist, C extraction, the area breakdown, and the planted faults on the
# top; and that the density check fails on the top without its fill.
# Needs the blocks' layouts (t_45, t_70, t_72, t_74 draw them first; drawn here if missing).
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

section "filter top: layout, fill and density, DRC, LVS, extraction, faults"
set t1 [clock seconds]
# the top's procs (blocks/filter/top.tcl) in a child tclsh: the lead wires them to the filter's
# verbs (blocks/filter/block.tcl)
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
set times {}
foreach step {layout fill drc lvs pex faults} {
    set rc [catch {exec tclsh $drv $step 2>@stderr} out]
    set okline [regexp "STEPOK $step (\\d+)" $out -> dt]
    ok "filter top: $step" [expr {!$rc && $okline}] [lindex [split [string trim $out] \n] end]
    if {$okline} { lappend times $step $dt }
}
set d [util::build filter top]
set area [expr {[file exists [file join $d area.txt]] ? [util::slurp [file join $d area.txt]] : ""}]
ok "top area: total, per tap, breakdown by block, hand beside drawn" \
    [expr {[regexp {um2 per tap} $area] && [regexp {tap slices} $area] && [regexp {charge amplifier} $area] && [regexp {total\s+\d+\s+\d+} $area]}] $area
set dens [util::slurp [file join $d layout density.txt]]
ok "tile density within the kit's limits on every layer" [regexp {density: pass} $dens] $dens
set drc [util::slurp [file join $d layout drc report.txt]]
ok "tile DRC: Magic drc(full) 0 (hierarchical and flattened)" [regexp {magic filter_tile: 0 \(flattened 0\)} $drc] $drc
ok "tile DRC: KLayout sky130A_mr.drc 0" [regexp {klayout filter_tile: 0} $drc] $drc
set lvs [util::slurp [file join $d layout lvs report.txt]]
ok "top LVS clean (hierarchical, pins and sizes)" [regexp {^filter_top: clean} $lvs] $lvs
set lo [util::slurp [file join $d layout lvs filter_top.out]]
foreach c {tapslice delayline chargeamp gcarray_core_flat mdac sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__mux2_1} {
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
ok "five fault rows on the top (control + four faults)" [expr {$nf == 5}]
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
puts "   (filter top took [expr {[clock seconds] - $t1}] s: $times)"
