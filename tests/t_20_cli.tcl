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
