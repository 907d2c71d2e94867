# t_74_chargeamp: the charge amplifier through every verb, short forms: hand analysis, schematic,
# benches at every point of the table (schematic and extracted), layout, full DRC, guard ring,
# LVS, extraction, views, planted faults, CACE datasheet, the check; and that the checks bite.
section "charge amplifier: short form of every bench, sign-off, faults"
set t0 [clock seconds]
set steps {
    size      {size chargeamp}
    schematic {schematic chargeamp}
    sim       {sim chargeamp --short}
    layout    {layout chargeamp}
    drc       {drc chargeamp}
    lvs       {lvs chargeamp}
    pex       {pex chargeamp --short}
    views     {views chargeamp}
    faults    {faults chargeamp}
    datasheet {datasheet chargeamp --short}
}
foreach {name args} $steps {
    lassign [oddtap {*}$args {*}$jopt] rc out
    ok "oddtap $args" [expr {$rc == 0}] "exit $rc: [lindex [split [string trim $out] \n] end]"
}
# every row and point of the table, schematic and extracted
set res [spec::results chargeamp]
foreach r [spec::rows_for chargeamp] {
    foreach p [spec::points $r] {
        lassign $p c t s
        set m ""
        foreach x $res {
            if {[dict get $x id] eq [dict get $r id] && [dict get $x corner] eq $c && [dict get $x temp] eq $t && [dict get $x source] eq $s} {
                set m [dict get $x measured]
            }
        }
        set j [expr {$m eq "" ? 0 : [spec::judge [dict get $r op] [dict get $r limit] $m]}]
        ok "[dict get $r id] $c $t $s: $m [dict get $r op] [dict get $r limit] [dict get $r unit] (brief [dict get $r brief])" \
            [expr {$j eq "info" || $j == 1}]
    }
}
# the extracted netlist is held at three corners or more
set pc {}
foreach x $res { if {[dict get $x source] eq "pex" && [dict get $x id] eq "amp.settle_err"} { lappend pc [dict get $x corner] } }
ok "settling held on the extracted netlist at three corners or more" [expr {[llength [lsort -unique $pc]] >= 3}] [lsort -unique $pc]
# planted faults, each caught by its catcher
set ff [util::build chargeamp faults.tsv]
set nf 0
foreach line [lrange [split [string trim [util::slurp $ff]] \n] 1 end] {
    lassign [split $line \t] name exp seen caught
    incr nf
    ok "fault caught: $name by $exp" [expr {$caught eq "yes"}] $seen
}
ok "five fault rows (control + four faults)" [expr {$nf == 5}]
set ran [util::slurp [util::build chargeamp cace ran.txt]]
ok "CACE datasheet ran end to end" [string match "CACE *status pass*" $ran] $ran
lassign [oddtap check chargeamp] rc out
ok "oddtap check chargeamp passes" [expr {$rc == 0}] [lindex [split [string trim $out] \n] end]
puts "   (charge-amplifier flow took [expr {[clock seconds] - $t0}] s)"

section "charge amplifier: the checks bite"
package require oddtap::spice
package require oddtap::magic
source [file join $root blocks chargeamp block.tcl]
# the settling figure fails when the phase is too short for the loop: 8 MS/s at ss, 85 C
set b [chargeamp::blk::bench_params [dict create T 125e-9 temps 85 ncyc 2 text 0.5e-6 div 1000]]
set d [spice::deck [util::build chargeamp sim_bite] tran ss 85 [cabench::tran [chargeamp::blk::netlist schematic] chargeamp $b]]
set j [lindex [spice::run [list [dict create deck $d block chargeamp label "settling at 8 MS/s (must fail)"]] $::jobs] 0]
set f [chargeamp::blk::figs_at [dict get $j figures] 0]
set s [chargeamp::blk::sizes]
set e [expr {[chargeamp::blk::all_num $f {anom aext bnom bext}] ? 100.0*max(abs([dict get $f anom]-[dict get $f aext]), abs([dict get $f bnom]-[dict get $f bext]))/[dict get $s vopk] : "NA"}]
ok "settling error at 8 MS/s exceeds the limit ($e %)" [expr {[string is double -strict $e] && $e > [spec::limit amp.settle_err]}]
# the guard-ring check fails on the block when the rings' nets are swapped (a p-tap ring on vdd
# would not guard the nfets); a cut ring is tested on small cases in t_60
source [file join $root lib signoff rules.tcl]
set g [signoff::rules::guard_ring [util::build chargeamp layout] chargeamp vdd vss]
ok "guard-ring check fails on the block against swapped supply nets" [expr {![dict get $g pass]}] [lrange [dict get $g reasons] 0 1]
# the committed views are the ones the flow draws today
foreach {f gen} {chargeamp.sch xschem/chargeamp.sch chargeamp.sym xschem/chargeamp.sym chargeamp.lef layout/lef/chargeamp.lef chargeamp.v views/chargeamp.v} {
    set a [file join $root blocks chargeamp views $f]
    set b [util::build chargeamp $gen]
    set strip {apply {{t} {join [lsearch -all -inline -not -regexp [split $t \n] {^(timestamp|#)}] \n}}}
    ok "committed view chargeamp/$f is current" [expr {[file exists $a] && [file exists $b] && [{*}$strip [util::slurp $a]] eq [{*}$strip [util::slurp $b]]}]
}
