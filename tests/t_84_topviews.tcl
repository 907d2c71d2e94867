# t_84_topviews: the filter top's behavioural Verilog (blocks/filter/views.tcl) and the summary
# `make run` ends with (lib/summary).  Seconds: Icarus runs of a 33-period model, no ngspice.
#   1. `oddtap views filter`: the model emitted; its ports against ARCH11.md's list and, when the
#      top is drawn, against the top's LEF; its own vectors (weights through the memory port and
#      read back, the FIR measured as the bench measures, nulls, weights lost without refresh)
#   2. the model against the transistor-level filter: for every weight vector the filter bench
#      measured in this build (build/filter/weights_SOURCE.tsv, gain_SOURCE.tsv, written by t_76),
#      the same vector is written into the model's memory through its port and the same input is
#      driven (the bench's plan, the impulse in the same slot); the model's common gain is set to
#      the bench's measured G (KCAL = G / G_hand); each response dy of the model must lie within
#      tap.weight_err's limit (1 LSB) x G of the transistor's.  And the comparison bites: the model
#      loaded with one weight 2 LSB off must fail it.
#   3. the summary: a copy of this build's filter results with one planted failing figure must
#      print a FAIL line for that row and exit non-zero.
section "filter top: behavioural Verilog against the transistor-level filter; the run's summary"
set t84 [clock seconds]
set sel [expr {[info exists env(TESTS)] && $env(TESTS) ne ""}]
if {[info commands ::filter::blk::sim] eq ""} { source [file join $root blocks filter block.tcl] }
source [file join $root blocks filter views.tcl]

# ---- 1. the views verb
lassign [oddtap views filter {*}$jopt] rc out
set vfile [util::build filter views filter_top.v]
ok "oddtap views filter wrote the model" [file exists $vfile] "exit $rc: [lindex [split [string trim $out] \n] end]"
set pc [::filter::views::check_ports $vfile]
ok "model's ports are ARCH11.md's ([llength [::filter::views::pin_names]] pins)" [regexp {against ARCH11.md's list \(\d+ pins\): same} [dict get $pc report]] [dict get $pc report]
if {[dict get $pc lef] ne ""} {
    ok "model's ports are the top LEF's pins ([dict get $pc lef])" [expr {[dict get $pc lef_same] eq "1"}] \
        [lindex [split [dict get $pc report] \n] 1]
} else {
    puts "   (no top LEF in this build: the model is held against ARCH11.md's list only; the LEF comparison runs once build/filter/top/layout/lef/filter_top.lef exists)"
}
# the top's composed schematic (blocks/filter/top.tcl), as the verb reports it (the top's own branch
# brings it to ARCH11.md's ports; reported here, not held)
if {[regexp -line {^model ports against the top's composed schematic.*$} $out sl]} { puts "   ([string range $sl 0 300])" }
foreach k {1 2 3} {
    ok "model's own vectors $k" [regexp "verilog vectors $k \[^\n\]*: pass" $out] [lindex [regexp -inline "verilog vectors $k \[^\n\]*" $out] 0]
}

# ---- 2. against the transistor-level figures
set p [::filter::views::params]
set gh [::filter::views::g_hand $p]
set lim [spec::limit tap.weight_err]
set have [expr {[file exists [util::build filter weights_schematic.tsv]] && [file exists [util::build filter gain_schematic.tsv]]}]
if {!$have && $sel} {
    skip "model against the transistor-level filter" "no filter bench result in this build (build/filter/weights_schematic.tsv: t_76 writes it; not in TESTS=$env(TESTS))"
} elseif {!$have} {
    ok "the filter bench's result is in this build (t_76 ran before)" 0 "build/filter/weights_schematic.tsv or gain_schematic.tsv missing"
} else {
    # the vector's weights by its name (the bench's generators), the measured G of its deck
    set vecw {apply {{name} {
        if {[regexp {^H(\d+)$} $name -> r]} { return [filter::blk::hadamard $r] }
        if {[regexp {^A(\d+)$} $name -> i]} { return [lindex [filter::blk::arbitrary [expr {$i + 1}]] $i] }
        return {}
    }}}
    set groups [dict create]
    foreach src {schematic pex} {
        set wf [util::build filter weights_$src.tsv]; set gf [util::build filter gain_$src.tsv]
        if {![file exists $wf] || ![file exists $gf]} continue
        set gains {}
        foreach l [lrange [split [string trim [util::slurp $gf]] \n] 1 end] {
            lassign [split $l \t] s c t deck g
            if {[regexp {: ([^ ]+)( \+ nulls)?$} $deck -> names]} {
                foreach nm [split $names ,] { dict set gains [list $s $c $t $nm] [expr {$g*1e-3}] }
            }
        }
        foreach l [lrange [split [string trim [util::slurp $wf]] \n] 1 end] {
            lassign [split $l \t] s c t kind nm slot j ideal meas err
            set key [list $s $c $t $nm]
            if {![dict exists $gains $key]} continue
            dict lappend groups $key [list $slot $j $ideal $meas]
            dict set gainof $key [dict get $gains $key]
        }
    }
    ok "transistor-level responses found for the model to reproduce ([dict size $groups] vector(s) x point(s))" [expr {[dict size $groups] > 0}]
    set cdir [util::build filter views t84]
    file delete -force $cdir
    set first ""
    dict for {key rows} $groups {
        lassign $key s c t nm
        set w [{*}$vecw $nm]
        set gt [dict get $gainof $key]
        set ideal_ok [expr {[llength $w] == 8}]
        foreach r $rows { lassign $r slot j ideal; if {!$ideal_ok || [lindex $w $j] != $ideal} { set ideal_ok 0 } }
        ok "$nm ($s $c/$t): the bench's ideal weights are the vector's" $ideal_ok
        if {!$ideal_ok} continue
        set imp [expr {[llength $rows]/8}]
        set slot1 [lindex $rows 0 0]
        set pl [::filter::views::plan_at $w $imp $slot1 [dict get $p lo] [dict get $p mid] [dict get $p hi]]
        set x [::filter::views::inputs $pl]
        set kcal [expr {$gt/$gh}]
        set tag [string map {/ _ - m} "${nm}_${s}_${c}_$t"]
        set r [::filter::views::run $p $vfile $w $x $kcal $cdir $tag]
        set m [expr {[dict get $r ok] ? [::filter::views::measure $r $pl $w] : [dict create ok 0 known 0]}]
        if {![dict get $m ok] || ![dict get $m known]} {
            ok "model of $nm ran: weights written and read back, every period known" 0 "errs [dict get $r errs]; [lrange [split [dict get $r log] \n] end-3 end]"
            continue
        }
        # the model's responses by slot and age against the transistor's (measured LSB x G)
        set md [dict create]
        foreach d [dict get $m dy] { lassign $d sl j dy; dict set md [list $sl $j] $dy }
        set worst 0.0; set n 0; set miss 0
        foreach rr $rows {
            lassign $rr slot j ideal meas
            if {![dict exists $md [list $slot $j]]} { incr miss; continue }
            set e [expr {abs([dict get $md [list $slot $j]] - $meas*$gt)}]
            set worst [expr {max($worst, $e)}]
            incr n
        }
        set tol [expr {$lim*$gt}]
        ok [format "model reproduces %s (%s %s/%s, %d responses, slots %s): worst |dy_model - dy_transistor| %.3f LSB = %.4f mV <= %s LSB x G (G %.4f mV measured, model hand G %.4f mV)" \
            $nm $s $c $t $n [lsort -unique [lmap rr $rows {lindex $rr 0}]] [expr {$worst/$gt}] [expr {$worst*1e3}] $lim [expr {$gt*1e3}] [expr {$gh*1e3}]] \
            [expr {$miss == 0 && $n == [llength $rows] && $worst <= $tol}] "$miss response(s) not produced by the model"
        if {$first eq ""} { set first [list $key $w $pl $x $kcal $rows $gt] }
    }
    # the comparison bites: one weight 2 LSB off in the model's memory
    if {$first ne ""} {
        lassign $first key w pl x kcal rows gt
        set wb $w
        set j3 [expr {[lindex $w 3] > 0 ? [lindex $w 3] - 2 : [lindex $w 3] + 2}]
        lset wb 3 $j3
        set r [::filter::views::run $p $vfile $wb $x $kcal $cdir bite]
        set m [::filter::views::measure $r $pl $wb]
        set md [dict create]
        foreach d [dict get $m dy] { lassign $d sl j dy; dict set md [list $sl $j] $dy }
        set worst 0.0
        foreach rr $rows { lassign $rr slot j ideal meas; set worst [expr {max($worst, abs([dict get $md [list $slot $j]] - $meas*$gt))}] }
        ok [format "the comparison bites: the model with w_3 = %d instead of %d misses the transistor's response by %.2f LSB (> %s)" $j3 [lindex $w 3] [expr {$worst/$gt}] $lim] \
            [expr {$worst > $lim*$gt}]
    }
}

# ---- 3. the summary (lib/summary): a planted failing figure
set sb [util::build t84_summary]
file delete -force $sb
file mkdir [file join $sb filter]
set real [util::build filter results.tsv]
if {[file exists $real]} { file copy $real [file join $sb filter results.tsv] }
set env(ODT_BUILD) $sb
set rc0 [catch {exec tclsh $::oddtap summary 2>@stderr} out0]
set row [spec::row tap.weight_err]
spec::record filter tap.weight_err tt 27 schematic [expr {[dict get $row limit] + 1}]
set rc1 [catch {exec tclsh $::oddtap summary 2>@stderr} out1 o1]
unset env(ODT_BUILD)
set fl [regexp -line -inline {^FAIL\s+filter tap\.weight_err:.*$} $out1]
ok "summary prints a FAIL line for the planted tap.weight_err tt/27 schematic = limit + 1" [expr {[llength $fl] && [string match "*tt/27 schematic*" [lindex $fl 0]]}] [string range $out1 0 400]
ok "summary exits non-zero on it" [expr {$rc1 && [lindex [dict get $o1 -errorcode] 0] eq "CHILDSTATUS" && [lindex [dict get $o1 -errorcode] 2] == 1}]
if {[file exists $real]} {
    set was [regexp -line {^FAIL\s+filter tap\.weight_err:} $out0]
    ok "the same copy without the planted figure has no FAIL line for tap.weight_err (the FAIL is the planted one)" [expr {!$was}]
}
ok "summary names the layouts, the top's area and where the datasheets are" \
    [expr {[string match "*-- layouts*" $out1] && [string match "*area.txt*" $out1] && [string match "*datasheets:*" $out1]}]
puts "   (t_84 took [expr {[clock seconds] - $t84}] s)"
