section "datasheets: the committed pages against what this run measures"
# The gain cell's page was built by t_40 (oddtap datasheet gaincell --short), the MDAC's by t_70,
# the delay line's by t_72 and the charge amplifier's by t_74 (oddtap datasheet
# mdac|delayline|chargeamp --short), from this run's results; the array's is built here from
# t_45's read-back runs.  With TESTS= (development) a block whose test did not run in this
# selection has no results in the build: its checks are skipped, not failed (CI runs every file).
# Each committed page's short-form table must agree with the table regenerated from this run's results (lib/datasheet/README.md:
# numbers within one unit in the last printed digit, everything else exactly).
package require oddtap::datasheet
set t0 [clock seconds]
set sel [expr {[info exists env(TESTS)] && $env(TESTS) ne ""}]
if {$sel && ![file exists [util::build gcarray results.tsv]]} {
    skip "oddtap datasheet gcarray --short" "t_45 is not in TESTS=$env(TESTS)"
} else {
    lassign [oddtap datasheet gcarray --short {*}$jopt] rc out
    ok "oddtap datasheet gcarray --short" [expr {$rc == 0}] [lindex [split [string trim $out] \n] end]
}
set skipped {}
foreach b $util::blocks {
    if {![datasheet::has_sheet $b]} continue
    if {$sel && ![file exists [util::build $b results.tsv]]} {
        skip "$b: datasheet checks" "its test is not in TESTS=$env(TESTS) (no build/$b/results.tsv)"
        lappend skipped $b
        continue
    }
    datasheet::load_sheet $b
    set md [datasheet::outdir $b.md]
    ok "$b: page built in build/datasheets" [file exists $md]
    if {![file exists $md]} continue
    # every picture the built page names was drawn
    set txt [util::slurp $md]
    set pics [regexp -all -inline {\!\[[^\]]*\]\(([^)]+\.png)\)} $txt]
    set missing [lmap {- f} $pics {expr {[file exists [datasheet::outdir $f]] ? [continue] : $f}}]
    ok "$b: built page's [expr {[llength $pics]/2}] pictures exist" [expr {[llength $pics] && ![llength $missing]}] "missing: $missing"
    set res [spec::results $b]
    ok "$b: this run's results are short-form" [expr {[datasheet::results_form $res] eq "short"}]
    set now [datasheet::table $b $res]
    set was [datasheet::committed $b short]
    ok "$b: docs/datasheets/$b.md has a short-form table" [expr {[llength $was] > 0}]
    set diff [datasheet::compare $was $now]
    ok "$b: committed datasheet agrees with this run ([llength $now] rows, short form)" [expr {[llength $was] && ![llength $diff]}] \
        "[llength $diff] difference(s): [join [lrange $diff 0 7] {; }] (make test, make run, make datasheets; commit docs/datasheets)"
    # the committed page: its full-form table and every picture it names
    ok "$b: docs/datasheets/$b.md is committed" [file exists [datasheet::docdir $b.md]]
    if {![file exists [datasheet::docdir $b.md]]} continue
    set ctxt [util::slurp [datasheet::docdir $b.md]]
    ok "$b: committed page has its full-form table" [expr {[llength [datasheet::parse_md $ctxt full]] > 0}]
    set pics [regexp -all -inline {\!\[[^\]]*\]\(([^)]+\.png)\)} $ctxt]
    set missing [lmap {- f} $pics {expr {[file exists [datasheet::docdir $f]] ? [continue] : $f}}]
    ok "$b: committed page's [expr {[llength $pics]/2}] pictures are committed" [expr {[llength $pics] && ![llength $missing]}] "missing: $missing"
    ok "$b: committed page was built by the full run" [string match "*<!-- oddtap:built full -->*" $ctxt]
}
# the MDAC's and the delay line's pages hold the plots a designer looks at (each drawn by this run)
foreach {b pics} {mdac {codes par_bit mc_DNL_LSB mc_INL_LSB layout} delayline {hold hold_pex budget mc_abs_gain_dev_pct layout}
                 chargeamp {bode bode_reset settle mc_abs_residual_mV mc_raw layout}} {
    if {$b in $skipped} continue
    set missing [lmap p $pics {expr {[file exists [datasheet::outdir $b $p.png]] && [string match "*($b/$p.png)*" [util::slurp [datasheet::outdir $b.md]]] ? [continue] : $p}}]
    ok "$b: page shows [join $pics {, }]" [expr {![llength $missing]}] "missing: $missing"
}
ok "mdac, delayline: no superseded datasheet of their own" [expr {![file exists [file join $root blocks delayline datasheet.md]] && \
    ![regexp {proc ::(mdac|delayline)::blk::datasheet } "[util::slurp [file join $root blocks mdac block.tcl]][util::slurp [file join $root blocks delayline block.tcl]]"]}]
ok "chargeamp: no superseded datasheet of its own" [expr {![regexp {proc ::chargeamp::blk::datasheet } [util::slurp [file join $root blocks chargeamp block.tcl]]]}]
# the charge amplifier's page: the plots show both netlists (the extracted netlist ran at three
# corners in t_74) and the settling curves reach the end of the amplify phase
if {"chargeamp" ni $skipped} {
    set st [file join [datasheet::outdir chargeamp] settle.tsv]
    set bt [file join [datasheet::outdir chargeamp] bode.tsv]
    set nets {}
    foreach f [list $st $bt] { if {[file exists $f]} { foreach r [spec::read_tsv $f] { if {[dict get $r netlist] ni $nets} { lappend nets [dict get $r netlist] } } } }
    ok "chargeamp: Bode and settling data on the schematic and the extracted netlist" [expr {"schematic" in $nets && "extracted" in $nets}] "netlists: $nets"
    set late 0
    if {[file exists $st]} { foreach r [spec::read_tsv $st] { if {[dict get $r t_ns] > 490 && [dict get $r err_pct] ne ""} { incr late } } }
    ok "chargeamp: settling curves reach past the end of the amplify phase" [expr {$late > 0}]
}
# the index holds the area breakdown, generated from the tables (each area row with its hand estimate)
set idx [util::slurp [datasheet::docdir README.md]]
set ab [string range $idx [string first "## Area breakdown" $idx] end]
set want [lmap b {gaincell mdac delayline chargeamp} {expr {[regexp -line "^\\| $b \\| \\S+ \\|" $ab] ? [continue] : $b}}]
ok "docs/datasheets/README.md: area breakdown lists each drawn block" [expr {[string match "## Area breakdown*" $ab] && ![llength $want]}] "missing: $want"
# the index: one line per block
set idx [util::slurp [datasheet::docdir README.md]]
set nol [lmap b $util::blocks {expr {[regexp -line "^\\| $b \\|" $idx] ? [continue] : $b}}]
ok "docs/datasheets/README.md has one line per block" [expr {![llength $nol]}] "missing: $nol"

# The comparison fails on a stale page: tests/cases/datasheet_stale_gaincell.md is a copy of the
# committed page with three figures of its short-form table edited (a read swing, a retention
# bound, a verdict) and one row removed.
if {"gaincell" in $skipped} {
    skip "stale gaincell page" "t_40 is not in TESTS"
} else {
    set stale [file join $root tests cases datasheet_stale_gaincell.md]
    set now [datasheet::table gaincell]
    set diff [datasheet::compare [datasheet::committed gaincell short $stale] $now]
    set want {{gc.read_swing tt 27 schematic} {gc.retention ss 85 schematic} {gc.read_time ff -40 verdict} {gc.write_time sf 85: measured now}}
    set seen [lmap w $want {expr {[llength [lsearch -all -glob $diff "$w*"]] ? $w : [continue]}}]
    ok "stale page: the comparison names each edited figure" [expr {[llength $seen] == [llength $want]}] "named [llength $seen] of [llength $want]: [join [lrange $diff 0 5] {; }]"
    lassign [oddtap datasheet gaincell --compare --against $stale] rc out
    ok "stale page: oddtap datasheet gaincell --compare exits 1" [expr {$rc == 1 && [string match "*disagrees*" $out]}] "rc=$rc"
    lassign [oddtap datasheet gaincell --compare] rc out
    ok "committed page: oddtap datasheet gaincell --compare exits 0" [expr {$rc == 0}] [lindex [split [string trim $out] \n] end]
    # extracted figures are reproducible because the parasitic elements are written in one order
    # whatever order Magic wrote them in: the extracted tile with its C lines reversed comes out the same
    package require oddtap::signoff
    set pf [util::build gaincell pex gcb4x2_flat_pex.spice]
    if {[file exists $pf]} {
        set ls [split [util::slurp $pf] \n]
        set ix [lsearch -all -regexp $ls {^C[0-9]+ }]
        set cs [lmap i $ix {lindex $ls $i}]
        set rev [concat [lrange $ls 0 [expr {[lindex $ix 0] - 1}]] [lreverse $cs] [lrange $ls [expr {[lindex $ix end] + 1}] end]]
        set tmpf [file join [util::build] test_canon.spice]
        util::spit $tmpf [join $rev \n]
        signoff::canon_parasitics $tmpf
        ok "extracted netlist: parasitics in one order whatever Magic's order ([llength $cs] C lines)" \
            [expr {[llength $cs] > 10 && [string trim [util::slurp $tmpf]] eq [string trim [util::slurp $pf]]}]
        file delete $tmpf
    } else {
        ok "extracted netlist present for the order check" 0 $pf
    }
}
if {"mdac" in $skipped} {
    skip "stale MDAC page" "t_70 is not in TESTS"
} else {
    # the same on the MDAC's page: its committed page with one extracted DNL edited (written here)
    set smd [file join [util::build] test_stale_mdac.md]
    set mtxt [util::slurp [datasheet::docdir mdac.md]]
    set a [string first "<!-- oddtap:table short -->" $mtxt]
    set i [string first "| mdac.dnl | tt | 27 |" $mtxt $a]
    if {$a >= 0 && $i >= 0} {
        set e [string first \n $mtxt $i]
        set cells [split [string range $mtxt $i [expr {$e - 1}]] |]
        lset cells 6 " 0.4999 "
        util::spit $smd "[string range $mtxt 0 [expr {$i - 1}]][join $cells |][string range $mtxt $e end]"
        set diff [datasheet::compare [datasheet::committed mdac short $smd] [datasheet::table mdac]]
        ok "stale MDAC page: the comparison names the edited extracted DNL" [expr {[llength [lsearch -all -glob $diff "mdac.dnl tt 27 extracted*"]] == 1}] [join [lrange $diff 0 3] {; }]
        file delete $smd
    } else {
        ok "stale MDAC page: the committed page has an mdac.dnl tt 27 row" 0
    }
}
# the same on the charge amplifier's page: its committed page with one settling error edited
if {"chargeamp" in $skipped} {
    skip "stale charge-amplifier page" "t_74 is not in TESTS"
} else {
    set sca [file join [util::build] test_stale_chargeamp.md]
    set ctxt [util::slurp [datasheet::docdir chargeamp.md]]
    set a [string first "<!-- oddtap:table short -->" $ctxt]
    set i [string first "| amp.settle_err | tt | 27 |" $ctxt $a]
    if {$a >= 0 && $i >= 0} {
        set e [string first \n $ctxt $i]
        set cells [split [string range $ctxt $i [expr {$e - 1}]] |]
        # the schematic figure (cell 5 of the split line) 10 % larger: far beyond the one-unit tolerance
        set v [string trim [lindex $cells 5]]
        lset cells 5 " [expr {[string is double -strict $v] ? [format %.4g [expr {$v*1.1 + 1e-6}]] : 1}] "
        util::spit $sca "[string range $ctxt 0 [expr {$i - 1}]][join $cells |][string range $ctxt $e end]"
        set diff [datasheet::compare [datasheet::committed chargeamp short $sca] [datasheet::table chargeamp]]
        ok "stale charge-amplifier page: the comparison names the edited settling error" [expr {[llength [lsearch -all -glob $diff "amp.settle_err tt 27 schematic*"]] == 1}] [join [lrange $diff 0 3] {; }]
        lassign [oddtap datasheet chargeamp --compare --against $sca] rc out
        ok "stale charge-amplifier page: oddtap datasheet chargeamp --compare exits 1" [expr {$rc == 1 && [string match "*disagrees*" $out]}] "rc=$rc"
        file delete $sca
    } else {
        ok "stale charge-amplifier page: the committed page has an amp.settle_err tt 27 row" 0
    }
}
# the tolerance, as stated: one unit in the last printed digit, bounds and text exactly
ok "tolerance: 0.1234 agrees with 0.1235, not with 0.1236" [expr {[datasheet::agree 0.1234 0.1235] && ![datasheet::agree 0.1234 0.1236]}]
ok "tolerance: 1.39e-05 agrees with 1.40e-05, not with 1.42e-05" [expr {[datasheet::agree 1.39e-05 1.40e-05] && ![datasheet::agree 1.39e-05 1.42e-05]}]
ok "tolerance: a bound never agrees with a value" [expr {![datasheet::agree >=50 50] && [datasheet::agree >=50 >=50] && ![datasheet::agree PASS FAIL]}]
puts "   (datasheets took [expr {[clock seconds] - $t0}] s)"
