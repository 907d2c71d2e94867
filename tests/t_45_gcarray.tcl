section "weight memory (gcarray): short form of every bench, sign-off, faults"
# The short form: the pattern test with the real refresh timer (transistor level) and the
# generated sequencer (XSPICE) driving the 9 x 2 core (writes and reads enter through the
# sequencer's ext_* port and its arbitration; one refresh period of the timer between them; the
# read back through the sense latches) at ff/85 C, the leakiest point and the timer's fastest, on
# the schematic and on the extracted core and timer; the offset Monte Carlo with 10 seeds; decay
# and disturb (bench sources: refresh off, single rows steered) on the 9 x 2 core; full DRC and
# LVS of the core and of the block's top cells with the controller placed and wired (gcarray,
# gcarray_c2: the sequencer's kit cells compared transistor by transistor); the planted faults,
# the open refresh path on the extracted 9 x 2 core with bench sources (one refresh period held);
# the views (LEF, the behavioural Verilog of the core and of the top cell, their Icarus tests).
# The full form (`oddtap run gcarray`, `make run`) runs the six corner words at every corner and
# temperature: the 9 x 2 slice with the controller (schematic) and with bench sources
# (extracted), the 9 x 8 array with bench sources at ff/85 C (docs/hand-analysis.md sec. 6.4).
set steps {
    size      {size gcarray}
    schematic {schematic gcarray}
    sim       {sim gcarray --short}
    layout    {layout gcarray}
    drc       {drc gcarray}
    lvs       {lvs gcarray}
    pex       {pex gcarray --short}
    views     {views gcarray}
    faults    {faults gcarray --short}
    datasheet {datasheet gcarray --short}
}
set t0 [clock seconds]
foreach {name args} $steps {
    lassign [oddtap {*}$args {*}$jopt] rc out
    ok "oddtap $args" [expr {$rc == 0}] "exit $rc: [lindex [split [string trim $out] \n] end]"
}
puts "gcarray short form: [expr {[clock seconds] - $t0}] s"
# every figure the short form measured, against the table (the points it ran)
set res [spec::results gcarray]
foreach r [spec::rows_for gcarray] {
    set id [dict get $r id]
    # the timer's and sequencer's rows are measured and held by t_46 (blocks/gcarray/ctrl)
    if {[string match mem.refresh_* $id] || [string match mem.seq_* $id]} continue
    set n 0
    foreach x $res {
        if {[dict get $x id] ne $id} continue
        incr n
        set m [dict get $x measured]
        set j [spec::judge [dict get $r op] [dict get $r limit] $m]
        ok "$id [dict get $x corner] [dict get $x temp] [dict get $x source]: $m [dict get $r op] [dict get $r limit] [dict get $r unit]" [expr {$j eq "info" || $j == 1}]
    }
    ok "$id measured" [expr {$n > 0}]
}
# the read-back passes on both netlists, with the timer and the sequencer in the loop
foreach src {schematic pex} {
    set m ""
    foreach x $res { if {[dict get $x id] eq "mem.readback" && [dict get $x corner] eq "ff" && [dict get $x temp] eq "85" && [dict get $x source] eq $src} { set m [dict get $x measured] } }
    ok "mem.readback ff 85 $src: $m" [expr {$m eq "pass"}]
    set pf [util::build gcarray pattern_$src.txt]
    set txt [expr {[file exists $pf] ? [util::slurp $pf] : ""}]
    if {$src eq "pex"} {
        # the short form's extracted run: bench sources in place of the controller (CI time)
        ok "pattern test ($src) ran (bench form)" [string match "*bench sources*" $txt]
        continue
    }
    ok "pattern test ($src) ran through the timer and the sequencer" [string match "*timer+seq (XSPICE)*" $txt]
    set nr 0
    regexp {(\d+) refreshes of written rows by the timer} $txt -> nr
    ok "pattern test ($src): the timer refreshed every written row at least once ($nr refreshes)" [expr {$nr >= 9 && ![string match "*not refreshed*" $txt]}]
}
# the block's top cells with the controller: DRC 0 (hierarchical and flattened), LVS clean
set dr [util::build gcarray layout drc report.txt]
set dt [expr {[file exists $dr] ? [util::slurp $dr] : ""}]
foreach c {gcarray gcarray_c2} {
    ok "$c (core + timer + sequencer): magic drc(full) 0" [regexp -line "^magic $c: 0 \\(flattened 0\\)" $dt]
}
# KLayout's deck (second opinion) on the core, the top cell (the sequencer's kit cells by
# reference) and the flattened top cell the filter top places (kit cells' implants as Magic writes them)
foreach c {gcarray_core gcarray gcarray_flat} {
    ok "$c: KLayout sky130A_mr.drc (feol, beol) 0" [regexp -line "^klayout $c: 0$" $dt] [lsearch -inline -regexp [split $dt \n] "^klayout $c:"]
}
set lr [util::build gcarray layout lvs report.txt]
set lt [expr {[file exists $lr] ? [util::slurp $lr] : ""}]
foreach c {gcarray_flat gcarray_c2_flat} {
    ok "$c: LVS clean against core + timer + sequencer on kit cells" [regexp -line "^$c: clean" $lt]
}
set lo [util::build gcarray layout lvs gcarray_flat.out]
ok "gcarray_flat: the kit cells are compared, not black-boxed" [expr {[file exists $lo] && [regexp {Flattening unmatched subcell sky130_fd_sc_hd__dfrtp_1} [util::slurp $lo]] && ![regexp -nocase {sky130_fd_sc_hd__\S+ .*black box} [util::slurp $lo]]}]
# the planted faults, each caught by its catcher
set ff [util::build gcarray faults.tsv]
foreach line [lrange [split [string trim [util::slurp $ff]] \n] 1 end] {
    lassign [split $line \t] name exp seen caught
    if {$caught eq "info"} continue
    ok "fault caught: $name by $exp" [expr {$caught eq "yes"}] $seen
}
# the pattern table (word x corner/temperature x netlist) of the short form: the checkerboard at
# ff/85 C on both netlists, and the time to first error without refresh beside it
set pt [util::build gcarray pattern_table.txt]
set ptx [expr {[file exists $pt] ? [util::slurp $pt] : ""}]
ok "pattern table: checkerboard at ff/85 passes on both netlists" [regexp -line {^checker\s.*\mP/P\M} $ptx] [lindex [regexp -inline -line {^checker.*$} $ptx] 0]
ok "pattern table: time to first error without refresh given" [regexp {Time to first read-back error with refresh switched off \([^)]*\): [>=]*[0-9.]+ us} $ptx]
# the behavioural Verilog of the top cell: its Icarus tests against the sequencer's RTL
set vr [util::build gcarray views report.txt]
set vtx [expr {[file exists $vr] ? [util::slurp $vr] : ""}]
ok "views: the top cell's LEF, LVS netlist and Verilog ports agree" [regexp {gcarray \(top cell\): ports: } $vtx]
ok "views: top-cell model, six words with refresh, against the RTL every clock" [regexp {gcarray \(top\) verilog vectors \(the six corner words[^)]*\): pass \(compared \d+ clocks, 0 mismatches} $vtx]
ok "views: top-cell model without refresh loses every word" [regexp {gcarray \(top\) verilog vectors \(the timer stopped[^)]*\): pass} $vtx]
# the area analysis in docs/hand-analysis.md sec. 6.5 is the tool's output
set doc [util::slurp [file join $root docs hand-analysis.md]]
set a [string first "<!-- gcarray area -->" $doc]
set body ""
if {$a >= 0} {
    set b0 [expr {[string first "```\n" $doc $a] + 4}]
    set b1 [string first "```" $doc $b0]
    set body [string trim [string range $doc $b0 [expr {$b1 - 1}]]]
}
set af [util::build gcarray layout area_analysis.txt]
ok "docs: the area analysis (sec. 6.5) matches the tool" [expr {[file exists $af] && $body eq [string trim [util::slurp $af]]}]
