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
    "impossible spec"     {size gaincell --refresh 5ms} {*no write-device length*}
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
