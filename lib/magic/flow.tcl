# oddtap::magic -- runs Magic in batch from the tool (tclsh side).
#
# The Magic-side helpers live in lib/magic/magic.tcl (namespace odt, sourced inside Magic);
# each block's layout generator in blocks/BLOCK/layout.tcl.  A run writes a script into a
# fresh folder under build/, runs `magic -dnull -noconsole` with the kit's rc file there, and
# returns the lines the script printed as "RESULT key value...".
package provide oddtap::magic 0.1
package require oddtap::util

namespace eval ::magicflow {}

proc ::magicflow::rcfile {} {
    set rc [file join [util::pdk_root] sky130A libs.tech magic sky130A.magicrc]
    if {![file exists $rc]} { util::fail "Magic rc file missing: $rc" }
    return $rc
}

# Run BODY (Magic Tcl) in DIR after sourcing the helpers and the block's generator.
# Returns dict: results (key -> value list), log.
proc ::magicflow::run {block dir body} {
    util::need_tool magic
    file mkdir $dir
    set root [util::root]
    set s "source [file join $root lib magic magic.tcl]\n"
    set gen [file join $root blocks $block layout.tcl]
    if {[file exists $gen]} { append s "source $gen\n" }
    append s "if {\[catch {\n$body\n} err\]} { puts \"RESULT error \$err\" }\nquit -noprompt\n"
    util::spit [file join $dir run.tcl] $s
    # stdin from /dev/null: a prompt (Magic asks on stdin, e.g. for a file name) gets EOF, never
    # a line of the caller's input
    lassign [util::run [list magic -dnull -noconsole -rcfile [rcfile] run.tcl < /dev/null] $dir] code log
    if {[string match "*child killed*" $log]} {
        # Magic 8.3 has been seen to segfault now and then in batch DRC; one rerun, then fail
        util::progress $block "magic crashed ([lindex [split [string trim $log] \n] end]); running it once more"
        util::spit [file join $dir run_crash.log] $log
        lassign [util::run [list magic -dnull -noconsole -rcfile [rcfile] run.tcl < /dev/null] $dir] code log
        if {[string match "*child killed*" $log]} { util::fail "magic ($block) crashed twice: see [file join $dir run.log]" }
    }
    util::spit [file join $dir run.log] $log
    set res [dict create]
    foreach line [split $log \n] {
        if {[regexp {^RESULT (\S+) ?(.*)$} $line -> k v]} { dict set res $k $v }
    }
    if {[dict exists $res error]} { util::fail "magic ($block): [dict get $res error]" }
    return [dict create results $res log $log]
}
