#!/usr/bin/env tclsh
# The early start of the filter's schematic decks (filter::blk::prefetch): tests/run.tcl starts
# this in the background, niced, before the stages that leave a core idle; t_76 waits for it and
# reuses what it ran.  prefetch_filter.tcl ?JOBS? ?full-mem?: full-mem starts the full form's
# memory-path decks (make run's longest) ahead of `bin/oddtap run filter` in the same build.
# Exit 0 when every deck ran clean.
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require oddtap::cli
lassign $argv jobs what
if {$jobs eq ""} { set jobs 1 }
set full [expr {$what eq "full-mem"}]
set ::spec::form [expr {$full ? "full" : "short"}]
if {[catch {
    if {![cli::load_block filter]} { error "no filter block" }
    set bad [filter::blk::prefetch [dict create jobs $jobs short [expr {!$full}] mem_only $full]]
} err]} {
    puts stderr "prefetch_filter: $err"
    exit 1
}
exit [expr {$bad > 0}]
