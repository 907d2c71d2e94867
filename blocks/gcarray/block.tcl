# Gain-cell weight memory (issue 8): the array with its periphery.  The tool's verbs for this
# block; every step writes under build/gcarray/ and records its figures in
# build/gcarray/results.tsv against spec/table.tsv.
#
#   size       hand analysis of the periphery (size.tcl, G1-G13)
#   schematic  xschem schematics of the leaf cells and the core (circuit.tcl), netlisted
#   sim        pattern test (write, one refresh period with refresh cycles, read back) at every
#              corner and temperature of mem.readback, weight-output hold, write level; at ff/85 C
#              the time to first error without refresh and the read/write disturb bench; the
#              sense-latch offset Monte Carlo (bench.tcl)
#   layout/drc/lvs/pex/views/faults  (layout.tcl, lib/signoff)
# The refresh timer and sequencer (blocks/gcarray/ctrl/) connect to the core in the benches through
# one proc, ctrl_netlist (the controller in the loop, or bench sources where refresh must be off).
package require oddtap::util
package require oddtap::spec
package require oddtap::spice
package require oddtap::xschem
package require oddtap::magic
package require oddtap::signoff
source [file join [file dirname [info script]] size.tcl]
source [file join [file dirname [info script]] circuit.tcl]
source [file join [file dirname [info script]] bench.tcl]

namespace eval ::gcarray::blk {
    variable rows 9
    variable cols 8
    # the CI short form runs the pattern test on a 2-column slice of the core (9 rows, every row
    # driver, two complete columns: the read bitline keeps its 9 cells)
    variable short_cols 2
}

proc ::gcarray::blk::dir {args} { return [util::build gcarray {*}$args] }

# ---------------------------------------------------------------- size
proc ::gcarray::blk::size {opts} {
    set r [gcarray::size {} [dict get $opts jobs]]
    util::spit [dir sizes.tcl] "[list set sizes [dict get $r sizes]]\n[list set hand [dict get $r hand]]\n[list set p [dict get $r p]]\n"
    set rep [gcarray::report $r]
    util::spit [dir size.txt] $rep
    puts -nonewline $rep
    return $r
}

proc ::gcarray::blk::sizes {{what sizes}} {
    set f [dir sizes.tcl]
    if {![file exists $f]} { size [dict create jobs 0] }
    set sizes {}; set hand {}; set p {}
    source $f
    return [set $what]
}

# ---------------------------------------------------------------- schematic
# Schematics and netlists of the core with COLS columns (the block: 8; the short form: 2).
proc ::gcarray::blk::schematic {{cols ""}} {
    variable rows
    if {$cols eq ""} { set cols $::gcarray::blk::cols }
    set tag [expr {$cols == $::gcarray::blk::cols ? "" : "_c$cols"}]
    set d [dir xschem$tag]
    file delete -force $d
    set sch [gcarray::ckt::write $d [gaincell::blk::sizes] [sizes] $rows $cols]
    util::progress gcarray "schematic$tag" "netlisting the ${rows}x$cols core"
    set sim [xschem::netlist $sch [dir netlist$tag] gcarray_core 0]
    set lvs [xschem::netlist $sch [dir netlist$tag] gcarray_core_lvs 1]
    return [dict create sim $sim lvs $lvs]
}

proc ::gcarray::blk::netlist {source cols} {
    set tag [expr {$cols == $::gcarray::blk::cols ? "" : "_c$cols"}]
    switch $source {
        schematic {
            set f [dir netlist$tag gcarray_core.spice]
            if {![file exists $f]} { schematic $cols }
            return $f
        }
        pex {
            set f [dir pex$tag gcarray_core_pex.spice]
            if {![file exists $f]} { pex_core $cols }
            return $f
        }
        default { util::fail "gcarray: benches run on 'schematic' or 'pex' netlists, not '$source'" }
    }
}

# ---------------------------------------------------------------- the integration point
# Control of the core in a bench.  FORM:
#   seq    the refresh timer (transistor level) and the sequencer (XSPICE) of blocks/gcarray/ctrl
#          (::gcarray::ctrl::netlist xspice TIMER): the ops {write ROW WORD} {wait T} {read ROW}
#          become external requests through the sequencer's ext_* port (bench.tcl, seq_*);
#          refresh is the timer's.  TIMER: schematic or pex (the extracted timer).
#   cells  the same with the sequencer as its placed kit cells at transistor level (ORFS netlist
#          on the kit's cell SPICE)
#   bench  bench PWL sources for the INTERFACE.md nets: the ops {write ROW WORD T0} {refresh ROW
#          T0} {read ROW T0} at given times (the decay and disturb benches, which must hold
#          refresh off or steer single rows)
# Returns dict text, samples (bench form: {row t kind}), tend, kind, and for seq/cells: reqs,
# saves, meas (control text).
proc ::gcarray::blk::ctrl_netlist {ops s rows cols {form bench} {timer schematic}} {
    if {$form eq "bench"} {
        set e [gcarray::bench::events $ops $s $rows $cols]
        return [dict create text [gcarray::bench::pwl [dict get $e events] $rows $cols] \
            samples [dict get $e samples] tend [dict get $e tend] kind bench]
    }
    if {$form ni {seq cells top}} { util::fail "gcarray: control form '$form' (seq, cells, top, bench)" }
    need_ctrl
    set p [gcarray::ctrl::seq::params]
    if {[dict get $p rows] != $rows} { util::fail "gcarray: the sequencer drives [dict get $p rows] rows, the core has $rows" }
    set sch [gcarray::bench::seq_schedule $ops $p]
    if {$form eq "top"} {
        # the extracted top cell: its controller inside; the bench drives its ext_* port and din
        set nets {}
        foreach n [top_ports_c $cols] { lappend nets [regsub -all {<(\d+)>} $n {\1}] }
        return [dict create text [gcarray::bench::seq_drive [dict get $sch reqs] $p $cols] samples {} tend [dict get $sch tend] kind top \
            reqs [dict get $sch reqs] inst "Xcore [join $nets { }] gcarray" \
            saves [gcarray::bench::seq_saves $rows $cols xcore.] meas [gcarray::bench::seq_meas $rows $cols xcore.]]
    }
    set txt [gcarray::ctrl::netlist [expr {$form eq "seq" ? "xspice" : "cells"}] $timer]
    # the bench's net names (row0.., ext_addr0..)
    regsub -all {row<(\d+)>} $txt {row\1} txt
    regsub -all {ext_addr<(\d+)>} $txt {ext_addr\1} txt
    append txt [gcarray::bench::seq_drive [dict get $sch reqs] $p $cols]
    return [dict create text $txt samples {} tend [dict get $sch tend] kind $form reqs [dict get $sch reqs] \
        saves [gcarray::bench::seq_saves $rows $cols] meas [gcarray::bench::seq_meas $rows $cols]]
}
proc ::gcarray::blk::need_ctrl {} {
    if {[info commands ::gcarray::ctrl::netlist] eq ""} { source [file join [util::root] blocks gcarray ctrl ctrl.tcl] }
    gcarray::ctrl::ensure_timer $::gcarray::blk::njobs
}
variable ::gcarray::blk::njobs 0
# the control form of the pattern test (mem.readback): seq unless the caller says otherwise
variable ::gcarray::blk::ctrl_form seq
# the control form of the open-refresh fault's pattern test (the extracted core and timer)
variable ::gcarray::blk::fault_form seq

# simulator options: femtoamp leakage on sub-fF nodes (gmin, abstol, chgtol as the gain cell's
# benches, FLOW-NOTES) at reltol 1e-3 for the size of the core (the 10x check: mem.num_tol)
proc ::gcarray::blk::sim_options {{tight 0}} {
    set k [expr {$tight ? 0.1 : 1.0}]
    return ".option gmin=1e-15 abstol=[expr {1e-15*$k}] chgtol=[expr {1e-17*$k}] reltol=[expr {1e-3*$k}] method=gear"
}

# ---------------------------------------------------------------- pattern test
proc ::gcarray::blk::points {id opts} {
    set r [spec::row $id]
    set cs [split [dict get $r corners] ,]; set ts [split [dict get $r temps] ,]
    if {[dict exists $opts corner]} { set cs [list [dict get $opts corner]] }
    if {[dict exists $opts temp]} { set ts [list [dict get $opts temp]] }
    set pts {}
    foreach c $cs { foreach t $ts { lappend pts [list $c $t] } }
    return $pts
}

# The points of the pattern test (mem.readback and the rows it measures with it), on both
# netlists: the table's points (narrowed by --corner/--temp), or the CI short form's
proc ::gcarray::blk::pattern_points {opts short} {
    set pts [points mem.readback $opts]
    if {$short && ![dict exists $opts corner] && ![dict exists $opts temp]} {
        # the CI short form: the leakiest point, where the timer is also fastest (the shortest
        # refresh period to simulate), on the schematic and on the extracted core and timer
        set pts {{ff 85}}
    }
    return $pts
}

# The points the short form measures by design (lib/datasheet: a short-form table marks the
# others `full only`), from the procs the benches take their points from: the pattern test's,
# the refresh controller's (blocks/gcarray/ctrl: the timer, its energy, the sequencer cells);
# "all" for the rest (decay, disturb, offset, layout, faults: one point each, in both forms).
proc ::gcarray::blk::short_plan {id source} {
    if {$id in {mem.readback mem.sense_margin mem.wout_droop mem.wwl_low mem.oxide}} { return [pattern_points {} 1] }
    if {$id in {mem.refresh_period mem.refresh_energy mem.refresh_current mem.seq_timing}} {
        if {[info commands ::gcarray::ctrl::timer_points] eq ""} { source [file join [util::root] blocks gcarray ctrl ctrl.tcl] }
        # the timer's hand sizes pick the short form's points: without them its short form has not run
        if {![file exists [gcarray::ctrl::dir timer size.tcl]]} { return all }
        switch -- $id {
            mem.refresh_period { return [gcarray::ctrl::timer_points 1] }
            mem.seq_timing { return [gcarray::ctrl::cells_points 1] }
            default {
                # tt/27 C and the point where the extracted timer ran fastest (as recorded)
                set tref [dict create]
                foreach x [spec::results gcarray] {
                    if {[dict get $x id] eq "mem.refresh_period" && [dict get $x source] eq "pex"} {
                        dict set tref [list [dict get $x corner] [dict get $x temp]] [dict get $x measured]
                    }
                }
                return [gcarray::ctrl::energy_points 1 [gcarray::ctrl::timer_points 1] $tref]
            }
        }
    }
    return all
}

# The hold of a word with the timer in the loop (R2): k x the timer's hand T_ref at the point,
# at most the retention limit (the refresh period the timer must meet).  The schematic timer
# runs 15-25 % faster than its hand analysis, the extracted one within 3 % (sec. 6.1): k = 1.25
# covers both; k = 1.0 covers the schematic one.
proc ::gcarray::blk::hold_T {c t k} {
    need_ctrl
    set T [expr {[spec::limit gc.retention]*1e-6}]
    set th [gcarray::ctrl::timer_sizes hand]
    if {[dict exists $th [list $c $t]]} { set T [expr {min($T, $k*[dict get $th [list $c $t] t_ref])}] }
    return $T
}

# one pattern deck: image names (one or several, run in turn in one transient), corner,
# temperature, source, columns; form: the control form (ctrl_netlist; "" = ctrl_form); nl: a
# netlist file instead of the source's
proc ::gcarray::blk::pattern_job {imgs c t source cols {T ""} {tag ""} {nl ""} {form ""}} {
    variable rows
    if {$form eq ""} { set form $::gcarray::blk::ctrl_form }
    set s [sizes]
    if {$T eq ""} { set T [expr {[spec::limit gc.retention]*1e-6}] }
    set all [gcarray::bench::images $rows $cols]
    set iw {}
    foreach img $imgs { lappend iw [list $img [dict get $all $img]] }
    set sub gcarray_core
    set sv {}
    set ex ""
    set expect {}
    if {$form eq "bench"} {
        set ops [gcarray::bench::pattern_ops $iw $T $s]
        set cn [ctrl_netlist $ops $s $rows $cols bench]
        for {set cc 0} {$cc < $cols} {incr cc} { lappend sv "v(xcore.rbl$cc)" }
        lappend sv "v(xcore.vref)"
        set k 0
        foreach sm [dict get $cn samples] {
            lassign $sm r ts kind itag
            # the word this sample must sense: its image's word of the row
            lappend expect [list $itag [lindex [dict get $all $itag] $r]]
            set tsa [expr {$ts - 2e-9}]
            set vals {}
            for {set cc 0} {$cc < $cols} {incr cc} {
                append ex "meas tran rb${k}_$cc find v(xcore.rbl$cc) at=[format %.10g [expr {$tsa - 20e-12}]]\n"
                lappend vals "\$&rb${k}_$cc"
            }
            append ex "meas tran vr$k find v(xcore.vref) at=[format %.10g [expr {$tsa - 20e-12}]]\n"
            append ex "echo \"@@B $k \$&vr$k [join $vals { }]\"\n"
            incr k
        }
    } else {
        # wait one refresh period of the timer itself (its hand T_ref at this point, R2: x 1.25
        # for the hand-to-simulation spread, capped by the retention the period must meet); the
        # judge then requires every row refreshed between its write and its read
        if {$T eq [expr {[spec::limit gc.retention]*1e-6}]} {
            need_ctrl
            set th [gcarray::ctrl::timer_sizes hand]
            if {[dict exists $th [list $c $t]]} { set T [expr {min($T, 1.25*[dict get $th [list $c $t] t_ref])}] }
        }
        need_ctrl
        set ops [gcarray::bench::seq_ops $iw $T [gcarray::bench::seq_slot [gcarray::ctrl::seq::params]]]
        # the timer as the source says: the extracted timer with the extracted core
        set cn [ctrl_netlist $ops $s $rows $cols $form [expr {$source eq "pex" ? "pex" : "schematic"}]]
        set sv [dict get $cn saves]
        set ex [dict get $cn meas]
    }
    if {$nl eq ""} { set nl [expr {$form eq "top" ? [pex_top $cols] : [netlist $source $cols]}] }
    set bo [dict create saves $sv extra $ex c_load [dict get $s c_out_min]]
    if {[dict exists $cn inst]} { dict set bo inst [dict get $cn inst] }
    set body [gcarray::bench::body $nl $sub $rows $cols [dict get $cn text] [dict get $cn samples] [dict get $cn tend] $s $bo]
    set ftag [expr {$form eq "bench" ? "_bench" : ($form in {cells top} ? "_$form" : "")}]
    set d [spice::deck [dir sim$tag ${source}_c${cols}_${c}_${t}_[join $imgs -]$ftag] pattern $c $t $body options [sim_options]]
    set fl [dict get {seq "timer+seq (XSPICE)" cells "timer+seq (kit cells)" top "extracted top cell (kit cells)" bench "bench sources"} $form]
    return [dict create deck $d block gcarray label "pattern [join $imgs +] $source ${rows}x$cols $c ${t}C$tag $fl" corner $c temp $t \
        source $source imgs $imgs words [lindex $iw end 1] cols $cols form $form expect $expect T $T tend [dict get $cn tend] \
        reqs [expr {[dict exists $cn reqs] ? [dict get $cn reqs] : {}}]]
}

# read-back verdict and figures of one pattern run: ok (every image), errors, rerrs (read words
# wrong), per image: imgok (dict image -> 1/0) and imgerr (dict image -> errors)
proc ::gcarray::blk::pattern_figures {j} {
    variable rows
    set vdd 1.2
    set cols [dict get $j cols]
    set words [dict get $j words]
    set imgs [dict get $j imgs]
    set f [dict create ok 0 errors NA rerrs NA margin NA wout NA wwl NA imgok [dict create] imgerr [dict create]]
    foreach im $imgs { dict set f imgok $im 0; dict set f imgerr $im NA }
    if {[dict get $j rc] != 0} { return $f }
    set p [gcarray::bench::parse [dict get $j log] $cols]
    set form [expr {[dict exists $j form] ? [dict get $j form] : "bench"}]
    set serr 0
    set ie [dict create]; set nread [dict create]
    foreach im $imgs { dict set ie $im 0; dict set nread $im 0 }
    if {$form ne "bench"} {
        # the sequencer's cycles: reads, and every refresh of a written row, against the words
        set jd [gcarray::bench::seq_judge [dict get $j log] [dict get $j reqs] $rows $cols]
        set samples [dict get $jd samples]
        set serr [dict get $jd errors]
        dict for {im n} [dict get $jd terr] { if {[dict exists $ie $im]} { dict incr ie $im $n } }
        foreach k {why max_gap refresh ncyc} { dict set f $k [dict get $jd $k] }
    } else {
        # bench sources: each read and refresh sample against its image's word
        set samples {}
        foreach sm [dict get $p samples] {
            lassign $sm k r ts kind w
            lassign [lindex [dict get $j expect] $k] im exp
            lappend samples [list $k $r $ts $kind $w $exp $im]
        }
    }
    set errs 0
    foreach sm $samples {
        lassign $sm k r ts kind w exp im
        if {$exp eq ""} continue
        if {$kind eq "read"} { if {[dict exists $nread $im]} { dict incr nread $im } }
        if {$w eq "NA" || $w != $exp} {
            if {$kind eq "read"} { incr errs } else { if {$form eq "bench"} { incr serr } else continue }
            if {[dict exists $ie $im]} { dict incr ie $im }
        }
    }
    # an error no word owns (a cycle with no single row selected, a lost acknowledgement after the
    # last request) fails every word of the run
    set tagged 0
    if {$form ne "bench"} { dict for {im n} [dict get $jd terr] { if {[dict exists $ie $im]} { incr tagged $n } } }
    set untagged [expr {$form ne "bench" && [dict get $jd errors] > $tagged}]
    set allok 1
    foreach im $imgs {
        set ok [expr {!$untagged && [dict get $ie $im] == 0 && [dict get $nread $im] == $rows}]
        dict set f imgok $im $ok
        if {!$ok} { set allok 0 }
    }
    dict set f imgerr $ie
    dict set f errors [expr {$errs + $serr}]
    dict set f rerrs $errs
    dict set f ok [expr {$allok && $errs == 0 && $serr == 0}]
    # sense margin: |V_rbl - V_ref| at the sense instant, over every read and refresh
    set m ""
    if {$form ne "bench"} { set m [dict get $jd margin]; if {$m eq "NA"} { set m "" } }
    foreach line [split [dict get $j log] \n] {
        if {[regexp {^@@B (\d+) (\S+) (.*)$} $line -> k vr vals]} {
            foreach v $vals {
                if {[string is double -strict $v] && [string is double -strict $vr]} {
                    set x [expr {abs($v - $vr)}]
                    if {$m eq "" || $x < $m} { set m $x }
                }
            }
        }
    }
    dict set f margin [expr {$m eq "" ? "NA" : $m}]
    # weight outputs at the end (the last image): the worst departure from the rail of its bit
    set wo [dict get $p wout]
    set worst ""
    if {[llength $wo] == $rows*$cols} {
        for {set c 0} {$c < $cols} {incr c} {
            for {set r 0} {$r < $rows} {incr r} {
                set v [lindex $wo [gcarray::ckt::widx $r $c $rows]]
                if {![string is double -strict $v]} { set worst NA; break }
                set bit [expr {([lindex $words $r] >> $c) & 1}]
                set d [expr {$bit ? $vdd - $v : $v}]
                if {$worst eq "" || $d > $worst} { set worst $d }
            }
        }
    }
    dict set f wout [expr {$worst eq "" ? "NA" : $worst}]
    set wl [dict get $p wwl]
    dict set f wwl [expr {[llength $wl] && [lsearch -not -regexp $wl {^-?[0-9.eE+-]+$}] < 0 ? [tcl::mathfunc::min {*}$wl] : "NA"}]
    set fg [dict get $p figures]
    dict set f qdd [expr {[dict exists $fg qdd] ? [dict get $fg qdd] : "NA"}]
    dict set f qneg [expr {[dict exists $fg qneg] ? [dict get $fg qneg] : "NA"}]
    return $f
}

proc ::gcarray::blk::sim {opts} {
    variable cols; variable rows; variable short_cols
    set source [dict get $opts source]
    if {$source ni {schematic pex}} { util::fail "gcarray: benches run on 'schematic' or 'pex' netlists" }
    set short [dict get $opts short]
    set ::gcarray::blk::njobs [dict get $opts jobs]
    set nc [expr {$short ? $short_cols : $cols}]
    set imgs [expr {$short ? {checker} : {all0 all1 checker ichecker walk1 walk0}}]
    set jobs {}
    set pts [pattern_points $opts $short]
    # the pattern test with the refresh timer and the XSPICE sequencer (ctrl_form seq); on the
    # extracted source: the extracted core and the extracted timer
    # CI time: the short form runs the controller in the loop once, on the schematic (about 2500
    # time points per us from the sequencer's clock); its extracted run uses the bench form (the
    # same operations as bench sources) and the open-refresh fault keeps the controller
    set form [expr {$short && $source eq "pex" ? "bench" : ""}]
    if {!$short} {
        # the full form (docs/hand-analysis.md sec. 6.4): every point of mem.readback, the six
        # corner words in one transient per point on the 9 x 2 slice (the array's columns 0 and
        # 1, the words as those columns hold them: images), the schematic with the timer and the
        # XSPICE sequencer in the loop (the words pipelined row by row, seq_ops), the extracted
        # slice with bench sources (the words in turn, every row refreshed once by the bench,
        # pattern_ops); and the whole 9 x 8 array, schematic with bench sources, with the six
        # words at ff/85 C (every column's walking bit; all ones loading the read wordline with
        # eight columns).  Cost: 16 to 33 s of one core per simulated us with the controller on
        # the 9 x 2 slice (666 us in all), about 9 to 15 min per extracted point: 4.4 to 5.5 h of
        # one core for the pattern runs (measured at ff/85 C and fs/-40 C, sec. 6.4).
        set nc $short_cols
        if {$source eq "pex"} { set form bench }
        if {$source eq "schematic" && ![dict exists $opts corner] && ![dict exists $opts temp]} {
            lappend jobs [pattern_job $imgs ff 85 schematic $cols "" "" "" bench]
        }
    }
    set pj {}
    foreach pt $pts {
        lassign $pt c t
        # the hold of each word: the CI form keeps R2 (1.25 x the hand T_ref, the figures of its
        # committed table); the full form's schematic runs hold each word one hand T_ref (R2b), at
        # least 1.18 x the schematic timer's own period at every point (sec. 6.1)
        set T [expr {!$short && $source eq "schematic" && $form eq "" ? [hold_T $c $t 1.0] : ""}]
        lappend pj [pattern_job $imgs $c $t $source $nc $T "" "" $form]
    }
    # the longest runs first (two jobs at a time finish together)
    set jobs [concat [lsort -decreasing -command {apply {{a b} {expr {[dict get $a tend] < [dict get $b tend] ? -1 : ([dict get $a tend] > [dict get $b tend] ? 1 : 0)}}}} $pj] $jobs]
    set whole [expr {![dict exists $opts corner] && ![dict exists $opts temp]}]
    if {$source eq "schematic" && $whole} {
        lappend jobs {*}[decay_jobs $short] {*}[disturb_jobs $short] {*}[offset_jobs $short]
    }
    set res [spice::run $jobs [dict get $opts jobs]]
    set pat {}; set dec {}; set dis {}; set off {}
    foreach j $res {
        switch -glob -- [dict get $j label] {
            "pattern*" { lappend pat $j }
            "decay*" { lappend dec $j }
            "disturb*" { lappend dis $j }
            "offset*" { lappend off $j }
        }
    }
    pattern_record $pat $source
    if {!$short && $source eq "schematic" && $whole} {
        # the full form of the refresh controller (timer at every corner and temperature, both
        # netlists; sequencer models and timing; refresh energy): the mem.refresh_* and mem.seq_* rows
        need_ctrl
        gcarray::ctrl::run [dict create short 0 jobs [dict get $opts jobs]]
    }
    if {[llength $dec]} { decay_record $dec }
    if {[llength $dis]} { disturb_record $dis }
    if {[llength $off]} { offset_record $off }
    if {$source eq "pex"} { pex_verdict }
    # the pattern table of both netlists as far as they have run (oddtap run: sim, then pex)
    puts -nonewline [pattern_table]
}

proc ::gcarray::blk::pattern_record {jobs source} {
    variable rows
    set by [dict create]
    set rep ""
    set mx "word\tcorner\ttemp\tsource\tverdict\tcore\tcontrol\terrors\n"
    set fjs {}
    foreach j [lsort -command {apply {{a b} {string compare [dict get $a label] [dict get $b label]}}} $jobs] {
        set f [pattern_figures $j]
        lappend fjs [list $j $f]
        set key [list [dict get $j corner] [dict get $j temp]]
        append rep [format "%-44s %s  errors %s, sense margin %s mV, weight outputs within %s mV of their rail, WWL low %s V\n" \
            [dict get $j label] [expr {[dict get $f ok] ? "pass" : "FAIL"}] [dict get $f errors] \
            [util::fmt [expr {[string is double -strict [dict get $f margin]] ? [dict get $f margin]*1e3 : "NA"}] 3] \
            [util::fmt [expr {[string is double -strict [dict get $f wout]] ? [dict get $f wout]*1e3 : "NA"}] 3] \
            [util::fmt [dict get $f wwl] 3]]
        if {[llength [dict get $j imgs]] > 1} {
            set l {}
            foreach im [dict get $j imgs] { lappend l "$im [expr {[dict get $f imgok $im] ? "pass" : "FAIL ([dict get $f imgerr $im] errors)"}]" }
            append rep [format "%-44s   words (each held %.2f us or more, [expr {[dict get $j form] eq "bench" ? "refreshed once by the bench" : "the timer refreshing"}]): %s; %.1f us simulated\n" "" \
                [expr {[dict get $j T]*1e6}] [join $l {, }] [expr {[dict get $j tend]*1e6}]]
        }
        if {[dict exists $f max_gap]} {
            set nref 0; dict for {r ts} [dict get $f refresh] { incr nref [llength $ts] }
            append rep [format "%-44s   %d row cycles sensed, %d refreshes of written rows by the timer, longest hold without write or refresh %.2f us%s\n" "" \
                [dict get $f ncyc] $nref [expr {[dict get $f max_gap]*1e6}] [expr {[dict get $f why] ne "" ? "; [dict get $f why]" : ""}]]
        }
        foreach im [dict get $j imgs] {
            append mx [join [list $im {*}$key $source [expr {[dict get $f imgok $im] ? "pass" : "fail"}] "${rows}x[dict get $j cols]" \
                [dict get $j form] [dict get $f imgerr $im]] \t]\n
        }
        if {![dict exists $by $key]} { dict set by $key [dict create ok 1 margin "" wout "" wwl "" n 0 cols [dict get $j cols]] }
        set b [dict get $by $key]
        if {![dict get $f ok]} { dict set b ok 0 }
        foreach {k fn} {margin min wout max wwl min} {
            set v [dict get $f $k]
            if {$v eq "NA"} { dict set b $k NA; continue }
            set o [dict get $b $k]
            if {$o eq "NA"} continue
            dict set b $k [expr {$o eq "" ? $v : ($fn eq "min" ? min($o,$v) : max($o,$v))}]
        }
        dict incr b n
        dict set by $key $b
    }
    dict for {key b} $by {
        lassign $key c t
        spec::record gcarray mem.readback $c $t $source [expr {[dict get $b ok] ? "pass" : "fail"}]
        set m [dict get $b margin]
        spec::record gcarray mem.sense_margin $c $t $source [expr {$m eq "NA" ? "NA" : [format %.4g [expr {$m*1e3}]]}]
        set w [dict get $b wout]
        spec::record gcarray mem.wout_droop $c $t $source [expr {$w eq "NA" ? "NA" : [format %.4g [expr {$w*1e3}]]}]
        set wl [dict get $b wwl]
        spec::record gcarray mem.wwl_low $c $t $source [expr {$wl eq "NA" ? "NA" : [format %.4g $wl]}]
        spec::record gcarray mem.oxide $c $t $source [expr {$wl eq "NA" ? "NA" : [format %.4g [expr {1.2 - $wl}]]}]
    }
    util::spit [dir pattern_$source.txt] $rep
    util::spit [dir pattern_matrix_$source.tsv] $mx
    puts -nonewline $rep
    if {$source eq "schematic"} { supply_record $fjs }
}

# The pattern table: word x corner/temperature x netlist -> pass/fail, from the matrices the two
# sources' runs wrote (build/gcarray/pattern_matrix_SOURCE.tsv), and the time to first error
# without refresh; written to build/gcarray/pattern_table.txt.  Returns the text.
proc ::gcarray::blk::pattern_table {} {
    set r [spec::row mem.readback]
    set pts {}
    foreach c [split [dict get $r corners] ,] { foreach t [split [dict get $r temps] ,] { lappend pts [list $c $t] } }
    set words {all0 all1 checker ichecker walk1 walk0}
    set v [dict create]; set how [dict create]; set when [dict create]
    foreach src {schematic pex} {
        set f [dir pattern_matrix_$src.tsv]
        if {![file exists $f]} continue
        dict set when $src [clock format [file mtime $f] -format {%Y-%m-%d %H:%M}]
        foreach line [lrange [split [string trim [util::slurp $f]] \n] 1 end] {
            lassign [split $line \t] w c t s verdict core form
            set k [list $w $c $t $s]
            if {![dict exists $v $k] || $verdict eq "fail"} { dict set v $k $verdict }
            set h "$core [dict get {seq "timer + sequencer (XSPICE)" bench "bench sources" cells "timer + sequencer (kit cells)" top "extracted top cell"} $form]"
            set hl [expr {[dict exists $how $src] ? [dict get $how $src] : {}}]
            set ptl [expr {[dict exists $hl $h] ? [dict get $hl $h] : {}}]
            if {"$c/$t" ni $ptl} { lappend ptl $c/$t }
            dict set hl $h $ptl
            dict set how $src $hl
        }
    }
    set o "Pattern table (mem.readback): every corner word written, one refresh period held with the refresh running, read back.\n"
    append o "Each cell: schematic/extracted, P pass, F fail, - not run.\n"
    foreach src {schematic pex} {
        if {![dict exists $how $src]} { append o [format "  %-10s not run\n" $src]; continue }
        set l {}
        dict for {h ptl} [dict get $how $src] { lappend l "$h at [expr {[llength $ptl] == [llength $pts] ? "every point" : [join $ptl {, }]}]" }
        append o [format "  %-10s %s (run %s)\n" $src [join $l {; }] [dict get $when $src]]
    }
    append o [format "%-9s" word]
    foreach p $pts { append o [format " %-7s" [join $p /]] }
    append o "\n"
    set npass 0; set nfail 0; set nnot 0
    foreach w $words {
        append o [format "%-9s" $w]
        foreach p $pts {
            set cell {}
            foreach src {schematic pex} {
                set k [list $w {*}$p $src]
                if {![dict exists $v $k]} { lappend cell -; incr nnot } elseif {[dict get $v $k] eq "pass"} { lappend cell P; incr npass } else { lappend cell F; incr nfail }
            }
            append o [format " %-7s" [join $cell /]]
        }
        append o "\n"
    }
    append o "$npass pass, $nfail fail, $nnot not run (of [expr {[llength $words]*[llength $pts]*2}]: [llength $words] words x [llength $pts] points x 2 netlists)\n"
    set tf ""
    foreach x [spec::results gcarray] { if {[dict get $x id] eq "mem.t_fail_norefresh"} { set tf $x } }
    if {$tf ne ""} {
        append o "Time to first read-back error with refresh switched off (mem.t_fail_norefresh, [dict get $tf corner]/[dict get $tf temp] C, [dict get $tf source], checkerboard on the 9x2 slice, bench sources): [dict get $tf measured] us (refresh period limit [spec::limit mem.refresh_period] us)\n"
    } else {
        append o "Time to first read-back error with refresh switched off: not measured\n"
    }
    util::spit [dir pattern_table.txt] $o
    return $o
}

# The vneg pin for the datasheet: its charge per wordline pulse (the pattern test's charge over
# its write pulses: the external writes and every row cycle's write-back), the average current
# under continuous refresh (rows cycles per refresh period) and the peak currents, worst over the
# runs of the whole core.  fjs: {job figures} pairs.
proc ::gcarray::blk::supply_record {fjs} {
    variable rows; variable cols
    set q 0; set ip ""; set where ""; set n 0
    foreach jf $fjs {
        lassign $jf j f
        if {[dict get $j rc] != 0 || [dict get $j cols] != $cols} continue
        if {![dict exists $f qneg] || ![string is double -strict [dict get $f qneg]]} continue
        # wordline pulses: bench sources 3 per row and image (write, refresh, read); with the
        # sequencer the external writes and the row cycles it ran
        set np [expr {[dict get $j form] eq "bench" ? 3*$rows*[llength [dict get $j imgs]] : \
            [llength [lsearch -all -index 0 [dict get $j reqs] write]] + [dict get $f ncyc]}]
        if {$np <= 0} continue
        incr n
        set qq [expr {abs([dict get $f qneg])/$np}]
        if {$qq > $q} { set q $qq; set where "[dict get $j corner] [dict get $j temp] C" }
        foreach k {inegmax inegmin} {
            set fg [spice::parse [dict get $j log]]
            if {[dict exists $fg $k] && [string is double -strict [dict get $fg $k]]} {
                set v [expr {abs([dict get $fg $k])}]
                if {$ip eq "" || $v > $ip} { set ip $v }
            }
        }
    }
    if {!$n} return
    set T [expr {[spec::limit gc.retention]*1e-6}]
    set qc $q
    set o [format "vneg pin (schematic, %d x %d core, worst of %d pattern runs, at %s): charge per wordline pulse %.3g pC, average current under continuous refresh (%d cycles per %.0f us) %.3g nA" \
        $rows $cols $n $where [expr {$qc*1e12}] $rows [expr {$T*1e6}] [expr {$rows*$qc/$T*1e9}]]
    if {$ip ne ""} { append o [format ", peak %.3g mA (wordline edges)" [expr {$ip*1e3}]] }
    append o ". Tolerance -0.45 V +-0.05 V (mem.wwl_low with 50 mV margin).\n"
    util::spit [dir supply.txt] $o
}

# ---------------------------------------------------------------- time to first error without refresh
proc ::gcarray::blk::decay_params {short} {
    set r [spec::row mem.t_fail_norefresh]
    # reads every 25 us up to 2 ms (short form: every 100 us up to 1 ms), on the 2-column slice
    # (the 9 x 8 core ran over an hour of one core without finishing; the cells are the same)
    return [dict create corner [dict get $r corners] temp [dict get $r temps] \
        every [expr {$short ? 100e-6 : 25e-6}] horizon [expr {$short ? 1e-3 : 2e-3}] \
        cols $::gcarray::blk::short_cols]
}
proc ::gcarray::blk::decay_jobs {short} {
    variable rows
    set p [decay_params $short]
    set s [sizes]
    set cols [dict get $p cols]
    set words [dict get [gcarray::bench::images $rows $cols] checker]
    set ops [gcarray::bench::decay_ops $words [dict get $p every] [dict get $p horizon] $s]
    set cn [ctrl_netlist $ops $s $rows $cols]
    set body [gcarray::bench::body [netlist schematic $cols] gcarray_core $rows $cols [dict get $cn text] [dict get $cn samples] [dict get $cn tend] $s \
        [dict create c_load [dict get $s c_out_min] npts 4000]]
    set c [dict get $p corner]; set t [dict get $p temp]
    set d [spice::deck [dir sim_decay] decay $c $t $body options [sim_options]]
    return [list [dict create deck $d block gcarray label "decay without refresh $c ${t}C" corner $c temp $t words $words cols $cols]]
}
proc ::gcarray::blk::decay_record {jobs} {
    set j [lindex $jobs 0]
    set p [decay_params 0]
    set tf NA
    if {[dict get $j rc] == 0} {
        set r [gcarray::bench::parse [dict get $j log] [dict get $j cols]]
        set words [dict get $j words]
        set first ""
        foreach sm [dict get $r samples] {
            lassign $sm k row ts kind w
            if {$w eq "NA" || $w != [lindex $words $row]} { set first $ts; break }
        }
        set last [lindex [dict get $r samples] end 2]
        set tf [expr {$first eq "" ? ">=[format %.4g [expr {$last*1e6}]]" : [format %.4g [expr {$first*1e6}]]}]
    }
    util::spit [dir decay.txt] "time to first read-back error without refresh at [dict get $j corner] [dict get $j temp] C: $tf us\n"
    spec::record gcarray mem.t_fail_norefresh [dict get $j corner] [dict get $j temp] schematic $tf
}

# ---------------------------------------------------------------- read and write disturb
# Victim row 4 holds a checkerboard word and is neither written nor refreshed for one refresh
# period, while every other row is refreshed and written with toggling data (its write bitlines
# swing every cycle) cycle after cycle; then the victim is read and its weight outputs checked.
proc ::gcarray::blk::disturb_jobs {short} {
    variable rows; variable cols; variable short_cols
    set r [spec::row mem.disturb]
    set c [dict get $r corners]; set t [dict get $r temps]
    set s [sizes]
    set nc [expr {$short ? $short_cols : $cols}]
    set ph [gcarray::bench::phases $s]
    set m [expr {(1 << $nc) - 1}]
    set words {}
    for {set k 0} {$k < $rows} {incr k} { lappend words [expr {$k % 2 ? 0x5555 & $m : 0xAAAA & $m}] }
    set victim 4
    set T [expr {[spec::limit gc.retention]*1e-6}]
    set ops {}
    set tt 5e-9
    for {set k 0} {$k < $rows} {incr k} { lappend ops [list write $k [lindex $words $k] $tt]; set tt [expr {$tt + [dict get $ph w_len] + 2e-9}] }
    set t0 $tt
    set ncyc [expr {$short ? 24 : 160}]
    set step [expr {($T - 100e-9)/$ncyc}]
    set others [lsearch -all -inline -not -exact [lsort -integer [lmap k [lrange {0 1 2 3 4 5 6 7 8 9 10 11} 0 [expr {$rows-1}]] {set k}]] $victim]
    for {set n 0} {$n < $ncyc} {incr n} {
        set row [lindex $others [expr {$n % [llength $others]}]]
        set tc [expr {$t0 + $n*$step}]
        if {$n % 2} {
            lappend ops [list write $row [expr {$n % 4 == 1 ? ($m ^ [lindex $words $victim]) : [lindex $words $victim]}] $tc]
        } else {
            lappend ops [list refresh $row $tc]
        }
    }
    lappend ops [list read $victim [expr {$t0 + $ncyc*$step + 10e-9}]]
    set cn [ctrl_netlist $ops $s $rows $nc]
    set body [gcarray::bench::body [netlist schematic $nc] gcarray_core $rows $nc [dict get $cn text] [dict get $cn samples] [dict get $cn tend] $s \
        [dict create c_load [dict get $s c_out_min] npts 4000]]
    set d [spice::deck [dir sim_disturb] disturb $c $t $body options [sim_options]]
    return [list [dict create deck $d block gcarray label "disturb $c ${t}C $ncyc cycles" corner $c temp $t words $words victim $victim cols $nc]]
}
proc ::gcarray::blk::disturb_record {jobs} {
    variable rows
    set j [lindex $jobs 0]
    set ok 0; set why "simulation failed"
    if {[dict get $j rc] == 0} {
        set nc [dict get $j cols]
        set r [gcarray::bench::parse [dict get $j log] $nc]
        set v [dict get $j victim]
        set want [lindex [dict get $j words] $v]
        set last [lindex [dict get $r samples] end]
        set got [lindex $last 4]
        set wo [dict get $r wout]
        set wok 1
        for {set c 0} {$c < $nc} {incr c} {
            set x [lindex $wo [gcarray::ckt::widx $v $c $rows]]
            set bit [expr {($want >> $c) & 1}]
            if {![string is double -strict $x] || ($bit ? $x < 0.6 : $x > 0.6)} { set wok 0 }
        }
        set ok [expr {$got eq $want && $wok}]
        set why "victim row $v wrote $want read $got; its weight outputs [expr {$wok ? "hold" : "FLIPPED"}]"
    }
    util::spit [dir disturb.txt] "[dict get $j label]: $why\n"
    spec::record gcarray mem.disturb [dict get $j corner] [dict get $j temp] schematic [expr {$ok ? "pass" : "fail"}]
}

# ---------------------------------------------------------------- sense-latch offset (Monte Carlo)
# The column slice alone: RBL = V_ref + dV stepped by 2 mV from -120 to +120 mV, one decision per
# 4 ns clock; the offset is the dV where the decision turns (interpolated), per fixed seed.
proc ::gcarray::blk::offset_body {} {
    set s [sizes]
    set vr [dict get $s v_ref]
    set net [netlist schematic $::gcarray::blk::short_cols]
    set n 121; set per 4e-9; set te 100e-12
    set o "* sense-latch offset: staircase on rbl about vref\n.include $net\n"
    append o "Vdd vdd 0 1.2\nVss vss 0 0\nVref vref 0 $vr\nVwbsel wbsel 0 1.2\nVwbseln wbseln 0 0\nVdin din 0 0\nVpre pre_n 0 1.2\n"
    set pw [list 0 0]; set pr [list 0 [expr {$vr - 0.12}]]
    for {set k 0} {$k < $n} {incr k} {
        set t0 [expr {$k*$per}]
        set v [expr {$vr - 0.12 + 0.002*$k}]
        lappend pr [format %.6g [expr {$t0 + 0.2e-9}]] [lindex $pr end] [format %.6g [expr {$t0 + 0.2e-9 + $te}]] $v
        lappend pw [format %.6g [expr {$t0 + 1.5e-9}]] 0 [format %.6g [expr {$t0 + 1.5e-9 + $te}]] 1.2 [format %.6g [expr {$t0 + 3.5e-9}]] 1.2 [format %.6g [expr {$t0 + 3.5e-9 + $te}]] 0
    }
    append o "Vsae sae 0 PWL([join $pw { }])\nVrbl rbl 0 PWL([join $pr { }])\n"
    append o "Xc rbl wbl pre_n sae wbsel wbseln din dout vref vdd vss gccol\nCd dout 0 2f\n"
    append o ".control\nsave v(dout)\ntran 20p [expr {$n*$per}]\n"
    for {set k 0} {$k < $n} {incr k} {
        append o "meas tran d$k find v(dout) at=[format %.6g [expr {$k*$per + 3.2e-9}]]\n"
    }
    set v {}
    for {set k 0} {$k < $n} {incr k} { lappend v "\$&d$k" }
    append o "echo \"@@D [join $v { }]\"\n.endc\n"
    return $o
}
# the offset Monte Carlo's runs (fixed seeds 1..n) in a form
proc ::gcarray::blk::offset_runs {short} { return [expr {$short ? 10 : 100}] }
proc ::gcarray::blk::offset_jobs {short} {
    set r [spec::row mem.sa_offset]
    set c [dict get $r corners]; set t [dict get $r temps]
    set n [offset_runs $short]
    set body [offset_body]
    set jobs {}
    for {set seed 1} {$seed <= $n} {incr seed} {
        set d [spice::deck [dir sim_offset seed$seed] offset $c $t $body mc 1 seed $seed options ".option reltol=1e-4"]
        lappend jobs [dict create deck $d block gcarray label "offset monte carlo $c ${t}C seed $seed" seed $seed corner $c temp $t]
    }
    return $jobs
}
# offset of one run (V): dV where dout turns from 0 (RBL above vref: a 0) to 1
proc ::gcarray::blk::offset_of {log} {
    foreach line [split $log \n] {
        if {[regexp {^@@D (.*)$} $line -> vals]} {
            set k 0; set prev ""
            foreach v $vals {
                if {![string is double -strict $v]} { return NA }
                set b [expr {$v > 0.6}]
                # dV = -120 mV + 2 mV k; the decision is 1 (dout high) while RBL < vref + offset
                if {$prev ne "" && $prev != $b} { return [expr {-0.12 + 0.002*($k - 0.5)}] }
                set prev $b
                incr k
            }
            return NA
        }
    }
    return NA
}
proc ::gcarray::blk::offset_record {jobs} {
    package require oddtap::stats
    set xs {}; set bad 0
    set o "seed\toffset_mV\n"
    foreach j [lsort -command {apply {{a b} {expr {[dict get $a seed] - [dict get $b seed]}}}} $jobs] {
        set x [expr {[dict get $j rc] == 0 ? [offset_of [dict get $j log]] : "NA"}]
        append o "[dict get $j seed]\t[expr {$x eq "NA" ? "NA" : [format %.4g [expr {$x*1e3}]]}]\n"
        if {$x eq "NA"} { incr bad } else { lappend xs $x }
    }
    set j0 [lindex $jobs 0]
    set n [llength $xs]
    if {$bad || $n < 2} {
        spec::record gcarray mem.sa_offset [dict get $j0 corner] [dict get $j0 temp] schematic NA
        util::spit [dir offset.tsv] $o
        return
    }
    set mu [expr {[tcl::mathop::+ {*}$xs]/$n}]
    set var 0.0
    foreach x $xs { set var [expr {$var + ($x - $mu)**2}] }
    set sg [expr {sqrt($var/($n - 1))}]
    # 3 sigma about zero, the mean included (a systematic offset is as harmful as a random one)
    set o3 [expr {abs($mu) + 3.0*$sg}]
    append o "# n $n mean [format %.3g [expr {$mu*1e3}]] mV sigma [format %.3g [expr {$sg*1e3}]] mV |mean| + 3 sigma [format %.3g [expr {$o3*1e3}]] mV\n"
    util::spit [dir offset.tsv] $o
    spec::record gcarray mem.sa_offset [dict get $j0 corner] [dict get $j0 temp] schematic [format %.4g [expr {$o3*1e3}]]
}

# lay.pex for the block: every pex-source row measured and passing
proc ::gcarray::blk::pex_verdict {} {
    set ok 1; set any 0
    foreach r [spec::results gcarray] {
        if {[dict get $r source] ne "pex"} continue
        incr any
        if {[dict get $r pass] ni {1 info}} { set ok 0 }
    }
    spec::record gcarray lay.pex - - pex [expr {$any && $ok ? "pass" : "fail"}]
}

# ---------------------------------------------------------------- layout
# Parameters of the layout generator: the bit's devices, the leaf device lists, MIM sides.
proc ::gcarray::blk::layout_params {{cols ""}} {
    variable rows
    if {$cols eq ""} { set cols $::gcarray::blk::cols }
    set g [gaincell::blk::sizes]; set s [sizes]
    set bit [dict create ww [dict get $g ww] lw [dict get $g lw] wr [dict get $g wr] lr [dict get $g lr] \
        wop [dict get $s w_op] lop [dict get $s l_op] won [dict get $s w_on] lon [dict get $s l_on]]
    set p [dict create rows $rows cols $cols bit $bit cc [dict get $s cc_side] cs [dict get $s cs_side]]
    foreach {k leaf} {col gccol row gcrow glob gcglob} { dict set p $k [gcarray::ckt::leafdevs $leaf $g $s] }
    return $p
}

# The sequencer's layout as the committed DEF gives it (um): w h, pins {name {x y}} (centres),
# vdd/vss {x ..} (met4 stripe centres)
proc ::gcarray::blk::seq_geom {} {
    need_ctrl
    set t [util::slurp [gcarray::ctrl::flow::views gcseq.def]]
    regexp {UNITS DISTANCE MICRONS (\d+)} $t -> u
    regexp {DIEAREA \( 0 0 \) \( (\d+) (\d+) \)} $t -> w h
    set a [string first "\nPINS" $t]; set b [string first "END PINS" $t]
    set pins [dict create]; set st [dict create VDD {} VSS {}]
    set blks {}
    foreach line [split [string range $t $a $b] \n] {
        if {[regexp {^\s*- (\S+)} $line -> nm]} { lappend blks "$nm\n" } elseif {[llength $blks]} { lset blks end "[lindex $blks end]$line\n" }
    }
    foreach blk $blks {
        if {![regexp {^(\S+)} $blk -> name]} continue
        if {[regexp {(?:PLACED|FIXED) \( (-?\d+) (-?\d+) \)} $blk -> x y]} {
            if {$name in {VDD VSS}} {
                foreach {m x1 y1 x2 y2} [regexp -all -inline {LAYER met4 \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)} $blk] {
                    if {$y2 - $y1 > 0.5*$h} { dict lappend st $name [expr {($x + ($x1 + $x2)/2.0)/$u}] }
                }
            } else {
                dict set pins $name [list [expr {$x/double($u)}] [expr {$y/double($u)}]]
            }
        }
    }
    return [dict create w [expr {$w/double($u)}] h [expr {$h/double($u)}] pins $pins \
        vdd [lsort -unique -real [dict get $st VDD]] vss [lsort -unique -real [dict get $st VSS]]]
}

# The timer cell's pins and size from its .mag (um): dict pins {name {x1 y1 x2 y2}} size {w h}
proc ::gcarray::blk::tim_geom {} {
    set f [gcarray::ctrl::dir layout gctimer.mag]
    set t [util::slurp $f]
    set sc 0.01
    if {[regexp {magscale (\d+) (\d+)} $t -> a b]} { set sc [expr {0.01*$a/double($b)}] }
    set pins [dict create]
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    set sec ""
    foreach line [split $t \n] {
        if {[regexp {^<< (\S+) >>} $line -> sec]} continue
        if {$sec eq "checkpaint"} continue
        if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (vdd|vss|tclr|tick)$} $line -> a b c d n]} {
            dict set pins $n [list [expr {$a*$sc}] [expr {$b*$sc}] [expr {$c*$sc}] [expr {$d*$sc}]]
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> a b c d]} {
            set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]; set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
        }
    }
    if {[dict size $pins] != 4} { util::fail "gcarray: gctimer.mag lacks one of its pins vdd vss tclr tick" }
    return [dict create pins $pins size [list [expr {$x2*$sc}] [expr {$y2*$sc}]] bbox [list [expr {$x1*$sc}] [expr {$y1*$sc}] [expr {$x2*$sc}] [expr {$y2*$sc}]]]
}

# the controller's region right of the core (the sequencer and timer: ctrl/README.md, gcseq
# 35.2 x 35.2 um, gctimer 7.8 x 14.4 um)
proc ::gcarray::blk::ctrl_slot {} { return {45.0 36.0} }

# Cells: gcarray_core (9 x 8), gcarray_core_c2 (9 x 2, the CI short form's extracted bench),
# gcarray (the core with the controller's region), their flattened copies *_flat (top-level
# labels only) for LVS and extraction, GDS and LEF of gcarray and gcarray_core.
proc ::gcarray::blk::layout {opts} {
    variable short_cols
    set d [dir layout]
    file delete -force $d
    file mkdir $d
    set p [layout_params]
    util::progress gcarray "layout" "drawing the 9x8 core, the 9x$short_cols core and the block's top cell"
    set body "cd [file normalize $d]\n"
    append body "set r \[gca::core gcarray_core [list $p]\]\n"
    append body "puts \"RESULT core \[odt::bbox gcarray_core\]\"\n"
    # the core's pins (name layer x1 y1 x2 y2 direction use), for the controller's wiring
    append body "set fh \[open ctrl_pins.txt w\]\nputs \$fh \"# gcarray_core pins: name layer x1 y1 x2 y2 (um, core origin) direction use\"\nforeach p \$::gca::pins { puts \$fh \[join \$p { }\] }\nclose \$fh\n"
    # the refresh controller's cells (blocks/gcarray/ctrl: gctimer drawn, gcseq from the committed
    # ORFS DEF) on Magic's search path, their pin geometry for gca::ctrl_top
    need_ctrl
    gcarray::ctrl::need_layout
    append body "addpath [file normalize [gcarray::ctrl::dir layout]]\nset ::gca::ctrl_info [list [dict create seq [seq_geom] tim [tim_geom]]]\n"
    append body "set t \[gca::top gcarray gcarray_core \$r [list [ctrl_slot]]\]\n"
    append body "puts \"RESULT top \[odt::bbox gcarray\] \[dict get \$t ctrl\]\"\n"
    append body "puts \"RESULT geom \$r\"\n"
    append body "set r2 \[gca::core gcarray_core_c$short_cols [list [dict replace $p cols $short_cols]]\]\n"
    # the short form's top cell: the 9 x $short_cols core with the same controller (its extracted pattern test)
    append body "gca::top gcarray_c$short_cols gcarray_core_c$short_cols \$r2 [list [ctrl_slot]]\n"
    # the drawn sizes the area analysis needs (area_analysis)
    append body "foreach c {gcarray_core_c$short_cols gccol gcrow gcglob} { puts \"RESULT bb_\$c \[odt::bbox \$c\]\" }\n"
    append body "foreach c {gcarray_core gcarray_core_c$short_cols gcarray gcarray_c$short_cols} { load \$c; flatten -dotoplabels \${c}_flat; load \${c}_flat; save \${c}_flat }\n"
    # save our cells only: the kit's standard cells and the controller's cells stay where they are read from
    append body "foreach c \[cellname list allcells\] { if {\$c ni {(UNNAMED) gcseq gctimer} && !\[string match sky130_fd_sc_hd__* \$c\]} { catch {load \$c; save \$c} } }\n"
    append body "foreach c {gcarray gcarray_core} { odt::write_gds \$c gds; odt::write_lef \$c lef }\n"
    # the flattened top cell as the filter top places it: its GDS is Magic's anew (the kit cells'
    # implants written from their devices), KLayout checks it (drc)
    append body "odt::write_gds gcarray_flat gds\n"
    set r [magicflow::run gcarray $d $body]
    set res [dict get $r results]
    lassign [dict get $res core] w h
    # the block as drawn: the top cell's bounding box (core, channel, sequencer, timer)
    lassign [dict get $res top] tw th
    set bits [expr {$::gcarray::blk::rows*$::gcarray::blk::cols}]
    set g [dict get $res geom]
    set arr [expr {$bits*$::gca_px*[dict get $g PY]}]
    util::spit [dir layout area.txt] [format "core %.3f x %.3f um = %.1f um2, %.2f um2 per bit (array alone %.1f um2, %.2f um2 per bit); whole block with the refresh timer and sequencer (top cell gcarray) %.3f x %.3f um = %.1f um2, %.2f um2 per bit\n" \
        $w $h [expr {$w*$h}] [expr {$w*$h/$bits}] $arr [expr {$arr/$bits}] $tw $th [expr {$tw*$th}] [expr {$tw*$th/$bits}]]
    spec::record gcarray mem.area_bit - - layout [format %.3f [expr {$w*$h/$bits}]]
    util::spit [dir layout area_analysis.txt] [area_analysis $res]
    util::progress gcarray "layout" [string trim [util::slurp [dir layout area.txt]]]
    return $res
}
set ::gca_px 2.16

# Where the drawn area goes, how it scales, where a latch per bit is smaller (docs/hand-analysis.md
# sec. 6.5; the figures are the layout's bounding boxes).  res: the layout run's RESULT values.
#   (A1) top cell = cells + column slices + row drivers + global cell + core floor plan
#        (fan-out channel, edge columns, corners) + controller region (sequencer die, timer,
#        routing channel and the rest of its slot)
#   (A2) marginal area of one column (nine bits: its cells, its slice, its share of the channel)
#        from the two drawn cores: a_c = (A_core(8) - A_core(2))/6; intercept A_0 = A_core(8) - 8 a_c
#   (A3) 64 taps (576 bits) as 9 rows x 64 columns: A = A_0 + 64 a_c + A_ctrl (linear: the slices'
#        folding under a 64-column array and the row drivers' growth with the columns only add)
#   (A4) latch per bit: A_L = 15.0 N; the array is smaller when N_c (R A_L1 - a_c) > A_0 + A_ctrl,
#        i.e. only if a_c < R A_L1 = 135 um2 per column of R = 9 bits
#   (A5) more bits per sense latch: R rows per column; every bit's weight output runs up its
#        column on three layers, so the bit pitch grows with R: P_x(R) = (R/3) p_t, p_t = P_x/3;
#        marginal area per bit a(R) = P_x(R) P_y + A_sl/R, least at R* = sqrt(3 A_sl/(p_t P_y))
#   (A6) crossover bit count at R: N_x = A_fix(R)/(A_L1 - a(R)), A_fix(R) = A_0 + A_ctrl + (R - 9) A_row
proc ::gcarray::blk::area_analysis {res} {
    variable rows; variable cols; variable short_cols
    set R $rows; set C $cols; set N [expr {$R*$C}]
    set al 15.0
    set ar {apply {{v} { expr {[lindex $v 0]*[lindex $v 1]} }}}
    set g [dict get $res geom]
    set px $::gca_px; set py [dict get $g PY]
    set acore [{*}$ar [dict get $res core]]
    set atop [{*}$ar [dict get $res top]]
    set a2 [{*}$ar [dict get $res bb_gcarray_core_c$short_cols]]
    set asl [{*}$ar [dict get $res bb_gccol]]
    set arow [{*}$ar [dict get $res bb_gcrow]]
    set agl [{*}$ar [dict get $res bb_gcglob]]
    set sg [seq_geom]; set tg [tim_geom]
    set aseq [expr {[dict get $sg w]*[dict get $sg h]}]
    set atim [{*}$ar [dict get $tg size]]
    set acell [expr {$N*$px*$py}]
    set acol [expr {$C*$asl}]; set arows [expr {$R*$arow}]
    set afp [expr {$acore - $acell - $acol - $arows - $agl}]
    set actrl [expr {$atop - $acore}]
    set arest [expr {$actrl - $aseq - $atim}]
    set o "gcarray area analysis (drawn bounding boxes, um2; docs/hand-analysis.md sec. 6.5, A1-A6)\n"
    append o [format "  (A1) top cell gcarray %.1f = %.2f per bit (latch per bit, sky130_fd_sc_hd__dlxtp_1: %.1f)\n" $atop [expr {$atop/$N}] $al]
    foreach {what a} [list "cells ($N x $px x $py)" $acell "column slices ($C x gccol: precharge, sense latch, write-back)" $acol \
            "row drivers ($R x gcrow: read and write wordlines)" $arows "global cell (reference, level shifter)" $agl \
            "core floor plan (fan-out channel, edge columns, corners)" $afp "sequencer (ORFS die)" $aseq "refresh timer" $atim \
            "controller slot and routing channel, unused" $arest] {
        append o [format "       %-62s %8.1f  %5.1f %%  %6.2f per bit\n" $what $a [expr {100.0*$a/$atop}] [expr {$a/$N}]]
    }
    append o [format "       core alone %.1f (%.2f per bit), controller region %.1f (%.1f %% of the top cell)\n" $acore [expr {$acore/$N}] $actrl [expr {100.0*$actrl/$atop}]]
    set ac [expr {($acore - $a2)/double($C - $short_cols)}]
    set a0 [expr {$acore - $C*$ac}]
    append o [format "  (A2) drawn cores 9x%d %.1f and 9x%d %.1f: one more column (%d bits) adds a_c = %.1f (%.2f per bit), intercept A_0 = %.1f\n" \
        $short_cols $a2 $C $acore $R $ac [expr {$ac/$R}] $a0]
    set n64 64
    set a64 [expr {$a0 + $n64*$ac + $actrl}]
    append o [format "  (A3) 64 taps, 9 x 64 = %d bits: A_0 + 64 a_c + A_ctrl = %.0f = %.2f per bit (latch per bit %.0f); the core alone %.2f per bit\n" \
        [expr {$R*$n64}] $a64 [expr {$a64/($R*$n64)}] [expr {$al*$R*$n64}] [expr {($a0 + $n64*$ac)/($R*$n64)}]]
    set afix [expr {$a0 + $actrl}]
    if {$ac < $R*$al} {
        set ncx [expr {$afix/($R*$al - $ac)}]
        append o [format "  (A4) crossover: N_c > A_fix/(R A_L1 - a_c) = %.0f/(%.0f - %.1f) = %.0f columns (%.0f bits)\n" $afix [expr {$R*$al}] $ac $ncx [expr {$R*$ncx}]]
    } else {
        append o [format "  (A4) no crossover in this organisation: a column of %d bits costs a_c = %.1f > %d x %.1f = %.1f for %d latches, so the array stays larger at every size (by A_fix = %.0f plus %.1f per column)\n" \
            $R $ac $R $al [expr {$R*$al}] $R $afix [expr {$ac - $R*$al}]]
    }
    set pt [expr {$px/3.0}]
    set rs [expr {sqrt(3.0*$asl/($pt*$py))}]
    append o [format "  (A5) R rows per sense latch: a(R) = (R/3) x %.2f x %.3f + %.1f/R; R = 9: %.2f; least at R* = %.1f: %.2f per bit\n" \
        $pt $py $asl [expr {3*$pt*$py + $asl/9.0}] $rs [expr {$rs/3.0*$pt*$py + $asl/$rs}]]
    foreach rr {16 18} {
        set a [expr {$rr/3.0*$pt*$py + $asl/$rr}]
        # the fixed part with R row drivers instead of nine
        set af [expr {$afix + ($rr - $R)*$arow}]
        if {$a < $al} {
            append o [format "       R = %d: a = %.2f per bit; crossover N_x = A_fix(R)/(A_L1 - a) = %.0f/(%.1f - %.2f) = %.0f bits\n" $rr $a $af $al $a [expr {$af/($al - $a)}]]
        } else {
            append o [format "       R = %d: a = %.2f per bit, not below the latch's %.1f\n" $rr $a $al]
        }
    }
    return $o
}
proc ::gcarray::blk::need_layout {} {
    if {![file exists [dir layout gcarray_core_flat.mag]]} { layout {} }
}

# Full Magic DRC of the core and the top cells (hierarchical and flattened); KLayout's deck on the
# GDS of gcarray_core, gcarray (the sequencer's kit cells by reference) and gcarray_flat (the
# flattened memory the filter top places: Magic writes the kit cells' implants anew there).
proc ::gcarray::blk::drc {opts} {
    need_layout
    set res [signoff::drc gcarray [dir layout] [list gcarray_core gcarray gcarray_core_c$::gcarray::blk::short_cols gcarray_c$::gcarray::blk::short_cols] {gcarray_flat}]
    spec::record gcarray lay.drc - - layout [dict get $res total]
    return $res
}

# LVS netlist of the core with the leaf subcircuits before the core (netgen reads in order)
proc ::gcarray::blk::lvs_netlist {cols} {
    set tag [expr {$cols == $::gcarray::blk::cols ? "" : "_c$cols"}]
    set f [dir netlist$tag gcarray_core_lvs.spice]
    if {![file exists $f]} { schematic $cols }
    set out [dir netlist$tag gcarray_core_lvs_ordered.spice]
    set txt [util::slurp $f]
    set head ""; set subs {}; set top ""; set cur ""
    foreach line [split $txt \n] {
        if {[string match ".subckt *" $line]} { set cur $line\n; continue }
        if {$cur ne ""} {
            append cur $line\n
            if {[string match ".ends*" $line]} {
                if {[string match ".subckt gcarray_core *" $cur]} { set top $cur } else { lappend subs $cur }
                set cur ""
            }
            continue
        }
        append head $line\n
    }
    util::spit $out "$head[join $subs {}]$top"
    return $out
}

# Ports of the block's top cell gcarray (the core with its refresh controller): the sequencer's
# external port, the data pins, the weight outputs, the supplies.
proc ::gcarray::blk::top_ports {} { return [top_ports_c $::gcarray::blk::cols] }
proc ::gcarray::blk::top_ports_c {cols} {
    variable rows
    need_ctrl
    set p {ext_clk ext_rst_n ext_req ext_we}
    set nb [dict get [gcarray::ctrl::seq::table [gcarray::ctrl::seq::params]] nb]
    for {set k 0} {$k < $nb} {incr k} { lappend p "ext_addr<$k>" }
    lappend p ext_ack ext_busy
    foreach x [gcarray::ckt::core_ports $rows $cols] {
        lassign $x n d
        if {[regexp {^(din|dout|w)<} $n] || $n in {vneg vdd vss}} { lappend p $n }
    }
    return $p
}

# LVS netlist of the top cell: the core (its xschem LVS netlist), the timer (xschem LVS form) and
# the sequencer (the ORFS gate netlist on the kit's cell SPICE: every transistor of every kit
# cell is compared), joined on the INTERFACE.md nets.
proc ::gcarray::blk::top_lvs_netlist {{cols ""}} {
    variable rows
    if {$cols eq ""} { set cols $::gcarray::blk::cols }
    need_ctrl
    set core [lvs_netlist $cols]
    set tim [gcarray::ctrl::timer_subckt lvs]
    set seq [gcarray::ctrl::seq_lvs_netlist]
    set o "* gcarray: the weight memory with its refresh controller (LVS)\n.include $core\n.include $tim\n.include $seq\n"
    append o ".subckt gcarray [join [top_ports_c $cols] { }]\n"
    set cn [lmap x [gcarray::ckt::core_ports $rows $cols] {lindex $x 0}]
    append o "Xcore [join $cn { }] gcarray_core\n"
    append o "Xtim vdd vss tclr tick gctimer\n"
    set sp {}
    foreach x [gcarray::ctrl::seq::ports [gcarray::ctrl::seq::params]] {
        set n [lindex $x 0]
        if {$n eq "busy"} { set n ext_busy }
        lappend sp $n
    }
    append o "Xseq [join $sp { }] vdd vss gcseq\n.ends gcarray\n"
    set f [dir netlist gcarray[expr {$cols == $::gcarray::blk::cols ? "" : "_c$cols"}]_lvs.spice]
    util::spit $f $o
    return $f
}

# The core extracted flat (top-level labels only) against the schematic core: every device of
# every leaf with its sizes, every pin
proc ::gcarray::blk::lvs {opts} {
    need_layout
    set c2 $::gcarray::blk::short_cols
    set res [signoff::lvs gcarray [dir layout] [list [list gcarray_core_flat [lvs_netlist $::gcarray::blk::cols] gcarray_core] \
        [list gcarray_core_c${c2}_flat [lvs_netlist $c2] gcarray_core] [list gcarray_flat [top_lvs_netlist] gcarray] \
        [list gcarray_c${c2}_flat [top_lvs_netlist $c2] gcarray]]]
    spec::record gcarray lay.lvs - - layout [expr {[dict get $res clean] ? "clean" : "not-clean"}]
    return $res
}

# ---------------------------------------------------------------- extraction
# C-only extraction (couplings of 10 aF and more: cthresh 0.01 fF; the smaller ones, half the
# count, sum to about 1 % of the extracted capacitance and cost a third of the run time) of the flattened core with COLS columns into
# build/gcarray/pex[_cCOLS]/gcarray_core_pex.spice, its subcircuit renamed gcarray_core with the
# schematic's port order (the benches instance both alike; the probes rbl<c>, vref, wwl<r> are
# labels of the layout).  Resistance is not extracted: the longest line (a met1 RWL, 17 um) has
# a few ohms against kilo-ohm drivers.
proc ::gcarray::blk::pex_core {cols} {
    need_layout
    set tag [expr {$cols == $::gcarray::blk::cols ? "" : "_c$cols"}]
    set cell [expr {$tag eq "" ? "gcarray_core_flat" : "gcarray_core${tag}_flat"}]
    set od [dir pex$tag]
    file delete -force $od
    file mkdir $od
    util::progress gcarray "pex" "extracting $cell (C only)"
    set body "cd [file normalize [dir layout]]\nload $cell\nselect top cell\ncd [file normalize $od]\n"
    append body "extract do local\nextract all\next2spice lvs\next2spice cthresh 0.01\next2spice rthresh 0\n"
    append body "ext2spice -o [file normalize [file join $od raw.spice]]\nextract no local\n"
    magicflow::run gcarray [file join $od work] $body
    return [rename_core [file join $od raw.spice] $cell $cols [file join $od gcarray_core_pex.spice]]
}


# the extracted subcircuit CELL renamed gcarray_core, its ports in the schematic's order
proc ::gcarray::blk::rename_core {raw cell cols f} {
    return [rename_sub $raw $cell gcarray_core [lmap p [gcarray::ckt::core_ports $::gcarray::blk::rows $cols] {lindex $p 0}] $f]
}
proc ::gcarray::blk::rename_sub {raw cell name ports f} {
    set raw [util::slurp $raw]
    set out ""; set inhdr 0; set have {}
    foreach line [split $raw \n] {
        if {[string match ".subckt $cell *" $line]} { set inhdr 1; set have [lrange $line 2 end]; continue }
        if {$inhdr && [string match "+*" $line]} { lappend have {*}[lrange $line 1 end]; continue }
        if {$inhdr} {
            set inhdr 0
            if {[lsort $have] ne [lsort $ports]} { util::fail "pex: the extracted ports differ from the schematic's: [lsort $have] vs [lsort $ports]" }
            append out ".subckt $name [join $ports { }]\n"
        }
        if {[string match ".ends*" $line]} { append out ".ends\n"; continue }
        append out $line\n
    }
    util::spit $f $out
    return $f
}

# C-only extraction of the block's top cell with its controller (the 9 x COLS core, the timer, the
# sequencer's kit cells flattened) into build/gcarray/pex_top[_cCOLS]/gcarray_pex.spice, subckt
# gcarray with the ports of top_ports_c.  (R+C is not run: Magic's extresist crashes on the
# timer, blocks/gcarray/ctrl/README.md.)
proc ::gcarray::blk::pex_top {cols {force 0}} {
    need_layout
    set tag [expr {$cols == $::gcarray::blk::cols ? "" : "_c$cols"}]
    set cell [expr {$tag eq "" ? "gcarray_flat" : "gcarray${tag}_flat"}]
    set od [dir pex_top$tag]
    set f [file join $od gcarray_pex.spice]
    if {[file exists $f] && !$force} { return $f }
    file delete -force $od
    file mkdir $od
    util::progress gcarray "pex" "extracting $cell (C only, the controller's kit cells included)"
    set body "cd [file normalize [dir layout]]\nload $cell\nselect top cell\ncd [file normalize $od]\n"
    append body "extract do local\nextract all\next2spice lvs\next2spice cthresh 0.01\next2spice rthresh 0\n"
    append body "ext2spice -o [file normalize [file join $od raw.spice]]\nextract no local\n"
    magicflow::run gcarray [file join $od work] $body
    return [rename_sub [file join $od raw.spice] $cell gcarray [top_ports_c $cols] $f]
}

proc ::gcarray::blk::pex {opts} {
    variable short_cols
    set f {}
    if {![dict get $opts short]} { lappend f [pex_core $::gcarray::blk::cols] }
    lappend f [pex_core $short_cols]
    return $f
}

# ---------------------------------------------------------------- planted faults
# Layout faults on the 9 x 2 core (flattened copies, LVS against the 9 x 2 schematic):
#   control; net opened (rbl0 cut in the fan-out channel); net shorted (rwl0 to wwlp0 in the edge
#   column); spacing cut (a met1 bar 0.10 um from rwl0); key device mis-sized (the sense latch's
#   input pair 2x wide).  And the refresh path opened in layout (mem.fault_open_refresh): the
#   write-back driver's enable wires cut and its gates tied off; the extracted 9 x 2 core with
#   that fault runs the pattern test at ff/85 C and must fail the read-back after one refresh
#   period (the read and sense still run; nothing is written back).
proc ::gcarray::blk::faults {opts} {
    variable short_cols
    need_layout
    set p2 [layout_params $short_cols]
    set body "set r \[gca::core gcarray_core_c$short_cols [list $p2]\]\n"
    append body "load gcarray_core_c$short_cols\nflatten -dotoplabels fc_control\nload fc_control\nsave fc_control\n"
    append body "foreach k {open short spacing} { load gcarray_core_c$short_cols; flatten -dotoplabels f_\$k; load f_\$k; save f_\$k }\n"
    append body {
lassign [dict get $r e0] ex0 ex1 y3 y4
set xm [expr {($ex0 + $ex1)/2.0}]
set xr [dict get $r rbl0]; set ya [dict get $r YA]
load f_open; odt::erase_rect m2 [expr {$xr - 0.2}] [expr {$ya - 1.2}] [expr {$xr + 0.2}] [expr {$ya - 0.9}]; save f_open
load f_short; odt::rect m1 [expr {$xm - 0.07}] $y3 [expr {$xm + 0.07}] $y4; save f_short
load f_spacing; odt::rect m1 [expr {$xm - 0.25}] [expr {$y3 - 0.07 - 0.10 - 0.14}] [expr {$xm + 0.25}] [expr {$y3 - 0.07 - 0.10}]; save f_spacing
}
    append body "gca::core fcore_wide [list [dict replace $p2 opts wide_in]]\nload fcore_wide\nflatten -dotoplabels f_wide\nload f_wide\nsave f_wide\n"
    append body "gca::core gcarray_core_c${short_cols}_owb [list [dict replace $p2 opts open_refresh]]\nload gcarray_core_c${short_cols}_owb\nflatten -dotoplabels gcarray_core_c${short_cols}_owb_flat\nload gcarray_core_c${short_cols}_owb_flat\nsave gcarray_core_c${short_cols}_owb_flat\n"
    set sch [lvs_netlist $short_cols]
    set rows [signoff::layout_faults gcarray [dir faults] $body [list \
        [list fc_control "good 9x$short_cols core (control)" none] \
        [list f_open "net opened in layout (rbl0 cut in the fan-out)" LVS] \
        [list f_short "net shorted in layout (rwl0 to wwlp0)" LVS] \
        [list f_spacing "spacing cut (met1 at 0.10 um from rwl0)" DRC] \
        [list f_wide "key device mis-sized in layout (sense input pair 2x wide)" {LVS property}]] $sch gcarray_core]
    # the refresh path opened: the extracted 9 x 2 core with the write-back cut, driven by the
    # refresh timer (extracted) and the sequencer (XSPICE) as in the integrated block (whose top
    # cell's wiring LVS proves); the pattern test at ff/85 C through the ext_* port, refresh by
    # the timer, must fail the read-back.  (The extracted top cell with the sequencer's kit cells
    # at transistor level runs about 50 time points per clock edge: 0.13 us in 10 min; not run.)
    set od [dir faults pex_owb]
    file delete -force $od
    file mkdir $od
    set cell gcarray_core_c${short_cols}_owb_flat
    set b2 "cd [file normalize [dir faults]]\nload $cell\nselect top cell\ncd [file normalize $od]\n"
    append b2 "extract do local\nextract all\next2spice lvs\next2spice cthresh 0.01\next2spice rthresh 0\n"
    append b2 "ext2spice -o [file normalize [file join $od raw.spice]]\nextract no local\n"
    magicflow::run gcarray [file join $od work] $b2
    set f [rename_core [file join $od raw.spice] $cell $short_cols [file join $od gcarray_core_pex.spice]]
    need_ctrl
    # the wait: one full refresh period, as the pattern test waits (mem.readback): with the
    # controller, 1.25 x the timer's hand T_ref at the point (the judge sees every row refreshed
    # before its read); with bench sources, every row refreshed once by the bench T_ref = 20 us
    # after its write (the refresh period the timer must meet).  Each refresh then writes nothing
    # back: the cell's write device opens onto a floating write bitline.
    # CI time: the short form drives the faulty core with the same operations as bench sources
    # (the idle part of the wait costs little there), the full form with the controller
    set fform [expr {[dict get $opts short] ? "bench" : $::gcarray::blk::fault_form}]
    set j [pattern_job checker ff 85 pex $short_cols "" _owb $f $fform]
    set r [lindex [spice::run [list $j] [dict get $opts jobs]] 0]
    set fg [pattern_figures $r]
    # caught only by wrong words read back from a run that completed
    if {[dict get $r rc] != 0} { dict set fg ok 1; dict set fg errors "simulation failed" } elseif {[dict get $fg rerrs] == 0} { dict set fg ok 1 }
    set verdict [expr {[dict get $fg ok] ? "pass" : "fail"}]
    spec::record gcarray mem.fault_open_refresh ff 85 layout $verdict
    lappend rows [list "refresh path opened in layout (write-back enable cut), extracted core [expr {$fform eq "bench" ? "with bench sources refreshing every row" : "with the extracted timer and the sequencer: read-back after refresh by the timer"}], ff 85C" \
        "read-back fails" "read-back $verdict after [format %.2f [expr {[dict get $j T]*1e6}]] us held, [dict get $fg rerrs] of [llength [dict get $j words]] words read wrong ([dict get $fg errors] errors in all)" [expr {$verdict eq "fail" ? "yes" : "no"}]]
    set o "fault\texpected catcher\tseen\tcaught\n"
    foreach x $rows { append o [join $x \t]\n }
    util::spit [dir faults.tsv] $o
    return $rows
}

# ---------------------------------------------------------------- views
# LEF of gcarray_core (the layout's ports) and a behavioural Verilog model with the schematic's
# ports (INTERFACE.md): one-hot row select; an external write (wr with wbsel = 0) stores din in
# the selected row; a row cycle senses at the sae rise (rd high, pre_n released; dout valid while
# sae is high, 0 while low) and, with wbsel = 1, writes the sensed word back on wr; a row not
# written or refreshed for RETENTION_NS (the refresh period of the brief) becomes unknown, on
# its weight outputs too (w<9t+b> = bit b of tap t).
proc ::gcarray::blk::verilog {path} {
    variable rows; variable cols
    set R $rows; set C $cols; set N [expr {$R*$C}]
    set ret [expr {[spec::limit gc.retention]*1000.0}]
    set o "// gcarray_core: behavioural model of the gain-cell weight memory (oddtap-sizer, generated).\n"
    append o "// Ports as the schematic and the LEF; timing and levels in blocks/gcarray/INTERFACE.md.\n"
    append o "`timescale 1ns/1ps\n"
    append o "module gcarray_core #(parameter real RETENTION_NS = $ret) (\n"
    append o "    input wire \[[expr {$R-1}]:0\] row,\n    input wire pre_n,\n    input wire rd,\n    input wire sae,\n"
    append o "    input wire wr,\n    input wire wbsel,\n    input wire \[[expr {$C-1}]:0\] din,\n"
    append o "    output wire \[[expr {$C-1}]:0\] dout,\n    output wire \[[expr {$N-1}]:0\] w,\n"
    append o "    inout wire vneg,\n    inout wire vdd,\n    inout wire vss);\n"
    append o "    reg \[[expr {$C-1}]:0\] mem \[0:[expr {$R-1}]\];\n    realtime tw \[0:[expr {$R-1}]\];\n"
    append o "    reg \[[expr {$C-1}]:0\] sensed;\n    integer b, k, idx;\n"
    append o "    initial begin sensed = 0; for (b = 0; b < $R; b = b + 1) begin mem\[b\] = {$C{1'bx}}; tw\[b\] = 0; end end\n"
    append o "    // the selected row (one-hot), -1 when none or more than one\n"
    append o "    always @(row) begin idx = -1; k = 0; for (b = 0; b < $R; b = b + 1) if (row\[b\] === 1'b1) begin idx = b; k = k + 1; end if (k != 1) idx = -1; end\n"
    append o "    // a row past its retention time is lost\n"
    append o "    always #50 for (b = 0; b < $R; b = b + 1) if (\$realtime - tw\[b\] > RETENTION_NS) mem\[b\] = {$C{1'bx}};\n"
    append o "    always @(posedge sae) sensed = (rd === 1'b1 && pre_n === 1'b1 && idx >= 0) ? mem\[idx\] : {$C{1'bx}};\n"
    append o "    always @(negedge wr) if (idx >= 0) begin\n"
    append o "        mem\[idx\] = (wbsel === 1'b1) ? ((sae === 1'b1) ? sensed : {$C{1'bx}}) : ((wbsel === 1'b0) ? din : {$C{1'bx}});\n"
    append o "        tw\[idx\] = \$realtime;\n    end\n"
    append o "    assign dout = (sae === 1'b1) ? sensed : {$C{1'b0}};\n"
    append o "    genvar t, r;\n    generate for (t = 0; t < $C; t = t + 1) begin : tap\n"
    append o "        for (r = 0; r < $R; r = r + 1) begin : bit_\n            assign w\[$R*t + r\] = mem\[r\]\[t\];\n        end\n    end endgenerate\nendmodule\n"
    util::spit $path $o
    return $path
}

# Behavioural model of the top cell gcarray (the core with its refresh timer and sequencer), the
# ports of its LEF and of its LVS netlist (top_ports): the ext_* port of the sequencer, din, dout,
# w, the supplies.  Three parts in one module, each a plain behavioural text:
#   timer      tick rises TICK_NS after the ramp restarts (tclr falls, or the reset ends) and falls
#              2 ns after tclr rises (the transistor timer: x cleared by tclr, INTERFACE.md)
#   sequencer  the row cycle as a state number 0..S-1 (0 idle) with the phase table of
#              blocks/gcarray/ctrl/seq.tcl (S1-S4): two-flop synchronizer of tick, arbitration at
#              idle (an external request wins unless the last cycle was external and a refresh
#              waits), the row counter advancing at each refresh grant, every control high on its
#              interval of states.  Written independently of the RTL (no Johnson counter, no
#              clock gates), so the Icarus test that compares the two cycle by cycle checks it
#   core       the gcarray_core model above, on the sequencer's nets
# dout: the sensed word while sae is high (states sae..sae+2 of a read cycle: valid in the clock
# before ext_ack), 0 otherwise.
proc ::gcarray::blk::verilog_top {} {
    variable rows; variable cols
    need_ctrl
    set p [gcarray::ctrl::seq::params]
    set t [gcarray::ctrl::seq::table $p]
    set S [dict get $t S]; set nb [dict get $t nb]; set iv [dict get $t iv]
    set R $rows; set C $cols; set N [expr {$R*$C}]
    set ret [expr {[spec::limit gc.retention]*1000.0}]
    # the default tick: the timer's hand T_tick at tt/27 C (sec. 6.1)
    set tick [expr {[dict get [gcarray::ctrl::timer_sizes hand] {tt 27} t_tick]*1e9}]
    set o "// gcarray: behavioural model of the weight memory's top cell, the core with its refresh timer and\n"
    append o "// refresh sequencer (oddtap-sizer, generated by blocks/gcarray/block.tcl).  Ports as the LEF and the\n"
    append o "// LVS netlist of the top cell; the ext_* handshake in blocks/gcarray/ctrl/README.md.\n"
    append o "module gcarray #(parameter real RETENTION_NS = $ret, parameter real TICK_NS = [format %.1f $tick], parameter real TC_NS = [format %.2f [expr {[dict get $p t_c]*1e9}]]) (\n"
    append o "    input wire ext_clk,\n    input wire ext_rst_n,\n    input wire ext_req,\n    input wire ext_we,\n"
    append o "    input wire \[[expr {$nb-1}]:0\] ext_addr,\n    output wire ext_ack,\n    output wire ext_busy,\n"
    append o "    input wire \[[expr {$C-1}]:0\] din,\n    output wire \[[expr {$C-1}]:0\] dout,\n    output wire \[[expr {$N-1}]:0\] w,\n"
    append o "    inout wire vneg,\n    inout wire vdd,\n    inout wire vss);\n"
    append o "    localparam integer S = $S, ROWS = $R;\n"
    append o "    // ---- refresh timer\n"
    append o "    reg tick = 1'b0;\n    realtime t0 = 0;\n    wire tclr;\n"
    append o "    always @(negedge tclr) t0 = \$realtime;\n    always @(posedge ext_rst_n) t0 = \$realtime;\n"
    append o "    always @(posedge tclr) #2 tick = 1'b0;\n"
    append o "    // polled every ns, off the clock's grid (its edges fall on multiples of TC_NS / 2)\n"
    append o "    initial begin #0.37; forever begin #1; if (!tick && tclr !== 1'b1 && ext_rst_n === 1'b1 && \$realtime - t0 >= TICK_NS) tick = 1'b1; end end\n"
    append o "    // ---- refresh sequencer: st = state of the row cycle (0 idle).  Every control is a register set\n"
    append o "    // at the clock edge from the next state (one edge per signal: no zero-time glitch reaches the core)\n"
    append o "    integer st, nst;\n    reg m, s1, s2, nm;\n    reg \[[expr {$nb-1}]:0\] rc, nrc;\n"
    append o "    reg \[[expr {$R-1}]:0\] row;\n    reg f_pre_n, f_rd, f_sae, f_wr, f_tclr, f_ack, f_busy;\n"
    append o "    wire gext = ext_req & ~(s2 & m);   // an external request wins unless the last cycle was external and a refresh waits\n"
    append o "    always @(posedge ext_clk or negedge ext_rst_n)\n"
    append o "        if (!ext_rst_n) begin\n"
    append o "            st <= 0; m <= 1'b0; s1 <= 1'b0; s2 <= 1'b0; rc <= 0; row <= 0;\n"
    append o "            {f_pre_n, f_rd, f_sae, f_wr, f_tclr, f_ack, f_busy} <= 0;\n"
    append o "        end else begin\n"
    append o "            if (tick | s1 | s2) begin s1 <= tick; s2 <= s1; end\n"
    append o "            nst = st; nm = m; nrc = rc;\n"
    append o "            if (st == 0) begin\n"
    append o "                if (ext_req | s2) begin\n"
    append o "                    nst = 1; nm = gext;\n"
    append o "                    if (!gext) nrc = (rc == ROWS-1) ? 0 : rc + 1;   // a refresh: the next row\n"
    append o "                end\n"
    append o "            end else nst = (st == S-1) ? 0 : st + 1;\n"
    append o "            st <= nst; m <= nm; rc <= nrc;\n"
    append o "            // the row: the external address (held by the requester through its cycle) or the counter\n"
    append o "            row <= (nst != 0 && (nm ? ext_addr : nrc) < ROWS) ? (1 << (nm ? ext_addr : nrc)) : 0;\n"
    append o "            f_busy <= (nst != 0);\n"
    foreach {sig f} {pre_n f_pre_n rd f_rd sae f_sae wr f_wr tclr f_tclr ack f_ack} {
        lassign [dict get $iv $sig] a b
        append o "            $f <= (nst >= $a && nst <= $b);\n"
    }
    append o "        end\n"
    append o "    wire idle = !f_busy;\n"
    append o "    wire rdc = ~(m & ext_we);           // a read cycle: refresh or external read (ext_we held through the cycle)\n"
    append o "    wire pre_n = rdc & f_pre_n, rd = rdc & f_rd, sae = rdc & f_sae, wr = f_wr, wbsel = rdc;\n"
    append o "    assign tclr = ~m & f_tclr;\n    assign ext_ack = m & f_ack;\n    assign ext_busy = f_busy;\n"
    append o "    // ---- the core\n"
    append o "    gcarray_core #(.RETENTION_NS(RETENTION_NS)) core (.row(row), .pre_n(pre_n), .rd(rd), .sae(sae), .wr(wr), .wbsel(wbsel),\n"
    append o "        .din(din), .dout(dout), .w(w), .vneg(vneg), .vdd(vdd), .vss(vss));\n"
    append o "endmodule\n"
    return $o
}

# Icarus test of the top model (build/gcarray/views/top/): the six corner words, each written to
# every row through the ext_* port (a requester holding ext_req until ext_ack), 1.2 x RETENTION_NS
# waited with the refresh running, every row read back through the port (the word of the clock
# before ext_ack) and every weight output checked; meanwhile the sequencer's RTL (gcseq, the text
# ORFS synthesizes) runs on the same inputs and the model's tick, and its outputs are compared with
# the model's controls 1 ns before every rising clock edge.  TICK_NS: the timer's slowest hand
# T_tick (sf/-40 C: the longest hold).  A second run with the timer stopped must lose every word.
proc ::gcarray::blk::verilog_top_test {vfile} {
    variable rows; variable cols
    need_ctrl
    set p [gcarray::ctrl::seq::params]
    set nb [dict get [gcarray::ctrl::seq::table $p] nb]
    set R $rows; set C $cols; set N [expr {$R*$C}]
    set ret [expr {[spec::limit gc.retention]*1000.0}]
    set tmax 0
    dict for {k h} [gcarray::ctrl::timer_sizes hand] { set tmax [expr {max($tmax, [dict get $h t_tick])}] }
    set tick [format %.1f [expr {$tmax*1e9}]]
    set imgs [gcarray::bench::images $R $C]
    set names {all0 all1 checker ichecker walk1 walk0}
    # the burst: external reads over about 160 ticks of the timer
    set NB [expr {int(ceil(160*$tmax/(11.5*[dict get $p t_c])))}]
    set d [dir views top]
    file delete -force $d; file mkdir $d
    util::spit [file join $d gcseq.v] [gcarray::ctrl::seq::verilog $p]
    set tc [format %.2f [expr {[dict get $p t_c]*1e9}]]
    set t "`timescale 1ns/1ps\nmodule tb;\n"
    append t "  parameter integer REFRESH = 1;\n  localparam real TC = $tc;\n"
    append t "  reg ext_clk = 0, ext_rst_n = 0, ext_req = 0, ext_we = 0;\n  reg \[[expr {$nb-1}]:0\] ext_addr = 0;\n  reg \[[expr {$C-1}]:0\] din = 0;\n"
    append t "  wire ext_ack, ext_busy; wire \[[expr {$C-1}]:0\] dout; wire \[[expr {$N-1}]:0\] w; wire vneg, vdd, vss;\n"
    append t "  gcarray #(.TICK_NS(REFRESH ? $tick : 1.0e9)) dut (.ext_clk(ext_clk), .ext_rst_n(ext_rst_n), .ext_req(ext_req), .ext_we(ext_we), .ext_addr(ext_addr),\n"
    append t "      .ext_ack(ext_ack), .ext_busy(ext_busy), .din(din), .dout(dout), .w(w), .vneg(vneg), .vdd(vdd), .vss(vss));\n"
    append t "  // the sequencer's RTL on the same inputs and the model's tick\n"
    append t "  wire \[[expr {$R-1}]:0\] r_row; wire r_pre_n, r_rd, r_sae, r_wr, r_wbsel, r_ack, r_tclr, r_busy;\n"
    append t "  gcseq rtl (.ext_clk(ext_clk), .ext_rst_n(ext_rst_n), .tick(dut.tick), .ext_req(ext_req), .ext_we(ext_we), .ext_addr(ext_addr),\n"
    append t "      .row(r_row), .pre_n(r_pre_n), .rd(r_rd), .sae(r_sae), .wr(r_wr), .wbsel(r_wbsel), .ext_ack(r_ack), .tclr(r_tclr), .busy(r_busy));\n"
    append t "  always #(TC/2) ext_clk = ~ext_clk;\n"
    append t "  integer errs = 0, ncmp = 0, nmis = 0, nref = 0, next = 0, nkept = 0, ncol = 0, seed = 5, k, r, c;\n  reg fast = 0;\n"
    append t "  always @(posedge ext_clk) begin #(TC - 1.0);\n"
    append t "    ncmp = ncmp + 1;\n"
    append t "    if ({dut.row, dut.pre_n, dut.rd, dut.sae, dut.wr, dut.wbsel, ext_ack, dut.tclr, ext_busy} !== {r_row, r_pre_n, r_rd, r_sae, r_wr, r_wbsel, r_ack, r_tclr, r_busy}) begin\n"
    append t "      nmis = nmis + 1;\n"
    append t "      if (nmis < 5) \$display(\"MISMATCH at %0t: model %b %b%b%b%b%b%b%b%b rtl %b %b%b%b%b%b%b%b%b\", \$time, dut.row, dut.pre_n, dut.rd, dut.sae, dut.wr, dut.wbsel, ext_ack, dut.tclr, ext_busy,\n"
    append t "        r_row, r_pre_n, r_rd, r_sae, r_wr, r_wbsel, r_ack, r_tclr, r_busy);\n    end\n  end\n"
    append t "  always @(posedge dut.tclr) nref = nref + 1;\n  always @(posedge ext_ack) next = next + 1;\n"
    append t "  // the requester: dout sampled at every falling edge; the word of a read is the one of the clock before ext_ack\n"
    append t "  reg \[[expr {$C-1}]:0\] dprev = 0, dcur = 0, q; reg seen = 0;\n"
    append t "  always @(negedge ext_clk) begin dprev = dcur; dcur = dout; if (ext_ack) seen = 1; end\n"
    append t "  task request(input we, input integer a, input \[[expr {$C-1}]:0\] d, output \[[expr {$C-1}]:0\] qq);\n"
    append t "    begin @(posedge ext_clk); #(TC/4); seen = 0; ext_req = 1; ext_we = we; ext_addr = a; if (we) din = d;\n"
    append t "      wait (seen); qq = dprev; @(posedge ext_clk); #(TC/4); ext_req = 0; if (!fast) @(posedge ext_clk); end\n  endtask\n"
    append t "  // a refresh and an external request both waiting at an idle clock: the round robin decides\n"
    append t "  always @(posedge ext_clk) if (dut.idle && ext_req && dut.s2) ncol = ncol + 1;\n"
    append t "  reg \[[expr {$C-1}]:0\] img \[0:[expr {6*$R-1}]\];\n"
    append t "  initial begin\n"
    set k 0
    foreach n $names {
        foreach wd [dict get $imgs $n] { append t "    img\[$k\] = $C'd$wd;\n"; incr k }
    }
    append t "    #(TC*2.25) ext_rst_n = 1;\n"
    append t "    for (k = 0; k < (REFRESH ? 6 : 1); k = k + 1) begin\n"
    append t "      for (r = 0; r < $R; r = r + 1) request(1, r, img\[$R*k + r\], q);\n"
    append t "      #($ret*1.2);\n"
    append t "      for (r = 0; r < $R; r = r + 1) begin\n"
    append t "        request(0, r, 0, q);\n"
    append t "        if (REFRESH && q !== img\[$R*k + r\]) begin errs = errs + 1; \$display(\"word %0d row %0d read %b want %b\", k, r, q, img\[$R*k + r\]); end\n"
    append t "        if (!REFRESH && q !== {$C{1'bx}}) nkept = nkept + 1;\n"
    append t "      end\n"
    append t "      if (REFRESH) for (r = 0; r < $R; r = r + 1) for (c = 0; c < $C; c = c + 1)\n"
    append t "        if (w\[$R*c + r\] !== img\[$R*k + r\]\[c\]) begin errs = errs + 1; \$display(\"word %0d w<%0d> %b want %b\", k, $R*c + r, w\[$R*c + r\], img\[$R*k + r\]\[c\]); end\n"
    append t "    end\n"
    append t "    // a burst of external reads, each raised one clock after the last one's ext_req fell (the\n"
    append t "    // fastest requester the handshake allows), over many ticks: refreshes and requests collide\n"
    append t "    fast = 1;\n"
    append t "    if (REFRESH) for (k = 0; k < $NB; k = k + 1) begin\n"
    append t "      repeat (\$random(seed) & 3) @(posedge ext_clk);\n"
    append t "      request(0, k % $R, 0, q);\n"
    append t "      if (q !== img\[[expr {5*$R}] + k % $R\]) begin errs = errs + 1; \$display(\"burst read %0d row %0d read %b want %b\", k, k % $R, q, img\[[expr {5*$R}] + k % $R\]); end\n"
    append t "    end\n"
    append t "    \$display(\"COUNTS compared %0d clocks, %0d mismatches with the RTL, %0d refresh cycles, %0d external cycles, %0d words read back without refresh, %0d collisions of a refresh and a request\", ncmp, nmis, nref, next, nkept, ncol);\n"
    append t "    // one refresh per tick: no more than the time over TICK_NS, no fewer than over TICK_NS plus the\n"
    append t "    // synchronizer, the cycle and two external cycles ahead of it (30 clocks)\n"
    append t "    if (REFRESH && (nref > \$realtime/$tick + 1 || nref < \$realtime/($tick + 30*TC) - 1)) begin errs = errs + 1; \$display(\"%0d refresh cycles in %0t ns\", nref, \$realtime); end\n"
    append t "    if (next != (REFRESH ? 6*2*$R + $NB : 2*$R)) errs = errs + 1;\n"
    append t "    if (REFRESH && ncol < 2) begin errs = errs + 1; \$display(\"only %0d collisions\", ncol); end\n"
    append t "    if (!REFRESH && (nref != 0 || nkept != 0)) errs = errs + 1;\n"
    append t "    if (errs == 0 && nmis == 0 && ncmp > 1000) \$display(\"VECTORS OK\"); else \$display(\"VECTORS FAILED %0d errors %0d mismatches\", errs, nmis);\n"
    append t "    \$finish;\n  end\n"
    append t "  initial begin #([expr {6*($ret*1.3 + 2*$R*40*[dict get $p t_c]*1e9) + $NB*20*[dict get $p t_c]*1e9}]); \$display(\"VECTORS FAILED: timeout\"); \$finish; end\n"
    append t "endmodule\n"
    util::spit [file join $d tb.v] $t
    set res {}
    foreach rf {1 0} {
        lassign [util::run [list iverilog -g2012 -Ptb.REFRESH=$rf -o tb$rf.vvp $vfile gcseq.v tb.v] $d] c1 l1
        lassign [expr {$c1 == 0 ? [util::run [list vvp -n tb$rf.vvp] $d] : [list 1 $l1]}] c2 l2
        util::spit [file join $d log$rf.txt] $l2
        set ok [expr {$c2 == 0 && [string match "*VECTORS OK*" $l2]}]
        set cnt ""; regexp {COUNTS ([^\n]*)} $l2 -> cnt
        lappend res [dict create refresh $rf ok $ok counts $cnt log [string trim $l2]]
    }
    return $res
}

proc ::gcarray::blk::views {opts} {
    variable rows; variable cols
    need_layout
    set R $rows; set C $cols; set N [expr {$R*$C}]
    set v [verilog [dir views gcarray_core.v]]
    set res [signoff::views gcarray [dir layout] gcarray_core [lvs_netlist $cols] $v [dir views]]
    # the top cell: its LEF and its LVS netlist (core + timer + sequencer) against the model's ports
    set vt [dir views gcarray.v]
    util::spit $vt "[util::slurp $v]\n[verilog_top]"
    set rt [signoff::views gcarray [dir layout] gcarray [top_lvs_netlist] $vt [dir views top_ports]]
    dict set res report "gcarray_core: [dict get $res report]gcarray (top cell): [dict get $rt report]"
    if {![dict get $rt ok]} { dict set res ok 0 }
    # vectors: external writes of a checkerboard, a refresh of every row, read-back (a refresh
    # cycle each) and the weight outputs, then a read after the retention time without refresh
    set ret [expr {[spec::limit gc.retention]*1000.0}]
    set t "`timescale 1ns/1ps\nmodule tb;\n"
    append t "  reg \[[expr {$R-1}]:0\] row = 0; reg pre_n = 0, rd = 0, sae = 0, wr = 0, wbsel = 0;\n"
    append t "  reg \[[expr {$C-1}]:0\] din = 0; wire \[[expr {$C-1}]:0\] dout; wire \[[expr {$N-1}]:0\] w; wire vneg, vdd, vss;\n"
    append t "  reg \[[expr {$C-1}]:0\] pat \[0:[expr {$R-1}]\]; integer r, c, errs = 0;\n"
    append t "  gcarray_core dut(.row(row), .pre_n(pre_n), .rd(rd), .sae(sae), .wr(wr), .wbsel(wbsel), .din(din), .dout(dout), .w(w), .vneg(vneg), .vdd(vdd), .vss(vss));\n"
    append t "  task cycle(input integer rr); begin row = 0; row\[rr\] = 1; wbsel = 1; #1 pre_n = 1; #1 rd = 1; #3 sae = 1; #1 rd = 0; #1 pre_n = 0; #1 wr = 1; #10 wr = 0; #1 sae = 0; #1 row = 0; #1; end endtask\n"
    append t "  task readrow(input integer rr, output \[[expr {$C-1}]:0\] q); begin row = 0; row\[rr\] = 1; wbsel = 1; #1 pre_n = 1; #1 rd = 1; #3 sae = 1; #2 q = dout; #1 rd = 0; pre_n = 0; wr = 1; #10 wr = 0; #1 sae = 0; #1 row = 0; #1; end endtask\n"
    append t "  task write(input integer rr, input \[[expr {$C-1}]:0\] d); begin row = 0; row\[rr\] = 1; wbsel = 0; din = d; #1 wr = 1; #10 wr = 0; #1 row = 0; #1; end endtask\n"
    append t "  reg \[[expr {$C-1}]:0\] q;\n"
    append t "  initial begin\n"
    append t "    for (r = 0; r < $R; r = r + 1) begin pat\[r\] = (r % 2) ? {[expr {$C/2}]{2'b10}} : {[expr {$C/2}]{2'b01}}; write(r, pat\[r\]); end\n"
    append t "    for (r = 0; r < $R; r = r + 1) begin #([expr {$ret/$R*0.9}]); cycle(r); end\n"
    append t "    for (r = 0; r < $R; r = r + 1) begin readrow(r, q); if (q !== pat\[r\]) begin errs = errs + 1; \$display(\"row %0d read %b want %b\", r, q, pat\[r\]); end\n"
    append t "      for (c = 0; c < $C; c = c + 1) if (w\[$R*c + r\] !== pat\[r\]\[c\]) begin errs = errs + 1; \$display(\"w<%0d> %b want %b\", $R*c + r, w\[$R*c + r\], pat\[r\]\[c\]); end end\n"
    append t "    #([expr {$ret*1.2}]); readrow(0, q);\n"
    append t "    if (q !== {$C{1'bx}} || w\[0\] !== 1'bx) begin errs = errs + 1; \$display(\"read after the retention time without refresh gave %b (w<0> %b), want x\", q, w\[0\]); end\n"
    append t "    if (errs == 0) \$display(\"VECTORS OK\"); else \$display(\"VECTORS FAILED %0d\", errs);\n    \$finish;\n  end\nendmodule\n"
    set tb [dir views tb_gcarray_core.v]
    util::spit $tb $t
    set vvp [dir views tb_gcarray_core.vvp]
    lassign [util::run [list iverilog -g2012 -o $vvp $v $tb]] c1 l1
    lassign [expr {$c1 == 0 ? [util::run [list vvp -n $vvp]] : [list 1 $l1]}] c2 l2
    set vok [expr {$c2 == 0 && [string match "*VECTORS OK*" $l2]}]
    dict append res report "verilog vectors (external write of a checkerboard, a refresh of every row, read-back and weight outputs, read after the retention time without refresh): [expr {$vok ? "pass" : "FAIL: [string trim $l2]"}]\n"
    if {!$vok} { dict set res ok 0 }
    set top [verilog_top_test $vt]
    foreach x $top {
        set what [expr {[dict get $x refresh] ? "the six corner words written through the ext_* port, 1.2 x the retention time waited with the timer running, read back, weight outputs; the model's controls against the sequencer's RTL every clock" : "the timer stopped: every word lost after the retention time"}]
        dict append res report "gcarray (top) verilog vectors ($what): [expr {[dict get $x ok] ? "pass" : "FAIL"}] ([dict get $x counts])\n"
        if {![dict get $x ok]} { dict set res ok 0; dict append res report "[dict get $x log]\n" }
    }
    util::spit [dir views report.txt] [dict get $res report]
    spec::record gcarray views.lef_verilog - - layout [expr {[dict get $res ok] ? "present" : "missing"}]
    return $res
}

# ---------------------------------------------------------------- datasheet
proc ::gcarray::blk::hand_figure {id c t} {
    set h [sizes hand]; set s [sizes]; set p [sizes p]
    switch $id {
        mem.sa_offset     { return [util::fmt [expr {[dict get $h vos]*1e3}] 3] }
        mem.sense_margin  { return [util::fmt [expr {1e3*min(1.2 - [dict get $h vref], 3*[dict get $h sos] + [dict get $p v_margin])}] 3] }
        mem.wout_droop    { return [util::fmt [expr {[dict get $p dv_out]*1e3}] 3] }
        mem.wwl_low       { return [dict get $s vneg] }
        mem.oxide         { return [util::fmt [expr {1.2 - [dict get $s vneg]}] 3] }
        mem.area_bit      { return [util::fmt [expr {[dict get $h atot]/($::gcarray::blk::rows*$::gcarray::blk::cols)}] 4] }
    }
    return "-"
}

# CACE for what it can express: the sense latch's offset (datasheet gccol, every form) and, in the
# full form, the refresh timer's period over the corners and temperatures of mem.refresh_period
# (datasheet gctimer, 15 runs of the timer with the XSPICE sequencer; the CI's ngspice decks of
# t_46 hold that row, so the short form leaves it out).  The figures go to cace_figures.tsv; the
# table's figures stay with the ngspice decks (the timer's beside CACE's in the tsv).
proc ::gcarray::blk::cace_run {opts} {
    if {[info commands ::gcarray::cace::run] eq ""} { source [file join [util::root] blocks gcarray cace.tcl] }
    set short [dict get $opts short]
    set o [dict create jobs [dict get $opts jobs] seeds [expr {$short ? 5 : 20}]]
    set r [::gcarray::cace::run $o]
    file mkdir [dir cace]
    set o2 "result\tcondition (corner/temp/seed)\tvalue\tngspice deck (schematic)\n"
    set txt {}
    if {[dict get $r ran] eq "cace"} {
        lappend txt "CACE [lindex [cace::available] 1] (datasheet gccol, parameter sa_offset: the sense latch's |offset| per Monte Carlo seed, tt_mm 27 C, [dict get $o seeds] seeds; status [dict get $r status])"
        dict for {res vals} [dict get $r figures] { foreach {k v} $vals { append o2 "$res\t$k\t$v\t-\n" } }
    } else {
        lappend txt "sa_offset: ngspice decks only; CACE not used: [dict get $r reason]"
    }
    if {!$short} {
        set rt [::gcarray::cace::timer_run [dict create jobs [dict get $opts jobs]]]
        if {[dict get $rt ran] eq "cace"} {
            lappend txt "CACE (datasheet gctimer, parameter refresh_period: the schematic timer with the XSPICE sequencer at every corner and temperature of mem.refresh_period; status [dict get $rt status])"
            set deck [dict create]
            foreach x [spec::results gcarray] {
                if {[dict get $x id] eq "mem.refresh_period" && [dict get $x source] eq "schematic"} { dict set deck [dict get $x corner]/[dict get $x temp] [dict get $x measured] }
            }
            dict for {res vals} [dict get $rt figures] {
                foreach {k v} $vals { append o2 "$res (us)\t$k\t$v\t[expr {[dict exists $deck $k] ? [dict get $deck $k] : "-"}]\n" }
            }
        } else {
            lappend txt "refresh_period: ngspice decks only; CACE not used: [dict get $rt reason]"
        }
    } else {
        lappend txt "refresh_period: CACE runs in the full form only (the CI holds mem.refresh_period with the ngspice decks of t_46)"
    }
    if {[dict get $r ran] eq "cace" || (!$short && [dict get $rt ran] eq "cace")} { util::spit [dir cace_figures.tsv] $o2 } else { file delete -force [dir cace_figures.tsv] }
    util::spit [dir cace ran.txt] [join $txt "; "]
    return $r
}

proc ::gcarray::blk::datasheet {{opts {}}} {
    variable rows; variable cols
    if {$opts ne "" && [dict exists $opts jobs]} { cace_run $opts }
    set s [sizes]; set g [gaincell::blk::sizes]
    set res [spec::results gcarray]
    set o "# gcarray datasheet (oddtap-sizer, generated)\n\n"
    append o "Gain-cell weight memory of one FIR tap slice: $rows rows (bit planes: 8 magnitude bits, LSB first, and the sign) x $cols columns (taps), 72 bits; every bit is a 2T gain cell (pfet_01v8_hvt write W=[dict get $g ww] L=[dict get $g lw], nfet_01v8_lvt read W=[dict get $g wr] L=[dict get $g lr]) with a weight-output pass gate (pfet on WWL, nfet on NOT WWL) that copies the bit onto its output w<9t+b> whenever the cell is written or refreshed. Interface, timing per phase and pins: blocks/gcarray/INTERFACE.md.\n\n"
    append o "Periphery (transistor level, sized in blocks/gcarray/size.tcl, G1-G13): per row a NAND(row, rd) read-wordline driver and a NOT(row AND a) write-wordline driver pulling to vneg (its n-channel devices in a deep n-well), WWLP = NOT WWL; per column a read-bitline precharge, a StrongARM sense latch (input pair W/L [dict get $s w_in]/[dict get $s l_in]) against an on-chip reference (V_ref = [dict get $s v_ref] V: a precharged node stepped down through MIM capacitors of sides [dict get $s cc_side] and [dict get $s cs_side] um when rd rises), a write-back tristate driver and the din pass gate; one level shifter wr -> a (vdd / vneg).\n\n"
    append o "Weight outputs: full CMOS levels, held dynamically between refreshes of their row (at most one refresh period, 20 us); load at least C_out,min = [format %.1f [expr {[dict get $s c_out_min]*1e15}]] fF (MDAC switch gates) for less than 200 mV droop (mem.wout_droop); they change only when their row is written or refreshed (rewritten with the same value) and never during a read.\n\n"
    append o "Supplies: vdd 1.2 V, vss 0 V, vneg -0.45 V +-0.05 V (a supply pin of the block: the write-wordline low level; the gain cell's write level, hand analysis E10). vneg carries only the charge of the write wordlines (no static path).\n\n"
    set qf [dir supply.txt]
    if {[file exists $qf]} { append o "[string trim [util::slurp $qf]]\n\n" }
    set ran "ngspice decks (blocks/gcarray/bench.tcl, block.tcl)"
    set cf [dir cace ran.txt]
    if {[file exists $cf]} { append o "Benches ran: ngspice decks for every row of the table; [string trim [util::slurp $cf]].\n\n" } else { append o "Benches ran: $ran.\n\n" }
    append o "| id | corner | T (C) | hand | schematic / layout | extracted | op | limit | brief | unit | verdict |\n|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach r [spec::rows_for gcarray] {
        set id [dict get $r id]
        set seen {}
        set pts [spec::points $r]
        foreach x $res { if {[dict get $x id] eq $id} { lappend pts [list [dict get $x corner] [dict get $x temp] [dict get $x source]] } }
        foreach p $pts {
            lassign $p c t src
            if {[lsearch $seen [list $c $t]] >= 0} continue
            lappend seen [list $c $t]
            set m(schematic) "-"; set m(pex) "-"; set m(layout) "-"; set pass {}
            foreach x $res {
                if {[dict get $x id] eq $id && [dict get $x corner] eq $c && [dict get $x temp] eq $t} {
                    set m([dict get $x source]) [util::fmt [dict get $x measured] 4]
                    lappend pass [dict get $x pass]
                }
            }
            set sch [expr {$m(schematic) ne "-" ? $m(schematic) : $m(layout)}]
            set v [expr {[llength $pass] == 0 ? "NO DATA" : ([lsearch -exact $pass 0] >= 0 ? "FAIL" : ([lsearch -exact $pass info] >= 0 ? "INFO" : "PASS"))}]
            append o "| $id | $c | $t | [hand_figure $id $c $t] | $sch | $m(pex) | [dict get $r op] | [dict get $r limit] | [dict get $r brief] | [dict get $r unit] | $v |\n"
        }
    }
    foreach {f title} [list [dir pattern_table.txt] "Pattern table" [dir cace_figures.tsv] "CACE figures (schematic)" [dir layout area.txt] "Layout" \
            [dir layout area_analysis.txt] "Area analysis" \
            [dir offset.tsv] "Sense-latch offset Monte Carlo (ngspice)" [dir pattern_schematic.txt] "Pattern test, schematic" \
            [dir pattern_pex.txt] "Pattern test, extracted" [dir decay.txt] "Without refresh" [dir disturb.txt] "Disturb" \
            [dir faults.tsv] "Planted faults" [dir layout drc report.txt] "DRC" [dir layout lvs report.txt] "LVS" [dir views report.txt] "Views"] {
        if {[file exists $f]} { append o "\n## $title\n\n```\n[string trim [util::slurp $f]]\n```\n" }
    }
    return $o
}
