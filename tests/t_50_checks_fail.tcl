section "the checks fail on broken input"
package require oddtap::signoff
# a failing figure makes oddtap check fail
set tmpb [file join [util::build] test_checkfail]
file delete -force $tmpb
file mkdir [file join $tmpb gaincell]
file copy [util::build gaincell results.tsv] [file join $tmpb gaincell results.tsv]
set env(ODT_BUILD) $tmpb
spec::record gaincell gc.read_swing tt 85 schematic 50
lassign [oddtap check gaincell] rc out
ok "check fails on a read swing of 50 mV" [expr {$rc != 0 && [string match "*gc.read_swing*tt*85*FAIL*" $out]}]
file copy -force [util::build gaincell results.tsv] [file join $tmpb r.tsv]
set keep {}
foreach l [split [util::slurp [file join $tmpb r.tsv]] \n] { if {![string match "gc.retention*ff*85*schematic*" $l]} { lappend keep $l } }
util::spit [file join $tmpb gaincell results.tsv] [join $keep \n]
lassign [oddtap check gaincell] rc out
ok "check fails on a missing measurement" [expr {$rc != 0 && [string match "*NO DATA*" $out]}]
unset env(ODT_BUILD)
file delete -force $tmpb
# LVS parser on netgen output of a wrong netlist (W of the read device changed)
set nl [util::build gaincell netlist gaincell_lvs.spice]
set bad [file join [util::build] test_lvs_bad.spice]
util::spit $bad [regsub {(XMR .*?W=)[0-9.]+} [util::slurp $nl] {\10.84}]
set r [signoff::lvs::run [util::build gaincell layout lvs gaincell_lvs.spice] gaincell $bad gaincell [file join [util::build] test_lvs_bad]]
ok "LVS reports a wrong read-device width" [expr {![dict get $r clean]}] [dict get $r reasons]
