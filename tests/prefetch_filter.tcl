#!/usr/bin/env tclsh
# The CI's early start of the filter's schematic decks (filter::blk::prefetch): tests/run.tcl
# starts this in the background, niced, before the stages that leave a core idle; t_76 waits for
# it and reuses what it ran.  Exit 0 when every deck ran clean.
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require oddtap::cli
set ::spec::form short
if {[catch {
    if {![cli::load_block filter]} { error "no filter block" }
    set bad [filter::blk::prefetch [dict create jobs [expr {[llength $argv] ? [lindex $argv 0] : 1}]]]
} err]} {
    puts stderr "prefetch_filter: $err"
    exit 1
}
exit [expr {$bad > 0}]
