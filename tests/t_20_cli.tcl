section "command line"
lassign [oddtap help] rc out
ok "oddtap help" [expr {$rc == 0 && [string match *verbs:* $out]}]
lassign [oddtap help sim] rc out
ok "oddtap help sim" [expr {$rc == 0 && [string match *ngspice* $out]}]
set tmpb [file join [util::build] test_badinput]
file delete -force $tmpb
set env(ODT_BUILD) $tmpb
foreach {name args pat} {
    "unknown block"       {sim nosuchblock}           {*unknown block 'nosuchblock'*}
    "unknown corner"      {sim gaincell --corner xx}  {*unknown corner 'xx'*}
    "temperature range"   {sim gaincell --temp 300}   {*temperature '300' out of range*}
    "unknown verb"        {frob gaincell}             {*unknown verb 'frob'*}
    "impossible spec"     {size gaincell --refresh 50ns} {*shorter than one read and write of each of 8 rows*}
} {
    lassign [oddtap_err {*}$args] rc err
    # progress lines may precede it; the error itself is one line, the last
    set elines [lsearch -all -inline [split $err \n] oddtap:*]
    ok "bad input ($name): exit 2, one line" [expr {$rc == 2 && [llength $elines] == 1 && [string match $pat [lindex [split $err \n] end]]}] "rc=$rc '[lindex [split $err \n] end]'"
}
set save $env(PDK_ROOT)
set env(PDK_ROOT) /nonexistent
lassign [oddtap_err sim gaincell] rc err
set err [lindex [split $err \n] end]
ok "missing PDK: exit 2, one line" [expr {$rc == 2 && [string match "*PDK not found*" $err]}] "rc=$rc '$err'"
set env(PDK_ROOT) $save
set savep $env(PATH)
set env(PATH) [file dirname [info nameofexecutable]]
file delete -force [file join $tmpb gaincell]
lassign [oddtap_err sim gaincell] rc err
set err [lindex [split $err \n] end]
ok "missing tool: exit 2, one line" [expr {$rc == 2 && [string match "*missing tool*" $err]}] "rc=$rc '$err'"
set env(PATH) $savep
set left {}
foreach f [glob -nocomplain -directory $tmpb -types f *] { lappend left $f }
foreach f [glob -nocomplain -directory [file join $tmpb gaincell] *] { lappend left $f }
ok "bad input leaves nothing written" [expr {[llength [glob -nocomplain [file join $tmpb gaincell *]]] == 0}] "$left"
unset env(ODT_BUILD)
file delete -force $tmpb

# every verb of every block either exists or says in one line that it does not (exit 2)
set tmpb [file join [util::build] test_verbs]
file delete -force $tmpb
set env(ODT_BUILD) $tmpb
foreach b $util::blocks {
    lassign [oddtap help $b] rc out
    ok "oddtap help $b lists its verbs" [expr {$rc == 0 && [string match "$b: has *" $out]}] $out
    set lack {}
    regexp {not yet: (.*)$} [string trim $out] -> lack
    foreach v [split [string map {" " ""} $lack] ,] {
        if {$v eq ""} continue
        lassign [oddtap_err $v $b --short] rc err
        set last [lindex [split $err \n] end]
        ok "oddtap $v $b: not built yet, one line, exit 2" \
            [expr {$rc == 2 && [llength [lsearch -all -inline [split $err \n] oddtap:*]] == 1 && [regexp {has no|no rows} $last]}] "rc=$rc '$last'"
    }
}
unset env(ODT_BUILD)
file delete -force $tmpb
# `oddtap run` runs the steps a block has and skips the others (it once ended in an internal
# error on a block without a schematic step): a test double with size and sim only
package require oddtap::cli
namespace eval ::t20blk::blk {
    variable ran {}
    proc size {opts} { variable ran; lappend ran size }
    proc sim {opts} { variable ran; lappend ran sim }
}
set ::util::blocks [concat $::util::blocks t20blk]
set rc [catch {cli::run t20blk [dict create short 1 jobs 1 source schematic]} res]
ok "run skips the steps a block lacks and fails its check without rows" \
    [expr {$rc == 1 && [string match "*no rows*" $res] && $::t20blk::blk::ran eq {size sim}}] "rc=$rc $res ran=$::t20blk::blk::ran"
set ::util::blocks [lrange $::util::blocks 0 end-1]
namespace delete ::t20blk

# `oddtap check` of a block with nothing recorded (delayline and tapslice once printed an empty
# table and exited 0): one line, non-zero exit
set tmpb [file join [util::build] test_checknodata]
file delete -force $tmpb
set env(ODT_BUILD) $tmpb
foreach b {tapslice delayline} {
    lassign [oddtap check $b] rc out
    # (exec adds "child process exited abnormally" to the output of a non-zero exit)
    set ls [lsearch -all -inline -not -exact [split [string trim $out] \n] "child process exited abnormally"]
    ok "oddtap check $b with no recorded data: one line, non-zero exit" \
        [expr {$rc != 0 && [llength $ls] == 1 && [string match "== $b: FAIL: no figure recorded*" [lindex $ls 0]]}] "rc=$rc '[lindex $ls 0]' ([llength $ls] lines)"
}
unset env(ODT_BUILD)
file delete -force $tmpb

# `oddtap sim` prints what it measured against the limits, with the verdict, and exits non-zero
# when a figure fails.  The table is a copy of spec/table.tsv derived here (ODT_TABLE) with one
# limit no figure can meet: mdac.dnl <= -1 LSB (a DNL magnitude is never negative); the run is
# the MDAC's cheapest bench, one point of its short form (about 20 s).
set tmpb [file join [util::build] test_simfail]
file delete -force $tmpb
file mkdir $tmpb
set env(ODT_BUILD) $tmpb
set tab [file join $tmpb table.tsv]
set edited 0
set lines [lmap l [split [util::slurp [spec::table_path]] \n] {
    set cells [split $l \t]
    if {[lindex $cells 0] eq "mdac.dnl" && [lindex $cells 7] eq "<="} { lset cells 9 -1; incr edited }
    join $cells \t
}]
util::spit $tab [join $lines \n]
ok "derived table: mdac.dnl limit set to -1 (one row edited)" [expr {$edited == 1}]
set env(ODT_TABLE) $tab
lassign [oddtap sim mdac --corner tt --temp 27 --short {*}$jopt] rc out
unset env(ODT_TABLE)
set dnl [lsearch -all -inline -regexp [split $out \n] {^mdac\.dnl\s}]
set passed [lsearch -all -inline -regexp [split $out \n] {^mdac\.\S+\s+tt\s+27\s+schematic\s.*\s(PASS|INFO)$}]
ok "oddtap sim mdac (limit unmet): exit 1" [expr {$rc == 1}] "rc=$rc"
ok "oddtap sim prints the failing figure against its limit with FAIL" \
    [expr {[llength $dnl] == 1 && [regexp {^mdac\.dnl\s+tt\s+27\s+schematic\s+([0-9.e+-]+)\s+<=\s+-1\s.*\sFAIL$} [lindex $dnl 0] -> v] && $v >= 0}] [lindex $dnl 0]
ok "oddtap sim prints the other figures with PASS (or INFO) and the count line" \
    [expr {[llength $passed] >= 2 && [regexp -line "^== mdac: [llength $passed] passed, 1 failed$" $out]}] [lindex [split [string trim $out] \n] end]
unset env(ODT_BUILD)
file delete -force $tmpb
