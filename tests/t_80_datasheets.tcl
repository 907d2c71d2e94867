section "datasheets: the committed pages against what this run measures"
# The gain cell's page was built by t_40 (oddtap datasheet gaincell --short), the MDAC's by t_70,
# the delay line's by t_72, the charge amplifier's by t_74 and the clock generator's by t_78
# (oddtap datasheet BLOCK --short), from this run's results; the array's is built here from
# t_45's and t_46's runs, the tap slice's from t_79's layout, sign-off and views, and the filter's
# again here (t_76 built it before t_79 recorded the top's area rows).
# With TESTS= (development) a block whose test did not run in this selection has no results in
# the build: its checks are skipped, not failed (CI runs every file).
# Each committed page's short-form table must agree with the table regenerated from this run's results (lib/datasheet/README.md:
# numbers within one unit in the last printed digit, everything else exactly).
package require oddtap::datasheet
set t0 [clock seconds]
set sel [expr {[info exists env(TESTS)] && $env(TESTS) ne ""}]
foreach {b by} {gcarray t_45 tapslice t_79 filter t_76} {
    if {$sel && ![file exists [util::build $b results.tsv]]} {
        skip "oddtap datasheet $b --short" "$by is not in TESTS=$env(TESTS)"
    } else {
        lassign [oddtap datasheet $b --short {*}$jopt] rc out
        ok "oddtap datasheet $b --short" [expr {$rc == 0}] [lindex [split [string trim $out] \n] end]
    }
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
    # (a block without benches of its own, the tap slice: its rows are layout rows, measured the
    # same in both forms)
    set benches [expr {[info commands ::${b}::blk::sim] ne ""}]
    ok "$b: this run's results are short-form" [expr {[datasheet::results_form $res] eq "short" || !$benches}]
    set now [datasheet::table $b $res]
    # every point the short form measures by design was measured (the others are `full only`)
    set nod [lmap r $now {expr {[dict get $r verdict] eq "NO DATA" ? "[dict get $r id] [dict get $r corner] [dict get $r temp]" : [continue]}}]
    ok "$b: every point of the short form has data ([llength $now] rows, [llength [lsearch -all -exact [lmap r $now {dict get $r verdict}] {full only}]] full only)" \
        [expr {![llength $nod]}] "NO DATA at: [join [lrange $nod 0 7] {; }]"
    set was [datasheet::committed $b short]
    ok "$b: docs/datasheets/$b.md has a short-form table" [expr {[llength $was] > 0}]
    set diff [datasheet::compare $was $now]
    ok "$b: committed datasheet agrees with this run ([llength $now] rows, short form)" [expr {[llength $was] && ![llength $diff]}] \
        "[llength $diff] difference(s): [join [lrange $diff 0 7] {; }] (make test, then oddtap datasheet BLOCK --publish --short, or make run and make datasheets; commit docs/datasheets)"
    # the comparison fails on a stale page: a copy of the committed page with one figure of its
    # short-form table moved 10 % or ten units in its last digit, whichever is more (far beyond the
    # one-unit tolerance), and one `full only`
    # verdict made NO DATA where the table has one
    # (the table of this run's form: the short form's, or for a block without benches the full
    # form's, which is what `oddtap datasheet BLOCK --compare` holds its results against)
    set form [datasheet::results_form $res]
    set ctxt [expr {[file exists [datasheet::docdir $b.md]] ? [util::slurp [datasheet::docdir $b.md]] : ""}]
    set a [string first "<!-- oddtap:table $form -->" $ctxt]
    if {[llength $was] && $a < 0} { ok "$b: docs/datasheets/$b.md has a $form-form table for the stale copy" 0 }
    if {[llength $was] && $a >= 0} {
        set lines [split [string range $ctxt $a end] \n]
        set edited {}
        set out [string range $ctxt 0 [expr {$a - 1}]]
        set done_num 0; set done_fo 0
        foreach l $lines {
            set cells [split $l |]
            if {[string match "<!-- /oddtap:table -->*" $l]} { set done_num 1; set done_fo 1 }
            if {[llength $cells] == 15 && [lindex $cells 1] ne " id " && ![string match -* [string trim [lindex $cells 1]]]} {
                set key "[string trim [lindex $cells 1]] [string trim [lindex $cells 2]] [string trim [lindex $cells 3]]"
                foreach {col ci} {schematic 5 extracted 6} {
                    set v [string trim [lindex $cells $ci]]
                    if {!$done_num && [string is double -strict $v] && $v != 0} {
                        lset cells $ci " [format %.4g [expr {$v + max(0.1*abs($v), 10*[datasheet::ulp $v])}]] "
                        lappend edited "$key $col"; set done_num 1
                    }
                }
                if {!$done_fo && [string trim [lindex $cells 12]] eq "full only"} {
                    lset cells 12 " NO DATA "
                    lappend edited "$key verdict"; set done_fo 1
                }
                set l [join $cells |]
            }
            append out "$l\n"
        }
        set sf [file join [util::build] test_stale_$b.md]
        util::spit $sf $out
        set diff [datasheet::compare [datasheet::committed $b $form $sf] $now]
        set named [lmap w $edited {expr {[llength [lsearch -all -glob $diff "$w*"]] ? $w : [continue]}}]
        ok "$b: stale copy of the page ($form-form table edited): the comparison names each edited cell ([join $edited {, }])" \
            [expr {[llength $edited] && [llength $named] == [llength $edited]}] "named [llength $named] of [llength $edited]: [join [lrange $diff 0 3] {; }]"
        lassign [oddtap datasheet $b --compare --against $sf] rc cout
        ok "$b: stale copy: oddtap datasheet $b --compare exits 1" [expr {$rc == 1 && [string match "*disagrees*" $cout]}] "rc=$rc"
        file delete $sf
    }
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
                 chargeamp {bode bode_reset settle mc_abs_residual_mV mc_raw layout} clkgen {phases layout}
                 gcarray {mc_abs_offset_mV mc_offset_mV layout} tapslice {layout}} {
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
# the index holds the area breakdown, generated from the tables (each area row with its hand
# estimate): every block with a page whose table has a row in um2
set idx [util::slurp [datasheet::docdir README.md]]
set ab [string range $idx [string first "## Area breakdown" $idx] end]
# (the filter's drawn area is its top's: the section after it, checked below)
set drawn [lmap b $util::blocks {expr {$b ne "filter" && [datasheet::has_sheet $b] && [llength [lsearch -all -exact [lmap r [spec::rows_for $b] {dict get $r unit}] um2]] ? $b : [continue]}}]
set want [lmap b $drawn {expr {[regexp -line "^\\| $b \\| \\S+ \\|" $ab] ? [continue] : $b}}]
ok "docs/datasheets/README.md: area breakdown lists each drawn block ([join $drawn {, }])" [expr {[string match "## Area breakdown*" $ab] && ![llength $want]}] "missing: $want"
# the index's area of the filter top: the figures this run's top recorded (t_79)
set fres [expr {[file exists [util::build filter results.tsv]] ? [spec::results filter] : {}}]
set ta ""; set tp ""
foreach x $fres { if {[dict get $x id] eq "top.area"} { set ta [dict get $x measured] }; if {[dict get $x id] eq "top.area_tap"} { set tp [dict get $x measured] } }
if {$ta eq ""} {
    skip "README.md: the filter top's area" "no filter top in this build (t_79 not in TESTS)"
} else {
    set sec [string range $idx [string first "## Area of the filter top" $idx] end]
    ok "docs/datasheets/README.md: the filter top's area as this run drew it (top.area $ta um2, $tp um2 per tap)" \
        [expr {[string first "## Area of the filter top" $idx] >= 0 && [string first "recorded top.area $ta um2, top.area_tap $tp um2" $sec] >= 0 && ![string match "*has not been built*" $sec]}] \
        "republish the index (oddtap datasheet BLOCK --publish, or --publish --short)"
}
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
# the tolerance, as stated: one unit in the last printed digit, bounds and text exactly
ok "tolerance: 0.1234 agrees with 0.1235, not with 0.1236" [expr {[datasheet::agree 0.1234 0.1235] && ![datasheet::agree 0.1234 0.1236]}]
ok "tolerance: 1.39e-05 agrees with 1.40e-05, not with 1.42e-05" [expr {[datasheet::agree 1.39e-05 1.40e-05] && ![datasheet::agree 1.39e-05 1.42e-05]}]
ok "tolerance: a bound never agrees with a value" [expr {![datasheet::agree >=50 50] && [datasheet::agree >=50 >=50] && ![datasheet::agree PASS FAIL]}]
puts "   (datasheets took [expr {[clock seconds] - $t0}] s)"
