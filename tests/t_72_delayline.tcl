# t_72_delayline: the delay line through every verb (short forms), every row of the table at
# every point on the schematic and the extracted netlist, the planted faults, the committed views,
# and checks that must fail on broken input.
section "delay line: short form of every bench, sign-off, faults"
set t0 [clock seconds]
foreach {name args} {
    size      {size delayline}
    schematic {schematic delayline}
    sim       {sim delayline --short}
    layout    {layout delayline}
    drc       {drc delayline}
    lvs       {lvs delayline}
    pex       {pex delayline --short}
    views     {views delayline}
    faults    {faults delayline}
    datasheet {datasheet delayline --short}
} {
    lassign [oddtap {*}$args {*}$jopt] rc out
    ok "oddtap $args" [expr {$rc == 0}] "exit $rc: [lindex [split [string trim $out] \n] end]"
}
# every row of the table at every point, measured and within its limit
set res [spec::results delayline]
foreach r [spec::rows_for delayline] {
    foreach p [spec::points $r] {
        lassign $p c t s
        set m ""
        foreach x $res {
            if {[dict get $x id] eq [dict get $r id] && [dict get $x corner] eq $c && [dict get $x temp] eq $t && [dict get $x source] eq $s} {
                set m [dict get $x measured]
            }
        }
        set j [expr {$m eq "" ? 0 : [spec::judge [dict get $r op] [dict get $r limit] $m]}]
        ok "[dict get $r id] $c $t $s: $m [dict get $r op] [dict get $r limit] [dict get $r unit]" [expr {$j eq "info" || $j == 1}]
    }
}
set ff [util::build delayline faults.tsv]
set nf 0
foreach line [lrange [split [string trim [util::slurp $ff]] \n] 1 end] {
    lassign [split $line \t] name exp seen caught
    incr nf
    ok "fault caught: $name by $exp" [expr {$caught eq "yes"}] $seen
}
ok "five layout faults planted (control, open, short, spacing, mis-sized)" [expr {$nf == 5}] $nf
# the mis-sized switch is a clean size fault: DRC 0 and LVS property errors only
set wl [lsearch -inline -regexp [lrange [split [string trim [util::slurp $ff]] \n] 1 end] {mis-sized}]
ok "mis-sized fault: DRC 0, LVS property errors only" [regexp {\tLVS property only\tdrc=0 lvs=(\S+: properties \([0-9]+\)|property errors)(; (\S+: properties \([0-9]+\)|property errors))*\tyes$} $wl] $wl
# and its catcher refuses what the fault once gave (a pin mismatch, DRC errors) and a clean LVS
package require oddtap::signoff
set pinmix [dict create clean 0 reasons {{f_wide/delayline: pin lists differ {s3} vs {s0}} {f_wide/delayline: properties (1)} {property errors} {top level pin matching failed}}]
set props [dict create clean 0 reasons {{f_wide/delayline: properties (8)} {property errors}}]
ok "catcher 'LVS property only': pin mismatch beside the property error is not caught" [expr {![lindex [signoff::fault_caught {LVS property only} 0 $pinmix] 0]}]
ok "catcher 'LVS property only': DRC errors beside it are not caught" [expr {![lindex [signoff::fault_caught {LVS property only} 2 $props] 0]}]
ok "catcher 'LVS property only': a clean LVS is not caught" [expr {![lindex [signoff::fault_caught {LVS property only} 0 [dict create clean 1 reasons {}]] 0]}]
ok "catcher 'LVS property only': property errors alone, DRC 0, are caught" [lindex [signoff::fault_caught {LVS property only} 0 $props] 0]
lassign [oddtap check delayline] rc out
ok "oddtap check delayline passes" [expr {$rc == 0}] [lindex [split [string trim $out] \n] end]
# the extracted line holds every device (Magic drops the native follower from an extraction that
# follows a full DRC in the same session: the flows keep extraction first)
set pexf [util::build delayline pex delayline_flat_pex.spice]
set ptxt [util::slurp $pexf]
ok "extracted line: 16 native follower fingers, 8 hold capacitors, 18 nfet_01v8_lvt/nfet_01v8 and 1 pfet" \
    [expr {[regexp -all {sky130_fd_pr__nfet_03v3_nvt} $ptxt] == 16 && [regexp -all {sky130_fd_pr__cap_mim_m3_1} $ptxt] == 8 \
        && [regexp -all {sky130_fd_pr__nfet_01v8(_lvt)? } $ptxt] == 18 && [regexp -all {sky130_fd_pr__pfet_01v8 } $ptxt] == 1}]
# the extracted benches see the layout: coupling between slots that the schematic has not
set xs {}; set xp {}
foreach x $res {
    if {[dict get $x id] ne "dl.xtalk"} continue
    lappend [expr {[dict get $x source] eq "pex" ? "xp" : "xs"}] [dict get $x measured]
}
ok "crosstalk: extracted above schematic at every point" [expr {[llength $xp] == 15 && [tcl::mathfunc::min {*}$xp] > [tcl::mathfunc::max {*}$xs]}] "sch $xs pex $xp"
# hand against drawn area (the pitch equations are the layout's)
set hs [util::slurp [util::build delayline layout area.txt]]
ok "stage area: drawn equals hand (D11)" [regexp {= ([0-9.]+) um2 \(hand D11: [0-9.]+ x [0-9.]+ = ([0-9.]+) um2\)} $hs -> a b] $hs
ok "stage area: drawn equals hand (D11), figures" [expr {[info exists a] && [info exists b] && abs($a - $b) < 0.01}]
puts "   (delay-line flow took [expr {[clock seconds] - $t0}] s)"

section "delay line: checks that must fail"
package require oddtap::signoff
# LVS reports a wrong follower width in the stage
set nl [util::build delayline netlist delayline_lvs.spice]
set bad [file join [util::build] test_dl_lvs_bad.spice]
util::spit $bad [regsub {(XMF[^\n]* W=)[0-9.]+} [util::slurp $nl] {\11.26}]
set r [signoff::lvs::run [util::build delayline layout lvs dlstage_lvs.spice] dlstage $bad dlstage [file join [util::build] test_dl_lvs_bad]]
ok "LVS reports a wrong follower width" [expr {![dict get $r clean]}] [dict get $r reasons]
# a failing figure makes the check fail
set tmpb [file join [util::build] test_dl_checkfail]
file delete -force $tmpb
file mkdir [file join $tmpb delayline]
file copy [util::build delayline results.tsv] [file join $tmpb delayline results.tsv]
set env(ODT_BUILD) $tmpb
spec::record delayline dl.xtalk fs 85 pex 0.05
lassign [oddtap check delayline] rc out
ok "check fails on a crosstalk of 0.05 %" [expr {$rc != 0 && [string match "*dl.xtalk*fs*85*FAIL*" $out]}]
unset env(ODT_BUILD)
file delete -force $tmpb
# the committed small views are the ones the flow draws today (timestamps aside)
foreach {f gen} {dlstage.sch xschem/dlstage.sch delayline.sch xschem/delayline.sch delayline.sym xschem/delayline.sym
        dlstage.mag layout/dlstage.mag delayline.lef views/delayline.lef delayline.v views/delayline.v} {
    set a [file join $root blocks delayline views $f]
    set b [util::build delayline $gen]
    set strip {apply {{t} {join [lsearch -all -inline -not -regexp [split $t \n] {^(timestamp|#)}] \n}}}
    ok "committed view $f is current (make views)" [expr {[file exists $a] && [file exists $b] && \
        [{*}$strip [util::slurp $a]] eq [{*}$strip [util::slurp $b]]}]
}
# the CACE datasheet path ran end to end and agrees with the ngspice decks
set ran [util::slurp [util::build delayline cace ran.txt]]
ok "CACE datasheet (dl_hold) ran end to end and passed" [string match "CACE *status pass*" $ran] $ran
set cf [util::build delayline cace_figures.tsv]
set cfig [dict create]
if {[file exists $cf]} {
    foreach line [lrange [split [string trim [util::slurp $cf]] \n] 1 end] { lassign [split $line \t] r k v; dict set cfig $r $k $v }
}
set m ""
foreach x [spec::results delayline] {
    if {[dict get $x id] eq "dl.supply_current" && [dict get $x corner] eq "tt" && [dict get $x temp] eq "85" && [dict get $x source] eq "schematic"} { set m [dict get $x measured] }
}
ok "CACE and the ngspice deck agree on the current at tt 85 C" [expr {[dict exists $cfig idd tt/85] && $m ne "" && abs([dict get $cfig idd tt/85] - $m) < 0.05}] "cace [expr {[dict exists $cfig idd tt/85] ? [dict get $cfig idd tt/85] : "-"}] deck $m"
