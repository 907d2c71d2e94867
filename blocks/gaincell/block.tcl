# Gain cell: the tool's verbs for this block (size, schematic, sim, layout, drc, lvs, pex,
# views, faults, datasheet).  Every step writes under build/gaincell/ and records the figures
# it measures in build/gaincell/results.tsv against spec/table.tsv.
package require oddtap::util
package require oddtap::spec
package require oddtap::spice
package require oddtap::xschem
package require oddtap::magic
package require oddtap::signoff
source [file join [file dirname [info script]] size.tcl]
source [file join [file dirname [info script]] bench.tcl]

namespace eval ::gaincell::blk {
    variable ports {{wwl in} {wbl inout} {rwl in} {rbl inout} {vdd inout} {vss inout}}
    # the array tile the cell area is counted in: the 8x8 weight memory of the filter
    variable tile_rows 8
    variable tile_cols 8
}

proc ::gaincell::blk::dir {args} { return [util::build gaincell {*}$args] }

# ---------------------------------------------------------------- size
proc ::gaincell::blk::size {opts} {
    if {[dict exists $opts sweep]} { return [sweep $opts] }
    set over {}
    if {[dict exists $opts refresh]} { dict set over refresh [dict get $opts refresh] }
    if {[dict exists $opts vdd]}     { dict set over vdd [dict get $opts vdd] }
    if {[dict exists $opts temps]}   { dict set over temps [dict get $opts temps] }
    set r [gaincell::size $over [dict get $opts jobs]]
    # everything derived from an earlier design point (netlists, layout, results) no longer applies
    # (the CACE project folder is rewritten by each datasheet run and is kept)
    foreach f [glob -nocomplain -directory [dir] *] {
        if {[file tail $f] ne "cace"} { file delete -force $f }
    }
    util::spit [dir sizes.tcl] [list set sizes [dict get $r sizes]]\n[list set hand [dict get $r hand]]\n[list set p [dict get $r p]]\n
    set rep [gaincell::report $r]
    util::spit [dir size.txt] $rep
    puts -nonewline $rep
    return $r
}

# ---------------------------------------------------------------- the area sweep
# Refresh period against write-device length, added capacitance, cell area and refresh power
# (hand, E10/E14/P1), with the hold bench at the worst corner (85 C) on three of its points.
# Output in build/gaincell_sweep/ (the design point in build/gaincell/ is not touched).
proc ::gaincell::blk::sweep {opts} {
    set d [util::build gaincell_sweep]
    file delete -force $d
    file mkdir $d
    set short [dict get $opts short]
    set Ts [expr {$short ? {5e-6 200e-6 2e-3} : {5e-6 10e-6 20e-6 50e-6 100e-6 200e-6 500e-6 1e-3 2e-3 5e-3 10e-3}}]
    set checks [expr {$short ? {5e-6 200e-6 2e-3} : {5e-6 200e-6 2e-3}}]
    set over {}
    if {[dict exists $opts vdd]} { dict set over vdd [dict get $opts vdd] }
    set rs {}
    foreach r [gaincell::sweep $Ts [dict get $opts jobs] $over] {
        set T [dict get $r p refresh]
        if {[dict exists $r refused]} { lappend rs [dict create T $T refused [dict get $r refused]]; continue }
        set c [gaincell::worst_corner $r]
        set tmax [lindex [lsort -real [dict get $r p temps]] end]
        set h [dict get $r hand $c $tmax]
        lappend rs [dict create T $T r $r corner $c temp $tmax hand_ret [dict get $h tret_nom] hand_kind [dict get $h tret_nom_kind]]
    }
    # simulated check: the hold bench of each checked design at its worst corner, nominal models
    set jobs {}
    set k 0
    foreach x $rs {
        incr k
        if {[dict exists $x refused] || [lsearch -real $checks [dict get $x T]] < 0} continue
        set s [dict get $x r sizes]
        set nl [schematic $s _sweep$k]
        set b [bench_params 0]
        set T [dict get $x T]
        set hr [expr {[dict get $x hand_kind] eq "bound" ? 100*$T : [dict get $x hand_ret]}]
        dict set b period $T
        dict set b hold [expr {max(3.0*$hr, 2.0*$T)}]
        dict set b read_every [expr {min($T, $hr)/10.0}]
        dict set b log_reads 1.15
        dict set b fresh 1
        dict set b dir [file join $d sim$k]
        set body [gcbench::body [dict get $nl sim] $s $b]
        set deck [spice::deck [file join $d sim$k] hold [dict get $x corner] [dict get $x temp] $body options [sim_options]]
        lappend jobs [dict create deck $deck block gaincell label "sweep check [util::fmt [expr {$T*1e6}] 3] us, [dict get $x corner] [dict get $x temp]C" idx [expr {$k-1}] vref [dict get $s v_ref]]
    }
    set sims [dict create]
    foreach j [spice::run $jobs [dict get $opts jobs]] {
        set ret NA
        if {[dict get $j rc] == 0} {
            set f [gcbench::figures [dict get $j log]]
            lassign [gcbench::retention [dict get $f reads] [expr {[spec::limit gc.read_swing]*1e-3}] [dict get $j vref]] kind tr
            set ret [expr {$kind eq "value" ? [format %.4g [expr {$tr*1e6}]] : ($kind eq "bound" ? ">[format %.4g [expr {$tr*1e6}]]" : "NA")}]
        }
        dict set sims [dict get $j idx] $ret
    }
    set fmt "%9s %7s %9s %8s %9s %9s %10s %10s %7s %11s %10s"
    set o "gaincell area sweep (hand analysis E10/E14/P1; retention at the worst corner, 85 C, nominal models; sim: hold bench, fresh neighbours)\n"
    append o "[format $fmt T_ref/us L_MW/um C_add/fF V_wwl/V area/um2 array/um2 P_ref/nW I_ref/nA corner hand_ret/us sim_ret/us]\n"
    set tsv "T_ref_us\tL_MW_um\tC_add\tC_add_fF\tV_wwl_V\tcell_um2\tarray72_um2\tP_ref_nW\tcorner\thand_ret_us\tsim_ret_us\n"
    set k 0
    set refused {}
    foreach x $rs {
        if {[dict exists $x refused]} {
            append o "[format %9s [util::fmt [expr {[dict get $x T]*1e6}] 3]]   refused (see below)\n"
            lappend refused "  T [util::fmt [expr {[dict get $x T]*1e6}] 3] us: [dict get $x refused]"
            incr k
            continue
        }
        set r [dict get $x r]; set s [dict get $r sizes]
        set ca [expr {[dict get $s cadd_kind] eq "none" ? "-" : "[dict get $s cadd_kind] [dict get $s cadd_size]"}]
        set cf [dict get $s cadd_fF]
        set hr [expr {[dict get $x hand_kind] eq "bound" ? ">[util::fmt [expr {[dict get $x hand_ret]*1e6}] 3]" : [util::fmt [expr {[dict get $x hand_ret]*1e6}] 3]}]
        set sr [expr {[dict exists $sims $k] ? [dict get $sims $k] : "-"}]
        set a [dict get $s area]
        set pw [dict get $r power p_avg]
        append o "[format $fmt [util::fmt [expr {[dict get $x T]*1e6}] 3] [dict get $s lw] [format %.2f $cf] [dict get $s v_wwl_lo] \
            [format %.3f $a] [format %.1f [expr {72*$a}]] [format %.3g [expr {$pw*1e9}]] [format %.3g [expr {$pw/[dict get $r p vdd]*1e9}]] \
            [dict get $x corner] $hr $sr]\n"
        append tsv "[join [list [expr {[dict get $x T]*1e6}] [dict get $s lw] $ca [format %.3g $cf] [dict get $s v_wwl_lo] \
            $a [expr {72*$a}] [expr {$pw*1e9}] [dict get $x corner] $hr $sr] \t]\n"
        incr k
    }
    if {[llength $refused]} { append o "refused by the sizer:\n[join $refused \n]\n" }
    set mim {}
    foreach x $rs {
        if {[dict exists $x refused]} continue
        foreach m [dict get $x r mim] {
            lassign $m lwc sz cmos a side amim
            lappend mim [format "  T %s us, L_MW %s: MOS %.2f um (%.2f fF) -> %.3f um2; MIM %.2f um side -> %.3f um2" \
                [util::fmt [expr {[dict get $x T]*1e6}] 3] $lwc $sz [expr {$cmos*1e15}] $a $side $amim]
        }
    }
    if {[llength $mim]} { append o "added capacitor, MOS against MIM of the same capacitance (E14):\n[join $mim \n]\n" }
    util::spit [file join $d sweep.tsv] $tsv
    set png [plot_sweep [file join $d sweep.tsv] [file join $d sweep.png]]
    append o [expr {$png ne "" ? "plot: $png\n" : "plot: not drawn (no matplotlib in build/venv; make run installs it)\n"}]
    util::spit [file join $d sweep.txt] $o
    puts -nonewline $o
    return $rs
}


# The sweep's plot (matplotlib from the project's venv, build/venv).
proc ::gaincell::blk::plot_sweep {tsv png} {
    set py [util::build venv bin python]
    if {![file executable $py]} { return "" }
    set script [file join [util::root] blocks gaincell plot_sweep.py]
    lassign [util::run [list $py $script $tsv $png]] rc out
    if {$rc != 0 || ![file exists $png]} { util::progress gaincell "sweep" "plot failed: [lindex [split [string trim $out] 
] end]"; return "" }
    return $png
}

proc ::gaincell::blk::sizes {{what sizes}} {
    set f [dir sizes.tcl]
    if {![file exists $f]} { size [dict create jobs 0] }
    set sizes {}; set hand {}; set p {}
    source $f
    return [set $what]
}

# ---------------------------------------------------------------- schematic
# devices of one cell with sizes s (ww may be overridden for the fault bench)
proc ::gaincell::blk::devices {s {nfw 1}} {
    set devs [list \
        [list sky130_fd_pr/pfet_01v8_hvt.sym MW \
            "W=[dict get $s ww] L=[dict get $s lw] nf=$nfw mult=1 model=pfet_01v8_hvt spiceprefix=X" \
            {D wbl G wwl S sn B vdd}] \
        [list sky130_fd_pr/nfet_01v8_lvt.sym MR \
            "W=[dict get $s wr] L=[dict get $s lr] nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X" \
            {D rbl G sn S rwl B vss}]]
    # storage capacitance added by the sizing (E14) for long refresh periods
    switch -- [dict get $s cadd_kind] {
        mos { lappend devs [list sky130_fd_pr/nfet_01v8.sym MC \
                "W=[dict get $s cap_w] L=[dict get $s cadd_size] nf=1 mult=1 model=nfet_01v8 spiceprefix=X" \
                {D vss G sn S vss B vss}] }
        mim { lappend devs [list sky130_fd_pr/cap_mim_m3_1.sym CS \
                "W=[dict get $s cadd_size] L=[dict get $s cadd_size] MF=1 model=cap_mim_m3_1 spiceprefix=X" \
                {c0 sn c1 vss}] }
    }
    return $devs
}

# Write the schematic + symbol and netlist it (simulation and LVS forms).
# Returns dict sim lvs (netlist paths).
proc ::gaincell::blk::schematic {{s {}} {tag ""} {nfw 1}} {
    variable ports
    if {$s eq ""} { set s [sizes] }
    set d [dir xschem$tag]
    file mkdir $d
    xschem::sch [file join $d gaincell.sch] $ports [devices $s $nfw]
    xschem::sym [file join $d gaincell.sym] $ports
    util::progress gaincell "schematic$tag" "netlisting"
    set sim [xschem::netlist [file join $d gaincell.sch] [dir netlist$tag] gaincell 0]
    set lvs [xschem::netlist [file join $d gaincell.sch] [dir netlist$tag] gaincell_lvs 1]
    return [dict create sim $sim lvs $lvs]
}

proc ::gaincell::blk::netlist {source} {
    switch $source {
        schematic {
            set f [dir netlist gaincell.spice]
            if {![file exists $f]} { schematic }
            return $f
        }
        pex {
            set f [dir pex gaincell_pex.spice]
            if {![file exists $f] || ![file exists [dir pex [bench_tile name]_flat_pex.spice]]} { pex {} }
            return $f
        }
        default { util::fail "unknown source '$source' (schematic, pex)" }
    }
}

# ---------------------------------------------------------------- benches
proc ::gaincell::blk::bench_params {short} {
    set T [expr {[spec::limit gc.retention]*1e-6}]
    # hold horizon: 100 refresh periods with reads in 15 % steps from T/10, so the hot corners'
    # retention is a value and not a bound; short form: 2.5 T, reads every T/10 (a bound)
    set hold [expr {$short ? 2.5*$T : 100.0*$T}]
    return [dict create n_rbl 16 hold $hold read_every [expr {$T/10.0}] log_reads [expr {$short ? 0 : 1.15}] \
        period $T c_periph 5e-15 t_edge 100e-12 t_wp 5e-9 swing_lim [expr {[spec::limit gc.read_swing]*1e-3}] fresh 0]
}

# Femtoamp leakage on a 0.35 fF node: gmin far below the default 1e-12, and abstol/chgtol set
# so the integration does not lose the charge (FLOW-NOTES).  tight=1: both 10x tighter (the
# numerical-hygiene check, row gc.num_tol).
proc ::gaincell::blk::sim_options {{tight 0}} {
    set k [expr {$tight ? 0.1 : 1.0}]
    return ".option gmin=1e-15 abstol=[expr {1e-16*$k}] chgtol=[expr {1e-18*$k}] reltol=1e-4 method=gear"
}

# Hold/read jobs for a list of {corner temp} points on one netlist source: each point twice,
# with the neighbours aged together with the cell and rewritten before every read.
proc ::gaincell::blk::hold_jobs {points source short {cellfile ""} {tag ""} {over {}}} {
    set s [sizes]
    set b [dict merge [bench_params $short] $over]
    if {$cellfile eq ""} { set cellfile [netlist $source] }
    set tight [expr {[dict exists $over tight] && [dict get $over tight]}]
    if {$source eq "pex"} {
        dict set b tile [dict create file [dir pex [bench_tile name]_flat_pex.spice] sub [bench_tile name]_flat \
            rows [bench_tile rows] srow [bench_tile srow]]
    }
    set jobs {}
    foreach pt $points {
        lassign $pt c t
        foreach fresh {0 1} {
            dict set b fresh $fresh
            set nb [expr {$fresh ? "fresh" : "aged"}]
            set dd [dir sim$tag ${source}_${c}_${t}_$nb]
            dict set b dir $dd
            set body [gcbench::body $cellfile $s $b]
            set d [spice::deck $dd hold $c $t $body options [sim_options $tight]]
            lappend jobs [dict create deck $d block gaincell label "hold/read $source $c ${t}C $nb neighbours$tag" \
                corner $c temp $t source $source fresh $fresh]
        }
    }
    return $jobs
}

# Figures of one hold/read run.
proc ::gaincell::blk::hold_figures {job} {
    set b [bench_params 0]
    if {[dict get $job rc] != 0} {
        return [dict create gc.retention NA gc.read_swing NA gc.read_time NA gc.write_time NA gc.sn0_level NA gc.oxide_stress NA]
    }
    set f [gcbench::figures [dict get $job log]]
    set T [dict get $b period]
    lassign [gcbench::retention [dict get $f reads] [dict get $b swing_lim] [dict get [sizes] v_ref]] kind tr
    switch $kind {
        value { set ret [format %.4g [expr {$tr*1e6}]] }
        bound { set ret ">=[format %.4g [expr {$tr*1e6}]]" }
        default { set ret NA }
    }
    set sw [gcbench::swing_at [dict get $f reads] $T]
    return [dict create \
        gc.retention $ret \
        gc.read_swing [expr {[string is double -strict $sw] ? [format %.4g [expr {$sw*1e3}]] : "NA"}] \
        gc.read_time [dict get $f tread_ns] \
        gc.write_time [dict get $f twrite_ns] \
        gc.sn0_level [dict get $f sn0] \
        gc.oxide_stress [dict get $f oxide]]
}

# The worse of two figures of a row (aged and fresh neighbours).  A bound ">=X" is worse
# than a value below X and better than one above it.
proc ::gaincell::blk::worse {id a b} {
    foreach v [list $a $b] { if {$v eq "NA"} { return NA } }
    set op [dict get [spec::row $id] op]
    set va $a; set vb $b
    regexp {^>=(.*)$} $a -> va
    regexp {^>=(.*)$} $b -> vb
    if {$op eq ">="} { return [expr {$va < $vb || ($va == $vb && [string match >=* $b]) ? $a : $b}] }
    return [expr {$va > $vb ? $a : $b}]
}

# Combine the jobs of each {corner temp source}: each row's worse figure.
proc ::gaincell::blk::combine {jobs} {
    set by [dict create]
    foreach j $jobs {
        set key [list [dict get $j corner] [dict get $j temp] [dict get $j source]]
        if {[dict get $j rc] != 0} {
            util::progress gaincell "sim FAILED" [dict get $j label] "see [file rootname [dict get $j deck]].log"
        }
        set rec [hold_figures $j]
        if {[dict exists $by $key]} {
            set old [dict get $by $key]
            dict for {id v} $rec { dict set rec $id [worse $id [dict get $old $id] $v] }
        }
        dict set by $key $rec
    }
    return $by
}

# Points of the table for the gain cell, optionally narrowed by --corner/--temp.
proc ::gaincell::blk::points {opts} {
    set r [spec::row gc.retention]
    set cs [split [dict get $r corners] ,]
    set ts [split [dict get $r temps] ,]
    if {[dict exists $opts corner]} { set cs [list [dict get $opts corner]] }
    if {[dict exists $opts temp]}   { set ts [list [dict get $opts temp]] }
    set pts {}
    foreach c $cs { foreach t $ts { lappend pts [list $c $t] } }
    return $pts
}

proc ::gaincell::blk::sim {opts} {
    set source [dict get $opts source]
    if {$source eq "layout"} { util::fail "gaincell: benches run on 'schematic' or 'pex' netlists" }
    set short [dict get $opts short]
    set pts [points $opts]
    set whole [expr {![dict exists $opts corner] && ![dict exists $opts temp]}]
    if {$source eq "schematic"} {
        # 125 C for information (row gc.retention_125), with the whole table or when asked for
        set r [spec::row gc.retention_125]
        foreach c [split [dict get $r corners] ,] {
            if {$whole || ([dict exists $opts temp] && [dict get $opts temp] == 125 && (![dict exists $opts corner] || [dict get $opts corner] eq $c))} {
                if {[lsearch -exact $pts [list $c 125]] < 0} { lappend pts [list $c 125] }
            }
        }
    }
    set jobs [hold_jobs $pts $source $short]
    set extra {}
    if {$source eq "schematic" && $whole} {
        set extra [concat [mc_jobs $short] [tol_jobs]]
    }
    set all [spice::run [concat $jobs $extra] [dict get $opts jobs]]
    set mcres {}; set hold {}; set tol {}
    foreach j $all {
        if {[dict exists $j seed]} { lappend mcres $j } elseif {[dict exists $j tol]} { lappend tol $j } else { lappend hold $j }
    }
    dict for {key rec} [combine $hold] {
        lassign $key c t src
        if {$t == 125} {
            spec::record gaincell gc.retention_125 $c $t $src [string trimleft [dict get $rec gc.retention] >=]
            continue
        }
        dict for {id v} $rec {
            if {[lsearch [split [dict get [spec::row $id] sources] ,] $src] < 0} continue
            spec::record gaincell $id $c $t $src $v
        }
    }
    if {[llength $mcres]} { mc_record $mcres }
    if {[llength $tol]} { tol_record $tol }
    if {$source eq "pex"} { pex_verdict }
}

# Numerical hygiene (row gc.num_tol): the hold bench at its corner with the simulator's abstol
# and chgtol as used, and 10x tighter; the 100-period horizon so retention is a value.
proc ::gaincell::blk::tol_jobs {} {
    set r [spec::row gc.num_tol]
    set c [dict get $r corners]; set t [dict get $r temps]
    set s [sizes]
    set b [bench_params 0]
    dict set b fresh 1
    dict set b dir [dir sim_tol]
    set body [gcbench::body [netlist schematic] $s $b]
    set jobs {}
    foreach tight {0 1} {
        set d [spice::deck [dir sim_tol tight$tight] hold $c $t $body options [sim_options $tight]]
        lappend jobs [dict create deck $d block gaincell label "tolerance check $c ${t}C [expr {$tight ? "abstol/chgtol 10x tighter" : "as used"}]" \
            corner $c temp $t tol $tight source schematic fresh 1]
    }
    return $jobs
}

proc ::gaincell::blk::tol_record {jobs} {
    set ret [dict create]
    foreach j $jobs { dict set ret [dict get $j tol] [dict get [hold_figures $j] gc.retention] }
    set a [dict get $ret 0]; set b [dict get $ret 1]
    set j0 [lindex $jobs 0]
    if {[string is double -strict $a] && [string is double -strict $b] && $a > 0} {
        set d [format %.3g [expr {100.0*abs($b - $a)/$a}]]
    } else {
        set d NA
    }
    util::spit [dir tolerance.txt] "retention at [dict get $j0 corner] [dict get $j0 temp] C: [sim_options 0] -> $a us; [sim_options 1] -> $b us; change $d %\n"
    spec::record gaincell gc.num_tol [dict get $j0 corner] [dict get $j0 temp] schematic $d
}

# ---------------------------------------------------------------- Monte Carlo
# Two uses of the fixed-seed Monte Carlo (process + mismatch, the *_mm model sections):
#   count: the brief's row gc.mc_fail, 30 runs (short form 10) at each of its corners: cells whose
#          read margin after one refresh period is below the swing limit;
#   yield: at the corner of the yield rows (gc.fail_prob, the worst by hand analysis E13),
#          200 runs (short form 40) held for 100 refresh periods with reads in 15 % steps; each
#          run's retention (or the horizon, a right-censored value) feeds a log-normal fit
#          (lib/stats: censored maximum likelihood) that gives the per-bit failure probability
#          at the refresh period and the refresh period for a yield target.
# The count at the yield corner is taken from the first seeds of the yield runs (same decks).
proc ::gaincell::blk::mc_plan {short} {
    set yc [dict get [spec::row gc.fail_prob] corners]
    set yt [dict get [spec::row gc.fail_prob] temps]
    set plan {}
    foreach c [split [dict get [spec::row gc.mc_fail] corners] ,] {
        set t [dict get [spec::row gc.mc_fail] temps]
        if {$c eq $yc && $t eq $yt} continue
        lappend plan [list count $c $t [expr {$short ? 10 : 30}]]
    }
    lappend plan [list yield $yc $yt [expr {$short ? 40 : 200}]]
    return $plan
}

proc ::gaincell::blk::mc_jobs {short {cellfile ""} {tag ""}} {
    set s [sizes]
    set T [expr {[spec::limit gc.retention]*1e-6}]
    if {$cellfile eq ""} { set cellfile [netlist schematic] }
    set jobs {}
    foreach pl [mc_plan $short] {
        lassign $pl kind c t n
        set b [bench_params 0]
        dict set b fresh 1
        if {$kind eq "count"} { dict set b hold $T; dict set b read_every $T; dict set b log_reads 0 }
        dict set b dir [dir mc$tag ${kind}_${c}_$t]
        set body [gcbench::body $cellfile $s $b]
        for {set seed 1} {$seed <= $n} {incr seed} {
            set d [spice::deck [dir mc$tag ${kind}_${c}_$t seed$seed] hold $c $t $body mc 1 seed $seed options [sim_options]]
            lappend jobs [dict create deck $d block gaincell label "monte carlo ($kind) $c ${t}C seed $seed$tag" \
                seed $seed corner $c temp $t kind $kind]
        }
    }
    return $jobs
}

# Margin at the read after one refresh period, retention (value or censored bound) of one run.
proc ::gaincell::blk::mc_run_figures {j} {
    set vref [dict get [sizes] v_ref]
    set b [bench_params 0]
    set T [dict get $b period]
    if {[dict get $j rc] != 0} { return [list NA NA NA NA fail 0] }
    set f [gcbench::figures [dict get $j log]]
    set at ""
    foreach r [dict get $f reads] { if {$at eq "" && [lindex $r 0] >= $T - 1e-12} { set at $r } }
    if {$at eq ""} { return [list NA NA NA NA fail 0] }
    set m [gcbench::margin $at $vref]
    lassign [gcbench::retention [dict get $f reads] [dict get $b swing_lim] $vref] kind tr
    return [list $m [lindex $at 2] [lindex $at 3] [lindex $at 0] $kind $tr]
}

proc ::gaincell::blk::mc_record {jobs} {
    set lim [expr {[spec::limit gc.read_swing]*1e-3}]
    set T [expr {[spec::limit gc.retention]*1e-6}]
    set ncount [dict create]
    foreach pl [mc_plan 0] { dict set ncount [lindex $pl 1] [expr {[lindex $pl 0] eq "count" ? [lindex $pl 3] : 30}] }
    set o "kind\tcorner\ttemp\tseed\tmargin_at_T_V\tsn0_V\tsn1_V\tretention_us\n"
    set by [dict create]
    foreach j [lsort -command {apply {{a b} {expr {[dict get $a seed] - [dict get $b seed]}}}} $jobs] {
        lassign [mc_run_figures $j] m sn0 sn1 tT kind tr
        set c [dict get $j corner]; set t [dict get $j temp]
        set rs [expr {$kind eq "value" ? [format %.4g [expr {$tr*1e6}]] : ($kind eq "bound" ? ">[format %.4g [expr {$tr*1e6}]]" : "NA")}]
        append o "[dict get $j kind]\t$c\t$t\t[dict get $j seed]\t$m\t$sn0\t$sn1\t$rs\n"
        dict lappend by [list $c $t] [list [dict get $j seed] $m $kind $tr [dict get $j kind]]
    }
    util::spit [dir mc.tsv] $o
    set summ ""
    dict for {key runs} $by {
        set ms [lsort -real [lmap r $runs {expr {[string is double -strict [lindex $r 1]] ? [lindex $r 1] : [continue]}}]]
        set vs [lsort -real [lmap r $runs {expr {[lindex $r 2] eq "value" ? [lindex $r 3]*1e6 : [continue]}}]]
        append summ "[lindex $key 0] [lindex $key 1] C: [llength $runs] runs; margin after one period: worst [util::fmt [lindex $ms 0] 3] V, median [util::fmt [lindex $ms [expr {[llength $ms]/2}]] 3] V"
        if {[llength $vs]} { append summ "; retention: shortest [util::fmt [lindex $vs 0] 3] us, median [util::fmt [lindex $vs [expr {[llength $vs]/2}]] 3] us ([llength $vs] inside the horizon)" }
        append summ "\n"
    }
    util::spit [dir mc_summary.txt] $summ
    dict for {key runs} $by {
        lassign $key c t
        # gc.mc_fail: the first 30 seeds (short form: all count runs, or the first 10 yield runs)
        set fails 0; set worst ""; set n 0
        set short [expr {[llength $runs] < 30 || ([lindex $runs 0 4] eq "yield" && [llength $runs] < 200)}]
        set nmax [expr {$short ? 10 : 30}]
        foreach r $runs {
            lassign $r seed m kind tr
            if {$seed > $nmax} continue
            incr n
            if {$m eq "NA" || $m < $lim} { incr fails }
            if {$m ne "NA" && ($worst eq "" || $m < $worst)} { set worst $m }
        }
        spec::record gaincell gc.mc_fail $c $t schematic $fails
        util::progress gaincell "monte carlo" "$c ${t}C: $n runs, $fails failing, worst margin after [util::fmt [expr {$T*1e6}] 3] us [util::fmt $worst 3] V"
        if {[lindex $runs 0 4] ne "yield"} continue
        yield_record $c $t $runs
    }
}

# The yield rows from the long Monte Carlo runs: censored log-normal fit of retention.
proc ::gaincell::blk::yield_record {c t runs} {
    package require oddtap::stats
    set T [expr {[spec::limit gc.retention]*1e-6}]
    set obs {}; set cens {}; set bad 0
    foreach r $runs {
        lassign $r seed m kind tr
        switch $kind {
            value { lappend obs [expr {max($tr, 1e-9)}] }
            bound { lappend cens $tr }
            default { incr bad }
        }
    }
    set fit [stats::fit_lognormal $obs $cens]
    set n [llength $runs]
    set rep "yield Monte Carlo at ${c}_mm ${t} C: $n runs, [llength $obs] with a retention inside the horizon, [llength $cens] censored at the horizon, $bad failed to simulate\n"
    if {$bad || [dict get $fit sigma] eq "NA"} {
        append rep "no fit (fewer than two retention values, or failed runs)\n"
        foreach id {gc.fail_prob gc.refresh_yield gc.refresh_yield576} { spec::record gaincell $id $c $t schematic NA }
        util::spit [dir yield.txt] $rep
        return
    }
    set mu [dict get $fit mu]; set sg [dict get $fit sigma]
    # conservative: sigma at its upper 95 % bound (chi-square large-sample, sigma*(1 + 1.645/sqrt(2 n_obs)))
    set sgu [expr {$sg*(1.0 + 1.645/sqrt(2.0*[llength $obs]))}]
    set pf [stats::normcdf [expr {(log($T) - $mu)/$sgu}]]
    set ty {}
    foreach bits {72 576} {
        lassign [stats::bit_target 0.999 $bits] pb ns
        lappend ty [expr {exp($mu - $ns*$sgu)}]
    }
    lassign $ty t72 t576
    append rep [format "log-normal fit: median %.4g us, sigma(ln) %.3f (upper 95 %% bound %.3f)\n" [expr {exp($mu)*1e6}] $sg $sgu]
    append rep [format "per-bit probability that retention < %.4g us: %.3g (with the sigma bound)\n" [expr {$T*1e6}] $pf]
    append rep [format "refresh period for 99.9 %% yield: 72 bits %.4g us, 576 bits %.4g us\n" [expr {$t72*1e6}] [expr {$t576*1e6}]]
    util::spit [dir yield.txt] $rep
    util::progress gaincell "yield" [string map {\n "; "} [string trim $rep]]
    spec::record gaincell gc.fail_prob $c $t schematic [format %.3g $pf]
    spec::record gaincell gc.refresh_yield $c $t schematic [format %.4g [expr {$t72*1e6}]]
    spec::record gaincell gc.refresh_yield576 $c $t schematic [format %.4g [expr {$t576*1e6}]]
}

# ---------------------------------------------------------------- layout
proc ::gaincell::blk::geom_params {} {
    set s [sizes]
    return [dict create ww [dict get $s ww] lw [dict get $s lw] wr [dict get $s wr] lr [dict get $s lr]]
}

proc ::gaincell::blk::layout {opts} {
    variable tile_rows; variable tile_cols
    if {[dict get [sizes] cadd_kind] ne "none"} {
        util::fail "gaincell: the layout of a cell with added storage capacitance ([dict get [sizes] cadd_kind]) is not drawn yet; size for a refresh period the write device alone meets"
    }
    set d [dir layout]
    file delete -force $d
    set p [geom_params]
    set n "gc${tile_rows}x$tile_cols"
    util::progress gaincell "layout" "drawing cell and $n tile"
    set body "set g \[gaincell::draw [list $p]\]\n"
    append body "puts \"RESULT geom \[dict get \$g px\] \[dict get \$g py\] \[dict get \$g sn_area\] \[dict get \$g sn_perim\]\"\n"
    append body "gaincell::array $n $tile_rows $tile_cols\n"
    append body "lassign \[odt::bbox $n\] w h\nputs \"RESULT tile \$w \$h\"\n"
    append body "gaincell::array gc16x16 16 16\n"
    # the bench tile: rows x 2 cells around the cell under test, extracted flat for the pex benches
    append body "gaincell::array [bench_tile name] [bench_tile rows] 2\nsave [bench_tile name]\n"
    append body "foreach c {gaincell $n gc16x16} { save \$c; odt::write_gds \$c gds; odt::write_lef \$c lef }\n"
    set r [magicflow::run gaincell $d $body]
    lassign [dict get $r results tile] w h
    lassign [dict get $r results geom] px py sna snp
    set area [expr {$w*$h/($tile_rows*$tile_cols)}]
    util::spit [dir layout area.txt] [format "tile %s %.3f x %.3f um, cell pitch %.4f x %.4f um, area per bit %.4f um2; bit %.3f x %.3f um; sn diffusion %.4f um2, perimeter %.3f um\n" \
        $n $w $h [expr {$w/$tile_cols}] [expr {$h/$tile_rows}] $area $px $py $sna $snp]
    spec::record gaincell gc.area - - layout [format %.4f $area]
    util::progress gaincell "layout" "cell area [format %.3f $area] um2 (pitch in the $n tile)"
    return $area
}

proc ::gaincell::blk::need_layout {} {
    if {![file exists [dir layout gaincell.mag]]} { layout {} }
}

# ---------------------------------------------------------------- DRC
proc ::gaincell::blk::drc {opts} {
    variable tile_rows; variable tile_cols
    need_layout
    set n "gc${tile_rows}x$tile_cols"
    set res [signoff::drc gaincell [dir layout] [list $n gc16x16]]
    spec::record gaincell lay.drc - - layout [dict get $res total]
    return $res
}

# ---------------------------------------------------------------- LVS
# Tile netlist (schematic side): rows x cols instances of the xschem cell.
proc ::gaincell::blk::tile_netlist {name rows cols cellnet path} {
    set pins {}
    for {set r 0} {$r < $rows} {incr r} { lappend pins "wwl<$r>" "rwl<$r>" }
    for {set c 0} {$c < $cols} {incr c} { lappend pins "wbl<$c>" "rbl<$c>" }
    lappend pins vdd vss
    set o "* $name: $rows x $cols gain-cell tile (schematic side for LVS)\n.include $cellnet\n"
    append o ".subckt $name [join $pins { }]\n"
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            append o "Xr${r}c$c wwl<$r> wbl<$c> rwl<$r> rbl<$c> vdd vss gaincell\n"
        }
    }
    append o ".ends\n"
    util::spit $path $o
    return $path
}

proc ::gaincell::blk::lvs {opts} {
    variable tile_rows; variable tile_cols
    need_layout
    set nl [schematic]
    set n "gc${tile_rows}x$tile_cols"
    set tn [tile_netlist $n $tile_rows $tile_cols [dict get $nl lvs] [dir netlist ${n}_sch.spice]]
    set res [signoff::lvs gaincell [dir layout] [list [list gaincell [dict get $nl lvs] gaincell] [list $n $tn $n]]]
    spec::record gaincell lay.lvs - - layout [expr {[dict get $res clean] ? "clean" : "not-clean"}]
    return $res
}

# ---------------------------------------------------------------- PEX
# The extracted benches use a 4 x 2 tile extracted flat (row 1, inside the tile, is the cell under
# test, so its couplings to the cells around it count), and the lone extracted cell for the
# remaining neighbours of each 16-cell read bitline.
proc ::gaincell::blk::bench_tile {what} {
    return [dict get {name gcb4x2 rows 4 srow 1} $what]
}
proc ::gaincell::blk::pex {opts} {
    need_layout
    set files [signoff::pex gaincell [dir layout] gaincell [dir pex]]
    lappend files [signoff::pex_flat gaincell [dir layout] [bench_tile name] [dir pex]]
    return $files
}

# lay.pex: every pex-source row of the block measured and passing.
proc ::gaincell::blk::pex_verdict {} {
    set ok 1; set any 0
    foreach r [spec::results gaincell] {
        if {[dict get $r source] ne "pex"} continue
        incr any
        if {[dict get $r pass] ne "1"} { set ok 0 }
    }
    spec::record gaincell lay.pex - - pex [expr {$any && $ok ? "pass" : "fail"}]
}

# ---------------------------------------------------------------- views
# Views of the placeable unit, the 8x8 tile: LEF from the layout (the bit cell alone has its
# write wordline on poly, which LEF cannot carry), and a behavioural Verilog model of the tile
# built from a model of the bit.
proc ::gaincell::blk::views {opts} {
    variable tile_rows; variable tile_cols
    need_layout
    set n "gc${tile_rows}x$tile_cols"
    set R $tile_rows; set C $tile_cols
    set v [dir views $n.v]
    set ret [spec::limit gc.retention]
    set o "// $n: behavioural model of the ${R}x$C gain-cell tile (oddtap-sizer, generated).\n"
    append o "// A bit written with wwl low stores wbl; without a rewrite it becomes unknown after the\n"
    append o "// retention time; a read (rwl low) discharges the precharged rbl when the bit is 1.\n"
    append o "`timescale 1ns/1ps\n"
    append o "module gaincell #(parameter real RETENTION_NS = ${ret}000.0) (\n"
    append o "    input wire wwl, input wire wbl, input wire rwl, output wire rbl, inout wire vdd, inout wire vss);\n"
    append o "    reg bit_q = 1'bx;\n    realtime t_wr = 0;\n"
    append o "    always @(wwl or wbl) if (wwl === 1'b0) begin bit_q = wbl; t_wr = \$realtime; end\n"
    append o "    always @(negedge rwl) if (\$realtime - t_wr > RETENTION_NS) bit_q = 1'bx;\n"
    append o "    assign rbl = (rwl === 1'b0) ? ((bit_q === 1'b1) ? 1'b0 : (bit_q === 1'b0 ? 1'bz : 1'bx)) : 1'bz;\n"
    append o "endmodule\n\n"
    append o "module $n (\n    input wire \[[expr {$R-1}]:0\] wwl,\n    input wire \[[expr {$R-1}]:0\] rwl,\n"
    append o "    input wire \[[expr {$C-1}]:0\] wbl,\n    inout wire \[[expr {$C-1}]:0\] rbl,\n    inout wire vdd,\n    inout wire vss);\n"
    append o "    genvar r, c;\n    generate for (r = 0; r < $R; r = r + 1) begin : row\n"
    append o "        for (c = 0; c < $C; c = c + 1) begin : col\n"
    append o "            gaincell bit_i (.wwl(wwl\[r\]), .wbl(wbl\[c\]), .rwl(rwl\[r\]), .rbl(rbl\[c\]), .vdd(vdd), .vss(vss));\n"
    append o "        end\n    end endgenerate\n    pullup (weak1) pu\[[expr {$C-1}]:0\] (rbl);\nendmodule\n"
    util::spit $v $o
    set nl [schematic]
    set tn [tile_netlist $n $R $C [dict get $nl lvs] [dir netlist ${n}_sch.spice]]
    set res [signoff::views gaincell [dir layout] $n $tn $v [dir views]]
    # vectors from the datasheet: write a checkerboard and its inverse, read each row back
    # within the retention time, then read after it (the model must give x)
    set tb [dir views tb_$n.v]
    set t "`timescale 1ns/1ps\nmodule tb;\n  reg \[[expr {$R-1}]:0\] wwl = {$R{1'b1}}, rwl = {$R{1'b1}};\n"
    append t "  reg \[[expr {$C-1}]:0\] wbl = 0;\n  wire \[[expr {$C-1}]:0\] rbl;\n  wire vdd, vss;\n  integer r, p, errs = 0;\n"
    append t "  reg \[[expr {$C-1}]:0\] pat \[0:[expr {$R-1}]\];\n"
    append t "  $n dut(.wwl(wwl), .rwl(rwl), .wbl(wbl), .rbl(rbl), .vdd(vdd), .vss(vss));\n"
    append t "  initial begin\n    for (p = 0; p < 2; p = p + 1) begin\n"
    append t "      for (r = 0; r < $R; r = r + 1) begin pat\[r\] = (r % 2 == p) ? {[expr {$C/2}]{2'b10}} : {[expr {$C/2}]{2'b01}}; wbl = pat\[r\]; #1 wwl\[r\] = 0; #5 wwl\[r\] = 1; #1; end\n"
    append t "      for (r = 0; r < $R; r = r + 1) begin rwl\[r\] = 0; #2; if (~rbl !== pat\[r\]) begin errs = errs + 1; \$display(\"row %0d read %b want %b\", r, ~rbl, pat\[r\]); end rwl\[r\] = 1; #1; end\n"
    append t "    end\n    #([spec::limit gc.retention]000 + 100); rwl\[0\] = 0; #2;\n"
    append t "    if (rbl !== {$C{1'bx}} && ^rbl !== 1'bx) begin errs = errs + 1; \$display(\"read after retention gave %b, want x\", rbl); end\n"
    append t "    if (errs == 0) \$display(\"VECTORS OK\"); else \$display(\"VECTORS FAILED %0d\", errs);\n    \$finish;\n  end\nendmodule\n"
    util::spit $tb $t
    set vvp [dir views tb_$n.vvp]
    lassign [util::run [list iverilog -g2012 -o $vvp $v $tb]] c1 l1
    lassign [expr {$c1 == 0 ? [util::run [list vvp -n $vvp]] : [list 1 $l1]}] c2 l2
    set vok [expr {$c2 == 0 && [string match "*VECTORS OK*" $l2]}]
    dict append res report "verilog vectors (write/read checkerboard, read after retention): [expr {$vok ? "pass" : "FAIL: [string trim $l2]"}]\n"
    if {!$vok} { dict set res ok 0 }
    spec::record gaincell views.lef_verilog - - layout [expr {[dict get $res ok] ? "present" : "missing"}]
    return $res
}

# ---------------------------------------------------------------- faults
# Spec fault: write device 4x wide.  Its retention is simulated and reported (drawn as 4 fingers
# of the design width, and as one wide finger); it does not fail retention at this design point
# and cannot at any point that passes Monte Carlo (docs/hand-analysis.md sec. 2.7), so the
# table holds it to the LVS device-size check on a layout copy, which must catch it.
proc ::gaincell::blk::faults {opts} {
    set short [dict get $opts short]
    set s [sizes]
    set rows {}
    set T [spec::limit gc.retention]
    set pts [expr {$short ? {{ff 85} {ss -40}} : [points {}]}]
    set ww4 [expr {4*[dict get $s ww]}]
    set jobs {}
    foreach {tag nfw} {_wide4f 4 _wide1f 1} {
        set nl [schematic [dict replace $s ww $ww4] $tag $nfw]
        lappend jobs {*}[hold_jobs $pts schematic $short [dict get $nl sim] $tag]
    }
    set worst [dict create]
    set res [spice::run $jobs [dict get $opts jobs]]
    foreach lab {"4 fingers" "one finger"} pat {*wide4f* *wide1f*} {
        set js [lmap j $res {expr {[string match $pat [dict get $j deck]] ? $j : [continue]}}]
        dict for {key rec} [combine $js] {
            lassign $key c t
            dict lappend worst $lab "$c/${t}C:[dict get $rec gc.retention]"
        }
    }
    dict for {lab l} $worst {
        lappend rows [list "write device 4x wide ($lab): retention, reported" "retention < $T us (brief)" [join [lsort $l] { }] info]
    }
    # why: the write device's off-current at ff, 85 C (sn = 0.5 V, WBL = VDD) as drawn, and 4x wide
    # as four fingers and as one finger (docs/hand-analysis.md sec. 2.7)
    set pf sky130_fd_pr__pfet_01v8_hvt
    set b "Vdd vdd 0 1.2\nVsn sn 0 0.5\n"
    set k 0
    foreach {w nf} [list [dict get $s ww] 1 $ww4 4 $ww4 1] {
        append b "X$k sn vdd vdd vdd $pf W=$w L=[dict get $s lw] nf=$nf ad=[expr {$w*0.29}] as=[expr {$w*0.29}] pd=[expr {2*($w+0.29)}] ps=[expr {2*($w+0.29)}]\n"
        incr k
    }
    append b ".control\nop\n"
    for {set i 0} {$i < $k} {incr i} { append b "echo \"@@ i$i \$&@m.x$i.m$pf\[id\]\"\n" }
    append b ".endc\n"
    set d [spice::deck [dir faults_leak] leak ff 85 $b options ".option gmin=1e-18 abstol=1e-18"]
    set f [dict get [lindex [spice::run [list [dict create deck $d block gaincell label "write-device leakage, ff 85C"]] 1] 0] figures]
    set i0 [expr {abs([dict get $f i0])}]
    set leak [format "I_off(W=%s) %.2f pA; 4x as 4 fingers %.2f pA (%.2fx); 4x as one finger %.2f pA (%.2fx)" [dict get $s ww] \
        [expr {$i0*1e12}] [expr {abs([dict get $f i1])*1e12}] [expr {abs([dict get $f i1])/$i0}] \
        [expr {abs([dict get $f i2])*1e12}] [expr {abs([dict get $f i2])/$i0}]]
    lappend rows [list "write device 4x wide: off-current at ff 85 C, reported" "-" $leak info]
    # layout faults: open, short, spacing cut, mis-sized write device
    need_layout
    set nl [schematic]
    set tile gc4x4
    set sch [tile_netlist $tile 4 4 [dict get $nl lvs] [dir netlist ${tile}_sch.spice]]
    set body "gaincell::draw [list [geom_params]]\ngaincell::array $tile 4 4\n"
    foreach k {open short spacing wide_write} { append body "gaincell::fault $k f_$k\n" }
    set lrows [signoff::layout_faults gaincell [dir faults] $body [list \
        [list $tile "good tile (control)" none] \
        [list f_open "net opened in layout (wbl cut)" LVS] \
        [list f_short "net shorted in layout (rbl to rwl)" LVS] \
        [list f_spacing "spacing cut (met1 at 0.10 um)" DRC] \
        [list f_wide_write "key device mis-sized in layout (write device 4x wide)" {LVS property}]] $sch $tile]
    lappend rows {*}$lrows
    foreach r $lrows {
        if {[string match *mis-sized* [lindex $r 0]]} {
            spec::record gaincell gc.fault_wide_write - - layout [expr {[lindex $r 3] eq "yes" ? "caught" : "missed"}]
        }
    }
    set o "fault\texpected catcher\tseen\tcaught\n"
    foreach r $rows { append o [join $r \t]\n }
    util::spit [dir faults.tsv] $o
    return $rows
}

# ---------------------------------------------------------------- datasheet
# Hand figure, simulated figure (schematic and extracted), limit and brief figure side by side.
proc ::gaincell::blk::hand_figure {id c t} {
    set hand [sizes hand]; set s [sizes]
    if {![dict exists $hand $c $t]} { return "-" }
    set h [dict get $hand $c $t]
    switch $id {
        gc.retention   {
            set f {apply {{v k} {expr {$k eq "bound" ? ">[util::fmt [expr {$v*1e6}] 3]" : [util::fmt [expr {$v*1e6}] 3]}}}}
            return "[{*}$f [dict get $h tret_nom] [dict get $h tret_nom_kind]] ([{*}$f [dict get $h tret] [dict get $h tret_kind]] at [format %.1f [dict get [sizes p] nsigma]] sigma)"
        }
        gc.read_swing  { return [util::fmt [expr {[dict get $h swing]*1e3}] 3] }
        gc.read_time   { return [expr {[string is double -strict [dict get $h tread]] ? [util::fmt [expr {[dict get $h tread]*1e9}] 3] : "NA"}] }
        gc.write_time  { return [util::fmt [expr {[dict get $h twrite]*1e9}] 3] }
        gc.sn0_level   { return [util::fmt [dict get $h vsn0] 3] }
        gc.oxide_stress { return [util::fmt [expr {[dict get $s v_wwl_hold] - [dict get $s v_wwl_lo]}] 3] }
    }
    return "-"
}

# The CACE datasheet (read swing, read time, write time over corners and temperatures, a short
# hold); where CACE cannot run, the ngspice decks' figures stand and the datasheet says so.
proc ::gaincell::blk::cace_run {opts} {
    if {[info commands ::gaincell::cace::run] eq ""} { source [file join [util::root] blocks gaincell cace.tcl] }
    set o [dict create jobs [dict get $opts jobs]]
    if {[dict get $opts short]} { dict set o temps {85} }
    set r [::gaincell::cace::run $o]
    if {[dict get $r ran] eq "cace"} {
        set txt "CACE [lindex [cace::available] 1] (parameter gc_rw: read swing, read time, write time; status [dict get $r status]) for the datasheet figures below marked CACE, and the ngspice decks of blocks/gaincell/bench.tcl for the long-hold, Monte Carlo and extracted figures"
        set o2 "result\tcondition\tvalue\n"
        dict for {res vals} [dict get $r figures] { foreach {k v} $vals { append o2 "$res\t$k\t$v\n" } }
        util::spit [dir cace_figures.tsv] $o2
    } else {
        set txt "ngspice decks (blocks/gaincell/bench.tcl); CACE not used: [dict get $r reason]"
        file delete -force [dir cace_figures.tsv]
    }
    util::spit [dir cace ran.txt] $txt
    return $r
}

proc ::gaincell::blk::datasheet {{opts {}}} {
    if {$opts ne ""} { cace_run $opts }
    set s [sizes]
    set res [spec::results gaincell]
    set o "# gaincell datasheet (oddtap-sizer, generated)\n\n"
    append o "Design: write device pfet_01v8_hvt W=[dict get $s ww] L=[dict get $s lw]; read device nfet_01v8_lvt W=[dict get $s wr] L=[dict get $s lr].\n"
    append o "Levels: WWL [dict get $s v_wwl_lo] V (write) / [dict get $s v_wwl_hold] V (hold); RWL 0 V (read) / [dict get $s v_rwl_hold] V (hold); RBL precharged to [dict get $s v_rbl_pre] V; sensed [expr {[dict get $s t_sense]*1e9}] ns after the RWL edge against a fixed reference of [dict get $s v_ref] V (both from the worst read window over the five corners after one refresh period, docs/hand-analysis.md E6c/E7). Cell area (E14) [format %.3f [dict get $s area]] um2.\n\n"
    append o "Retention is defined from the read margin: the hold time (write bitline at the opposite data, 16 cells on the read bitline, the neighbours of a 1 storing 1) after which 2*min(V_rbl(0) - V_ref, V_ref - V_rbl(1)) at the sense instant falls below the read-swing limit. Every point is simulated twice, with the neighbours aged with the cell and rewritten 25 ns before every read (a fresh 1 sits higher and raises the floor of a read 1); the worse figure is recorded. '>=X' means the bench's hold horizon X ended first.\n\n"
    append o "Yield: the Monte Carlo at the worst corner (process + mismatch, fixed seeds) holds each run for 100 refresh periods; each run's retention, or the horizon as a right-censored value, enters a log-normal maximum-likelihood fit (lib/stats); the per-bit failure probability at the refresh period uses the fit's sigma at its upper 95 % bound; the refresh period for a yield Y of N bits solves Phi((ln T - mu)/sigma) = 1 - Y^(1/N).\n\n"
    set ran "ngspice decks (blocks/gaincell/bench.tcl)"
    set cf [dir cace ran.txt]
    if {[file exists $cf]} { set ran [string trim [util::slurp $cf]] }
    append o "Benches ran: $ran.\n\n"
    append o "| id | corner | T (C) | hand | schematic | extracted | op | limit | brief | unit | verdict |\n|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach r [spec::rows_for gaincell] {
        set id [dict get $r id]
        set seen {}
        foreach p [spec::points $r] {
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
    foreach {f title} [list [dir cace_figures.tsv] "CACE datasheet figures (schematic, short hold)" [dir layout area.txt] "Layout" [dir yield.txt] "Yield (Monte Carlo, censored log-normal fit)" [dir mc_summary.txt] "Monte Carlo runs" [dir tolerance.txt] "Numerical hygiene (abstol, chgtol)" [dir faults.tsv] "Planted faults" [dir layout drc report.txt] "DRC" [dir layout lvs report.txt] "LVS"] {
        if {[file exists $f]} { append o "\n## $title\n\n```\n[string trim [util::slurp $f]]\n```\n" }
    }
    return $o
}
