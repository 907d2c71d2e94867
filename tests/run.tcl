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
# The filter's schematic decks (t_76) are the longest single runs of the CI: they start in the
# background, at the lowest priority, once the gain cell's stage (t_40, whose characterisation
# the memory's netlist takes) is done, and use what the stages between leave idle of the two
# cores; t_76 waits for them (prefetch_wait) and reuses every deck whose text and netlists are
# unchanged (filter::blk::run_cached).  Log: build/prefetch_filter.log.
set ::prefetch ""; set ::prefetch_started 0
proc prefetch_start {} {
    set ::prefetch_started 1
    set log [file join [util::build] prefetch_filter.log]
    file mkdir [util::build]
    set done [file join [util::build] prefetch_filter.done]
    file delete -force $done
    set sh "nice -n 19 tclsh [list [file join $::root tests prefetch_filter.tcl]] 2 > [list $log] 2>&1; echo \$? > [list $done]"
    set ::prefetch [list [exec sh -c $sh &] $done $log [clock seconds]]
    puts stderr "\[[clock format [clock seconds] -format %H:%M:%S]\] make test: the filter's schematic decks started in the background (log $log)"
}
# 1 when the background decks ended clean (or none were started), 0 otherwise
proc prefetch_wait {} {
    if {$::prefetch eq ""} { return 1 }
    lassign $::prefetch pid done log ts
    set tw [clock seconds]; set last $tw
    while {![file exists $done] && [file isdirectory /proc/$pid] && ![string match "*Z*" [lindex [split [util::slurp /proc/$pid/stat] " "] 2]]} {
        if {[clock seconds] - $last >= 60} {
            set last [clock seconds]
            puts stderr "\[[clock format $last -format %H:%M:%S]\] make test: waiting for the filter's background decks ([expr {$last - $ts}] s since their start)"
        }
        after 2000
    }
    set rc [expr {[file exists $done] ? [string trim [util::slurp $done]] : "none"}]
    puts "   (the filter's background decks: exit $rc, [expr {[clock seconds] - $ts}] s since their start, waited [expr {[clock seconds] - $tw}] s)"
    set ::prefetch ""
    return [expr {$rc eq "0"}]
}
set want76 [expr {![llength $only] || "t_76" in $only}]
foreach f [lsort [glob [file join $root tests t_*.tcl]]] {
    if {$want76 && !$::prefetch_started && [string compare [file tail $f] t_41] > 0} { prefetch_start }
    if {[llength $only] && [lsearch -exact $only [lindex [split [file tail $f] _] 0]_[lindex [split [file tail $f] _] 1]] < 0} continue
    set t0 [clock seconds]
    set p0 $::pass; set f0 $::fail
    # (a test file may set f, t0, p0 or f0 itself: the stage's name and counters are kept apart)
    set ::stage [list [file rootname [file tail $f]] $t0 $p0 $f0]
    source $f
    lassign $::stage sn st sp sf
    lappend ::stage_times [list $sn [expr {[clock seconds] - $st}] [expr {$::pass - $sp}] [expr {$::fail - $sf}]]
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
