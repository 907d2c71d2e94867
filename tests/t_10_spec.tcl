section "specification table"
set rows [spec::load]
set fixture [file join $root tests fixtures brief.tsv]
set shared [file normalize [file join $root .. shared spec brief.tsv]]
if {[file exists $shared]} {
    ok "fixture brief.tsv is the brief's current copy" [expr {[util::slurp $shared] eq [util::slurp $fixture]}]
}
set env(ODT_BRIEF) [expr {[file exists $shared] ? $shared : $fixture}]
set brief [spec::load_brief]
ok "brief has rows" [expr {[llength $brief] >= 20}] "[llength $brief] rows"
set probs [spec::validate $rows $brief]
ok "table holds every brief row, figures unchanged, reasons given" [expr {[llength $probs] == 0}] [join $probs "; "]
# every gain-cell row held over temperature is held at all five process corners (issue 7);
# the Monte Carlo and yield rows are held at the worst corner the hand analysis names
foreach r $rows {
    if {[dict get $r corners] ne "-" && [dict get $r block] eq "gaincell" && [llength [split [dict get $r temps] ,]] > 1} {
        set cs [split [dict get $r corners] ,]
        ok "[dict get $r id] held at tt, ss, ff, fs and sf" [expr {[lsort $cs] eq [lsort {tt ss ff fs sf}]}]
    }
}
source [file join $root tests cases spec_breaks.tcl]
foreach {name edit} $spec_breaks {
    set rows [spec::load]
    eval $edit
    ok "table check rejects: $name" [expr {[llength [spec::validate $rows $brief]] > 0}]
}
ok "judge: bound >=50 meets >=20" [expr {[spec::judge >= 20 >=50] == 1}]
ok "judge: bound >=10 does not meet >=20" [expr {[spec::judge >= 20 >=10] == 0}]
ok "judge: bound never meets <=" [expr {[spec::judge <= 20 >=10] == 0}]
ok "judge: NA fails" [expr {[spec::judge <= 20 NA] == 0}]
ok "judge: string ==" [expr {[spec::judge == clean clean] == 1 && [spec::judge == clean not-clean] == 0}]
