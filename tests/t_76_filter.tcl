# t_76_filter: the eight-tap filter (delay line + 8 MDACs + CDS charge amplifier, transistor
# level) measured as a filter, short forms: the composed netlists (the filter, and the filter
# through the memory: tap slices, wsel, the gain-cell core), one deck per point of the table on the
# schematic (at tt the weights written into the memory and held by refresh, the rest on ideal
# weight sources) and on the blocks' extracted netlists, the planted half-MSB fault, the
# datasheet; that the measurement bites on made-up data and that the memory path's plan gives
# every MDAC its weight in every measured period.
section "filter: weights and nulls (short form; tt through the memory), extracted, fault"
set t0 [clock seconds]
# (the extracted deck first: the schematic decks and the fault's may still be running in the
# background, tests/run.tcl prefetch_start; they are waited for before the steps that reuse them)
set steps {
    size      {size filter}
    schematic {schematic filter}
    pex       {pex filter --short}
    sim       {sim filter --short}
    faults    {faults filter --short}
    datasheet {datasheet filter --short}
}
foreach {name args} $steps {
    # (a deck that failed there runs again in the step: the step's result is the check)
    if {$name eq "sim"} { prefetch_wait }
    set ts [clock seconds]
    lassign [oddtap {*}$args {*}$jopt] rc out
    ok "oddtap $args ([expr {[clock seconds] - $ts}] s)" [expr {$rc == 0 || ($name eq "faults" && $rc == 0)}] "exit $rc: [lindex [split [string trim $out] \n] end]"
}
set res [spec::results filter]
# the short form (CI time): Hadamard row 5 with the nulls at tt, ss and ff on the schematic and
# at tt on the extracted netlists, and the fault; every figure it measured is held against the
# table, and these points must have been measured
set need {tap.null_depth {tt 27 schematic} tap.null_depth {ss 27 schematic} tap.null_depth {ff 27 schematic}
          tap.null_depth {tt 27 pex} tap.weight_err {tt 27 schematic} tap.weight_err {ss 27 schematic}
          tap.weight_err {ff 27 schematic} tap.weight_err {tt 27 pex} tap.nulls {tt 27 schematic}
          tap.fault_half_msb {tt 27 schematic}}
foreach {id p} $need {
    lassign $p c t s
    set n 0
    foreach x $res { if {[dict get $x id] eq $id && [dict get $x corner] eq $c && [dict get $x temp] eq $t && [dict get $x source] eq $s} { incr n } }
    ok "$id $c $t $s measured by the short form" [expr {$n > 0}]
}
foreach r [spec::rows_for filter] {
    foreach p [spec::points $r] {
        lassign $p c t s
        set m ""
        foreach x $res {
            if {[dict get $x id] eq [dict get $r id] && [dict get $x corner] eq $c && [dict get $x temp] eq $t && [dict get $x source] eq $s} {
                set m [dict get $x measured]
            }
        }
        if {$m eq ""} continue
        set j [spec::judge [dict get $r op] [dict get $r limit] $m]
        ok "[dict get $r id] $c $t $s: $m [dict get $r op] [dict get $r limit] [dict get $r unit] (brief [dict get $r brief])" \
            [expr {$j eq "info" || $j == 1}]
    }
}
# the memory path: the nulls at tt on the schematic came through the memory (the rows say so),
# every MDAC received its planned bits in every measured period, every held weight output stayed
# within the interface's 200 mV of its rail
set pf [util::build filter paths_schematic.tsv]
set pth [expr {[file exists $pf] ? [spec::read_tsv $pf] : {}}]
foreach id {tap.null_depth tap.nulls} {
    set p [lsearch -inline -regexp [lmap r $pth {expr {[dict get $r corner] eq "tt" && [dict get $r row] eq $id ? [dict get $r path] : "-"}}] {^(mem|ideal)$}]
    ok "$id tt 27 schematic measured through the memory (path: $p)" [expr {$p eq "mem"}]
}
set mf [util::build filter mempath_schematic.tsv]
set mrows [expr {[file exists $mf] ? [spec::read_tsv $mf] : {}}]
ok "one memory-path deck reported" [expr {[llength $mrows] == 1}]
foreach r $mrows {
    set dv [dict get $r worst_hold_departure_mV]
    ok "memory path: [dict get $r deck]: [dict get $r verdict], bits wrong [dict get $r bits_wrong], weight outputs held within $dv mV (<= 200)" \
        [expr {[dict get $r verdict] eq "ok" && [string is double -strict $dv] && $dv <= 200}]
}
set ff [util::build filter faults.tsv]
set nf 0
foreach line [lrange [split [string trim [util::slurp $ff]] \n] 1 end] {
    lassign [split $line \t] name exp seen caught
    incr nf
    ok "fault caught: $name by $exp" [expr {$caught eq "yes"}] $seen
}
ok "one planted fault row" [expr {$nf == 1}]
# (`oddtap check filter` holds every point of the table: the full form's, `make run`)
puts "   (filter flow took [expr {[clock seconds] - $t0}] s)"

section "filter: the measurement bites on made-up data; the memory path's plan"
source [file join $root blocks filter bench.tcl]
# (no global f: run.tcl names the stage by its own f)
# the plan through the memory: loads and fills leave every MDAC its planned weight in every
# measured period; a plan without the fill (load windows placed where measured periods need the
# old vector) is refused
set h5 {255 -255 255 -255 -255 255 -255 255}
foreach load {1 4} {
    set pl [filbench::plan [list $h5 {1 2 3 4 5 6 7 8}] 128 0.35 0.65 0.95 2 $load]
    ok "memory plan (load $load periods, two vectors and the nulls): [llength [dict get $pl loads]] loads, [dict get $pl np] periods, pipeline check" \
        [expr {![catch {filbench::pipeline_check $pl}] && [llength [dict get $pl loads]] == 3}]
}
set pl [filbench::plan [list $h5] 128 0.35 0.65 0.95 1 1]
set bad $pl
dict set bad loads [list [lindex [dict get $pl loads] 0] [list [expr {[lindex [dict get $pl loads] 1 0] - 3}] [lindex [dict get $pl loads] 1 1]]]
ok "a load window 3 periods early is refused by the pipeline check" [catch {filbench::pipeline_check $bad}]
set w [filbench::mem_words $h5 8]
ok "memory image of H5: rows 0..7 all taps, row 8 the signs of taps 1 3 4 6 ([format 0x%02X [lindex $w 8]])" \
    [expr {[lrange $w 0 7] eq [lrepeat 8 255] && [lindex $w 8] == 0x5A}]
# a plan of one Hadamard row with nulls; outputs made from ideal weights with one weight 2 LSB off
set w {255 -255 255 -255 -255 255 -255 255}
set pl [filbench::plan [list $w] 128 0.35 0.65 0.95]
set G 1.0e-4
set figs [dict create]
foreach n [dict get $pl meas] { dict set figs y$n 0.55 }
foreach r [dict get $pl resp] {
    lassign $r v s j q bq
    set wj [lindex $w $j]
    if {$j == 3 && $s == [lindex [dict get $pl resp] 0 1]} { set wj [expr {$wj + 2}] }
    dict set figs y$q [expr {0.55 - $G*$wj}]
}
set fw [filbench::weights $figs $pl [list $w]]
ok "a weight 2 LSB off fails the 1 LSB weight check ([format %.2f [dict get $fw maxerr]] LSB)" [expr {[dict get $fw ok] && [dict get $fw maxerr] > 1.0}]
# ideal outputs: no error
set figs2 $figs
foreach r [dict get $pl resp] { lassign $r v s j q bq; dict set figs2 y$q [expr {0.55 - $G*[lindex $w $j]}] }
set f2 [filbench::weights $figs2 $pl [list $w]]
ok "ideal responses give no weight error ([format %.2g [dict get $f2 maxerr]] LSB)" [expr {[dict get $f2 ok] && [dict get $f2 maxerr] < 1e-6}]
# nulls: an output that keeps 1 % of a tone at f_s/8 has a 40 dB-class null only
set pi [expr {acos(-1)}]
set h0 [expr {8*128*$G/0.3}]
set k 0
foreach n [dict get $pl null] {
    dict set figs2 y$n [expr {0.55 + 0.01*$h0*0.04*cos(2*$pi*$k/8.0)}]
    incr k
}
set nn [filbench::nulls $figs2 $pl $G 0.3]
ok "a 1 % residue at f_s/8 reads as a 40 dB null ([format %.2f [dict get $nn depth]] dB)" [expr {[dict get $nn ok] && abs([dict get $nn depth] - 40.0) < 0.01}]
