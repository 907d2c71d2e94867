section "weight memory: refresh timer and refresh sequencer (blocks/gcarray/ctrl), short form"
# The short form of ::gcarray::ctrl::run: the timer at tt/27 C and the two extreme corners of its
# hand analysis (schematic and extracted), the sequencer's models against each other, its kit
# cells at transistor level at ss/-40 C, DRC/LVS of both, planted faults; then every recorded
# figure held against spec/table.tsv.
package require oddtap::spec
source [file join $root blocks gcarray ctrl ctrl.tcl]
set t46 [clock seconds]

# the committed flow views (DEF, gate netlist) belong to the RTL the generator writes today
lassign [gcarray::ctrl::flow_current] vok vwhy
ok "sequencer: committed ORFS views are current ($vwhy)" $vok $vwhy

# a generator that cannot meet the periphery's timing says so (one line, user error)
set rc [catch {gcarray::ctrl::seq::params {t_c 30e-9}} msg opts]
ok "sequencer: a clock outside the read window is refused" [expr {$rc && [lindex [dict get $opts -errorcode] 0] eq "ODT"}] $msg

set jn [expr {$::jobs > 0 ? $::jobs : 2}]
set ::spec::form short
if {[catch {gcarray::ctrl::run [dict create short 1 jobs $jn]} rep]} {
    ok "gcarray ctrl short run" 0 [lindex [split $rep \n] 0]
    set last {}
} else {
    ok "gcarray ctrl short run" 1
    set last $::gcarray::ctrl::last
}
puts [string trim $rep]

# --- sequencer: XSPICE vs RTL (Icarus) and ngspice vs Icarus, cycle by cycle
if {[dict exists $last models]} {
    set m [dict get $last models]
    set ic [dict get $m icarus]
    ok "sequencer: Icarus RTL and XSPICE netlist agree ([dict get $ic cycles] clocks)" [dict get $ic ok] "[dict get $ic mismatches] mismatches"
    ok "sequencer: ngspice XSPICE run agrees with Icarus ([dict get $m n] clocks)" [dict get $m ok] [dict get $m first]
    ok "sequencer: the stimulus has refreshes and external cycles" [regexp {ticks (\d+) refreshes (\d+) external (\d+)} [dict get $ic log] -> nt nr ne] \
        [expr {[info exists nr] ? "$nt ticks $nr refreshes $ne external" : ""}]
    ok "sequencer: every tick refreshed a row, external cycles ran" [expr {[info exists nr] && $nr == $nt && $nr >= 5 && $ne >= 5}]
}
# --- transistor-level cells at ss/-40 C: the design clock
if {[dict exists $last cells]} {
    foreach r [dict get $last cells] {
        ok "sequencer cells [dict get $r corner]/[dict get $r temp] C at T_c x [dict get $r scale] match the RTL ([dict get $r n] clocks)" [dict get $r ok] [dict get $r first]
    }
}
# --- DRC / LVS
if {[dict exists $last drc]} {
    set d [dict get $last drc]
    ok "gctimer: magic drc(full) 0 errors" [expr {[dict get $d timer] eq "0"}] [dict get $d why]
    ok "gcseq (flattened): magic drc(full) 0 errors" [expr {[dict get $d seq] eq "0"}] [dict get $d why]
    set l [dict get $last lvs]
    ok "gctimer: LVS clean (pins, sizes)" [dict get $l timer] [dict get $l report]
    ok "gcseq: LVS clean against the ORFS netlist and the kit cells" [dict get $l seq] [dict get $l report]
}
# --- planted faults, each caught by its catcher
if {[dict exists $last faults]} {
    foreach frow [dict get $last faults] {
        lassign $frow name exp seen caught
        ok "fault caught: $name by $exp" [expr {$caught eq "yes"}] $seen
    }
}
# --- the table, at the points this run measured
set res [spec::results gcarray]
set pts [expr {[dict exists $last points] ? [dict get $last points] : {}}]
proc t46_get {res id c t s} {
    foreach x $res {
        if {[dict get $x id] eq $id && [dict get $x corner] eq $c && [dict get $x temp] eq $t && [dict get $x source] eq $s} { return [dict get $x measured] }
    }
    return ""
}
ok "timer: ran at tt/27 C and two extreme corners" [expr {[llength $pts] >= 3}] $pts
set epts [expr {[dict exists $last epoints] ? [dict get $last epoints] : {}}]
ok "energy: measured at tt/27 C and the fastest point" [expr {[llength $epts] >= 2}] $epts
foreach p $pts {
    lassign $p c t
    set ids {mem.refresh_period schematic mem.refresh_period pex}
    if {$p in $epts} { lappend ids mem.refresh_energy pex mem.refresh_current pex }
    foreach {id src} $ids {
        set r [spec::row $id]
        set m [t46_get $res $id $c $t $src]
        set j [expr {$m eq "" ? 0 : [spec::judge [dict get $r op] [dict get $r limit] $m]}]
        ok "$id $c $t $src: $m [dict get $r op] [dict get $r limit] [dict get $r unit]" [expr {$j == 1}]
    }
}
foreach {id c t s} {mem.seq_models - - schematic mem.seq_timing ss -40 layout} {
    set m [t46_get $res $id $c $t $s]
    ok "$id $c $t $s: $m" [expr {$m eq "pass"}]
}
set sp [t46_get $res mem.refresh_spread - - pex]
ok "mem.refresh_spread recorded (information): $sp" [string is double -strict $sp]
# the slowest point with the MIM at the kit's high-capacitance corner stays under the limit (the
# fet corners keep the MIM nominal; the guard T0 is for this)
if {[dict exists $last mim_high]} {
    lassign [dict get $last mim_high] pt th
    ok "timer: slowest point $pt with the MIM at its high corner: [expr {$th eq "NA" ? "NA" : [format %.2f [expr {$th*1e6}]]}] us <= [spec::limit mem.refresh_period] us" \
        [expr {$th ne "NA" && $th*1e6 <= [spec::limit mem.refresh_period]}]
} else {
    ok "timer: MIM high-corner point simulated" 0
}

# --- the timer's hand analysis in docs/hand-analysis.md is the tool's output
set doc [util::slurp [file join $root docs hand-analysis.md]]
set a [string first "<!-- gcarray ctrl timer -->" $doc]
set body ""
if {$a >= 0} {
    set b0 [expr {[string first "```\n" $doc $a] + 4}]
    set b1 [string first "```" $doc $b0]
    set body [string trim [string range $doc $b0 [expr {$b1 - 1}]]]
}
set tool [string trim [util::slurp [gcarray::ctrl::dir timer size.txt]]]
ok "docs: the timer's hand analysis (sec. 6.1) matches the tool" [expr {$body eq $tool}]
puts "   (refresh controller short form took [expr {[clock seconds] - $t46}] s)"
