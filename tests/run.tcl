#!/usr/bin/env tclsh
# make test: the CI check.  Short form of every bench, the table held at every corner, sign-off,
# planted faults, and tests that the checks themselves fail on broken input.
# Ends with "N passed, N failed, N skipped".
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require oddtap::util
package require oddtap::spec
set ::pass 0; set ::fail 0; set ::skip 0; set ::stage_times {}
set ::oddtap [file join $root bin oddtap]
set ::jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : 0}]

proc ok {name cond {why ""}} {
    if {$cond} { incr ::pass; puts "PASS $name" } else { incr ::fail; puts "FAIL $name[expr {$why ne "" ? ": $why" : ""}]" }
    flush stdout
}
proc skip {name why} { incr ::skip; puts "SKIP $name: $why"; flush stdout }
# run oddtap; returns {rc stdout stderr}
proc oddtap {args} {
    set rc [catch {exec tclsh $::oddtap {*}$args 2>@stderr} out opts]
    set code 0
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
    }
    return [list $code $out]
}
proc oddtap_err {args} {
    set f [file join [util::build] test_stderr.txt]
    file mkdir [util::build]
    set rc [catch {exec tclsh $::oddtap {*}$args 2> $f} out opts]
    set code 0
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
    }
    return [list $code [string trim [util::slurp $f]]]
}
proc section {s} { puts "== $s"; flush stdout }
set jopt [expr {$::jobs > 0 ? [list --jobs $::jobs] : {}}]
# TESTS=t_45,t_46 runs only those files (development; CI runs all)
set only [expr {[info exists env(TESTS)] ? [split $env(TESTS) ,] : {}}]
foreach f [lsort [glob [file join $root tests t_*.tcl]]] {
    if {[llength $only] && [lsearch -exact $only [lindex [split [file tail $f] _] 0]_[lindex [split [file tail $f] _] 1]] < 0} continue
    # (the test files run at this level and may reuse these names: kept in ::stage)
    set ::stage [list [file rootname [file tail $f]] [clock seconds] $::pass $::fail]
    source $f
    lassign $::stage sn st p0 f0
    lappend ::stage_times [list $sn [expr {[clock seconds] - $st}] [expr {$::pass - $p0}] [expr {$::fail - $f0}]]
}
# per-stage time table (CI budget: well inside 60 min on 2 cores)
puts "== time per stage (s)"
set tot 0
foreach x $::stage_times {
    lassign $x n dt np nf
    incr tot $dt
    puts [format "   %-22s %6d s   %4d passed %3d failed" $n $dt $np $nf]
}
puts [format "   %-22s %6d s (%.1f min)" total $tot [expr {$tot/60.0}]]
puts "$::pass passed, $::fail failed[expr {$::skip ? ", $::skip skipped" : ""}]"
exit [expr {$::fail > 0}]
