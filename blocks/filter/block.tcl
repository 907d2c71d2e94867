# Filter: the eight-tap transversal filter measured as a filter (issue 10).  A bench block: its
# netlist is composed from the blocks' own netlists (the delay line, eight MDACs, the CDS charge
# amplifier: schematic, or each block's extracted netlist for --source pex); the weights and the
# clocks come from ideal sources in the bench (blocks/filter/bench.tcl).  Verbs: size, schematic
# (the composed netlist), sim, pex (the blocks' extractions, then sim on them), faults, datasheet
# (blocks/filter/sheet.tcl), check.  The benches' extracted figures use each block's own
# extraction: the inter-block wiring (the summing bus, the tap lines) is not in them yet.
#
# The filter top (issue 11; blocks/filter/top.tcl, its Magic side toplayout.tcl) is reached
# through the same verbs:
#   layout   the top placed and routed from the blocks' cells, then the kit's fill: the tile
#            (::filter::top::layout, ::filter::top::fill; area breakdown in build/filter/top/area.txt)
#   drc      full DRC of the tile (::filter::top::drc), density beside it
#   lvs      hierarchical LVS of the top (::filter::top::lvs)
#   pex      the blocks' extractions and benches as above, plus the top's C extraction
#            (::filter::top::pex) when the top is drawn
#   views    the top's behavioural Verilog (blocks/filter/views.tcl), its ports against the
#            top's (ARCH11.md), the LEF's when the top is drawn, and its own Icarus vectors
#   faults   the half-MSB bench fault, plus the planted layout faults of the top
#            (::filter::top::faults, build/filter/top/faults.tsv) when the top is drawn
# (pex and faults take the top's part only when `oddtap layout filter` has drawn it: the CI's
# filter bench test, tests/t_76, runs before the top's own test, tests/t_79_top.)
package require oddtap::util
package require oddtap::spec
package require oddtap::spice
package require oddtap::sizing
package require oddtap::signoff
source [file join [util::root] blocks filter size.tcl]
source [file join [util::root] blocks filter bench.tcl]
foreach _b {mdac delayline chargeamp} {
    if {[info commands ::${_b}::blk::netlist] eq ""} { source [file join [util::root] blocks $_b block.tcl] }
}
unset _b

namespace eval ::filter::blk {}

proc ::filter::blk::dir {args} { return [util::build filter {*}$args] }

# ---------------------------------------------------------------- size
proc ::filter::blk::size {opts} {
    set r [filter::size]
    set rep [sizing::report filter $r]
    file mkdir [dir]
    util::spit [dir size.txt] $rep
    puts -nonewline $rep
    return $r
}

# ---------------------------------------------------------------- the filter netlist
# Ports of the composed filter (the bench connects them by name).
proc ::filter::blk::ports {} {
    set p {vin sin}
    for {set k 0} {$k < 8} {incr k} { lappend p s$k }
    lappend p p1 p2 rst az amp vrefd vcm vrefo ibias out vdd vss
    for {set k 0} {$k < 8} {incr k} {
        lappend p w${k}s
        for {set i 0} {$i < 8} {incr i} { lappend p w${k}b$i }
    }
    return $p
}

# An instance line by port name (the order is read from the block's .subckt line).
proc ::filter::blk::inst {name file cell nets} {
    set pins [signoff::spice_pins $file $cell]
    if {![llength $pins]} { util::fail "filter: no .subckt $cell in $file" }
    set o $name
    foreach p $pins {
        set p [string tolower $p]
        if {![dict exists $nets $p]} { util::fail "filter: no net for port $p of $cell ($file)" }
        append o " [dict get $nets $p]"
    }
    return "$o $cell"
}

# The block netlists of a source: dict mdac delayline chargeamp -> {file cell}.
proc ::filter::blk::parts {source} {
    switch $source {
        schematic - pex {}
        default { util::fail "filter: benches run on 'schematic' or 'pex' netlists, not '$source'" }
    }
    return [dict create \
        mdac [list [mdac::blk::netlist $source] mdac] \
        delayline [list [delayline::blk::netlist $source] [delayline::blk::dut_name $source]] \
        chargeamp [list [chargeamp::blk::netlist $source] chargeamp]]
}

# Write the composed netlist: build/filter/netlist_SOURCE[TAG]/filter.spice.  fault: "" or
# half_msb (MDAC 0 is the MDAC block's fault copy: its MSB's unit capacitors at half capacitance).
proc ::filter::blk::netlist {source {fault ""}} {
    set pp [parts $source]
    set d [dir netlist_$source[expr {$fault eq "" ? "" : "_$fault"}]]
    file mkdir $d
    lassign [dict get $pp mdac] mf mc
    lassign [dict get $pp delayline] df dc
    lassign [dict get $pp chargeamp] cf cc
    set o "* filter: delay line, 8 MDACs, CDS charge amplifier ($source netlists of the blocks)\n"
    append o ".include $mf\n.include $df\n.include $cf\n"
    set m0 $mc; set m0f $mf
    if {$fault ne ""} {
        if {$source ne "schematic"} { util::fail "filter: faults are planted in the schematic" }
        # the MDAC block's own fault hook (mdac::blk::devices over), renamed so both cells coexist
        set nl [mdac::blk::schematic [mdac::blk::sizes] _filter_$fault [dict create $fault 1]]
        set txt [util::slurp [dict get $nl sim]]
        if {![regsub -nocase -line {^\.subckt mdac } $txt ".subckt mdac_$fault " txt]} { util::fail "filter: no .subckt mdac in the fault copy" }
        set m0f [file join $d mdac_$fault.spice]
        util::spit $m0f $txt
        append o ".include $m0f\n"
        set m0 mdac_$fault
    }
    append o ".subckt filter [join [ports] { }]\n"
    set dn [dict create vin vin sin sin ibias ibias vdd vdd vss vss]
    for {set k 0} {$k < 8} {incr k} { dict set dn s$k s$k; dict set dn tap$k tap$k }
    append o "[inst Xdl $df $dc $dn]\n"
    for {set k 0} {$k < 8} {incr k} {
        set n [dict create vin tap$k vref vrefd sum sum sign w${k}s p1 p1 p2 p2 vdd vdd vss vss]
        for {set i 0} {$i < 8} {incr i} { dict set n b$i w${k}b$i }
        if {$k == 0} { append o "[inst Xm$k $m0f $m0 $n]\n" } else { append o "[inst Xm$k $mf $mc $n]\n" }
    }
    append o "[inst Xca $cf $cc [dict create sum sum out out vcm vcm vref vrefo rst rst az az amp amp vdd vdd vss vss]]\n"
    append o ".ends filter\n"
    set f [file join $d filter.spice]
    util::spit $f $o
    return $f
}

proc ::filter::blk::schematic {} {
    util::progress filter schematic "composing the filter from the blocks' netlists"
    return [netlist schematic]
}

# ---------------------------------------------------------------- bench parameters
proc ::filter::blk::bench_params {} {
    set ds [delayline::blk::sizes]
    set cs [chargeamp::blk::sizes]; set cp [chargeamp::blk::sizes p]
    set ms [mdac::blk::sizes]
    set lo [dict get $ds vin_lo]; set hi [dict get $ds vin_hi]
    return [dict create T [expr {1.0/([spec::limit amp.rate]*1e6)}] vdd 1.2 vb [dict get $ds v_boost] \
        vrefd [dict get $ds v_ref] vcm [dict get $cp vcm] vrefo [dict get $cp vref] ib [dict get $ds ib] \
        bits [dict get $ms p bits] r_bit 500 lo $lo hi $hi mid [expr {($lo + $hi)/2.0}] \
        cue [dict get $ms cue] cf [dict get $cs cf] ports [ports] tstep 1n tmax 20n]
}

# ngspice options.  A weight LSB is 0.14 mV at the output for the impulse (0.3 V at the input),
# so the output must be right to about 10 uV: measured on the tt deck of one Hadamard row,
# reltol 1e-3 gave weight errors of 2 LSB (numerical), reltol 1e-4 with the default abstol and
# chgtol 1.2 LSB, reltol 1e-4 with abstol 1e-13 and chgtol 1e-16 0.05 LSB (0.04 LSB with 1e-14
# and 1e-17, 24 % slower).  klu: the 2900-equation matrix factors faster.
proc ::filter::blk::sim_options {} {
    variable opt_override
    if {[info exists opt_override]} { return $opt_override }
    return ".option gmin=1e-15 abstol=1e-13 chgtol=1e-16 reltol=1e-4 method=gear klu"
}

# ---------------------------------------------------------------- weight vectors
# Row r of the Sylvester Hadamard matrix of order 8, at full scale: w_j = 255 (-1)^popcount(r&j).
proc ::filter::blk::hadamard {r {fs 255}} {
    set w {}
    for {set j 0} {$j < 8} {incr j} {
        set x [expr {$r & $j}]; set p 0
        while {$x} { incr p [expr {$x & 1}]; set x [expr {$x >> 1}] }
        lappend w [expr {($p % 2) ? -$fs : $fs}]
    }
    return $w
}

# Fixed-seed arbitrary signed 8-bit vectors (a linear congruential generator of our own, so the
# vectors do not depend on Tcl's rand()).
proc ::filter::blk::arbitrary {n {seed 11}} {
    set x $seed; set out {}
    for {set v 0} {$v < $n} {incr v} {
        set w {}
        for {set j 0} {$j < 8} {incr j} {
            set x [expr {(1103515245*$x + 12345) % 2147483648}]
            set m [expr {($x >> 8) % 256}]
            set x [expr {(1103515245*$x + 12345) % 2147483648}]
            lappend w [expr {(($x >> 12) & 1) ? -$m : $m}]
        }
        lappend out $w
    }
    return $out
}

# The weight vectors of a form: list of {name weights}.  Hadamard: row 5 (short form; mixed
# signs), all eight rows (full form).  Arbitrary: one vector (short), four (full).
proc ::filter::blk::vectors {short kind} {
    set out {}
    if {$kind eq "hadamard"} {
        set rows [expr {$short ? {5} : {0 1 2 3 4 5 6 7}}]
        foreach r $rows { lappend out [list H$r [hadamard $r]] }
    } else {
        set i 0
        foreach w [arbitrary [expr {$short ? 1 : 4}]] { lappend out [list A$i $w]; incr i }
    }
    return $out
}

# ---------------------------------------------------------------- points
proc ::filter::blk::points {id opts source} {
    set pts {}
    foreach pt [spec::points [spec::row $id]] {
        lassign $pt c t s
        if {$s ne $source} continue
        if {[dict exists $opts corner] && [dict get $opts corner] ne $c} continue
        if {[dict exists $opts temp] && [dict get $opts temp] != $t} continue
        lappend pts [list $c $t]
    }
    if {![llength $pts] && ([dict exists $opts corner] || [dict exists $opts temp])} {
        lappend pts [list [expr {[dict exists $opts corner] ? [dict get $opts corner] : "tt"}] [expr {[dict exists $opts temp] ? [dict get $opts temp] : 27}]]
    }
    return $pts
}

# ---------------------------------------------------------------- jobs
# The equal tap code of the null part: mid-scale (the code F2/F3 take).
proc ::filter::blk::null_code {} { return [expr {1 << ([dict get [bench_params] bits] - 1)}] }

# One deck: the weight part for vecs (list of {name weights}), then the null part when eq > 0.
proc ::filter::blk::bench_job {cellfile c t vecs eq label dirname kind {mc 0} {seed 1} {imp 2}} {
    set b [bench_params]
    set plan [filbench::plan [lmap v $vecs {lindex $v 1}] $eq [dict get $b lo] [dict get $b mid] [dict get $b hi] $imp]
    dict set b cellfile $cellfile
    foreach k {levels wper meas tstart} { dict set b $k [dict get $plan $k] }
    dict set b probes {}
    set d [spice::deck [dir $dirname] bench $c $t [filbench::body $b] options [sim_options] mc $mc seed $seed]
    return [dict create deck $d block filter label $label kind $kind corner $c temp $t vecs $vecs plan $plan mc $mc seed $seed]
}

# Figures of a finished deck: dict ok w (filbench::weights) n (filbench::nulls, or {}).
proc ::filter::blk::figures {j} {
    set b [bench_params]
    set vecs [lmap v [dict get $j vecs] {lindex $v 1}]
    if {[dict get $j rc] != 0} { return [dict create ok 0] }
    set w [filbench::weights [dict get $j figures] [dict get $j plan] $vecs]
    if {![dict get $w ok]} { return [dict create ok 0] }
    set n {}
    if {[llength [dict get $j plan null]]} {
        set n [filbench::nulls [dict get $j figures] [dict get $j plan] [dict get $w G] [expr {[dict get $b hi] - [dict get $b mid]}]]
        if {![dict get $n ok]} { return [dict create ok 0] }
    }
    return [dict create ok 1 w $w n $n]
}

# ---------------------------------------------------------------- sim
# The decks of a point: list of {vectors eq imp}.  Every point: Hadamard row 5 and the null part
# (two impulses per vector, through two MDACs).  At tt, 27 C on the
# schematic also the arbitrary vectors (short: one; full: four) and, in the full form, the
# other seven Hadamard rows.
proc ::filter::blk::deck_sets {short source c t} {
    set eq [null_code]
    set imp 2
    set h5 [lsearch -inline -index 0 [vectors 0 hadamard] H5]
    set sets [list [list [list $h5] $eq $imp]]
    if {$source ne "schematic" || $c ne "tt" || $t != 27} { return $sets }
    # CI time (each deck is 4-15 min of one core): the short form's decks are Hadamard row 5 with
    # the nulls only; the arbitrary vectors, the Monte Carlo and the extracted ss/ff points are
    # the full form's (`make run`)
    if {$short} { return $sets }
    set a [vectors $short arbitrary]
    # the first arbitrary vector alone, one impulse (the short form's deck), then the rest two per deck
    lappend sets [list [lrange $a 0 0] 0 1]
    if {$short} { return $sets }
    # the other seven rows and three vectors in three decks (the decks run in parallel)
    set rest [concat [lsearch -all -inline -not -index 0 [vectors 0 hadamard] H5] [lrange $a 1 end]]
    foreach {i0 i1} {0 3 4 7 8 9} { lappend sets [list [lrange $rest $i0 $i1] 0 2] }
    return $sets
}

# The points the decks run at on a netlist: the table's points of tap.null_depth (narrowed by
# --corner/--temp); the short form's extracted decks at tt only.
proc ::filter::blk::sim_points {opts source short} {
    set pts [points tap.null_depth $opts $source]
    set whole [expr {![dict exists $opts corner] && ![dict exists $opts temp]}]
    if {$short && $source eq "pex" && $whole} { set pts [lsearch -all -inline -index 0 $pts tt] }
    return $pts
}

# The points the short form measures by design (lib/datasheet: a short-form table marks the
# others `full only`), from the procs the decks are chosen by: every deck records the Hadamard
# row and the nulls at its point; tap.weight_rand where a short-form deck holds an arbitrary
# vector; tap.mc_null_depth when the short form has Monte Carlo seeds; "all" for the rest (the
# fault, the top's layout rows).
proc ::filter::blk::short_plan {id source} {
    switch -- $id {
        tap.nulls - tap.null_depth - tap.weight_err { return [sim_points {} $source 1] }
        tap.weight_compare {
            return [expr {$source eq "schematic" && {tt 27} in [sim_points {} $source 1] ? {{tt 27}} : {}}]
        }
        tap.weight_rand {
            if {$source ne "schematic"} { return {} }
            set out {}
            foreach pt [sim_points {} $source 1] {
                foreach set [deck_sets 1 $source {*}$pt] {
                    if {[lsearch -not -glob [lmap v [lindex $set 0] {lindex $v 0}] H*] >= 0} { lappend out $pt; break }
                }
            }
            return $out
        }
        tap.mc_null_depth {
            set r [spec::row tap.mc_null_depth]
            return [expr {$source eq "schematic" && [llength [mc_seeds 1]] ? [list [list [dict get $r corners] [dict get $r temps]]] : {}}]
        }
    }
    return all
}

proc ::filter::blk::sim {opts} {
    set source [dict get $opts source]
    set short [dict get $opts short]
    set whole [expr {![dict exists $opts corner] && ![dict exists $opts temp]}]
    set cell [netlist $source]
    # the benches' rows only: the top's layout figures (lay.*, top.*: blocks/filter/top.tcl) stay
    if {$whole} { spec::clear filter $source tap.* }
    set jobs {}
    foreach pt [sim_points $opts $source $short] {
        lassign $pt c t
        set i 0
        foreach set [deck_sets $short $source $c $t] {
            lassign $set vecs eq imp
            lappend jobs [bench_job $cell $c $t $vecs $eq \
                "$source $c ${t}C: [join [lmap v $vecs {lindex $v 0}] ,][expr {$eq ? " + nulls" : ""}]" sim_$source/${c}_${t}_$i bench 0 1 $imp]
            incr i
        }
    }
    if {$whole && $source eq "schematic" && [llength [mc_seeds $short]]} {
        set r [spec::row tap.mc_null_depth]
        lassign [lindex [deck_sets $short mc - -] 0] vecs eq imp
        foreach seed [mc_seeds $short] {
            lappend jobs [bench_job $cell [dict get $r corners] [dict get $r temps] $vecs $eq \
                "monte carlo seed $seed: H5 + nulls" mc/seed$seed bench 1 $seed $imp]
        }
    }
    set t0 [clock seconds]
    set res [run_cached $jobs [dict get $opts jobs]]
    util::progress filter "sim" "[llength $jobs] decks in [expr {[clock seconds] - $t0}] s"
    record $res $source
}

# the Monte Carlo seeds of a form (CI time: none in the short form, the full form's `make run`)
proc ::filter::blk::mc_seeds {short} {
    set n [expr {$short ? 0 : 2}]
    set s {}
    for {set i 1} {$i <= $n} {incr i} { lappend s $i }
    return $s
}

# The text a deck's result depends on: the deck and every file it includes (the composed filter
# and the blocks' netlists), recursively; the model library is the kit's.
proc ::filter::blk::signature {f {depth 0}} {
    if {![file exists $f]} { return "missing $f" }
    set txt [util::slurp $f]
    set o $txt
    if {$depth < 4} {
        foreach {- inc} [regexp -all -inline -line -nocase {^\.include\s+(\S+)} $txt] { append o "\n== $inc\n[signature $inc [expr {$depth + 1}]]" }
    }
    return $o
}

# Run the decks, reusing a deck's earlier result when the deck and every netlist it includes are
# the same as for the run that produced it (the short form's decks are the first decks of the
# full form: `make run` after `make test` runs only what the full form adds).  A deck is reused
# only after a clean run (rc 0).
proc ::filter::blk::run_cached {jobs njobs} {
    set todo {}; set done {}
    foreach j $jobs {
        set d [dict get $j deck]
        set ran $d.ran; set log [file rootname $d].log
        if {[file exists $ran] && [file exists $log] && [util::slurp $ran] eq [signature $d]} {
            set txt [util::slurp $log]
            dict set j rc 0; dict set j log $txt; dict set j figures [spice::parse $txt]; dict set j cached 1
            util::progress filter "sim reused" [dict get $j label] "(same deck as $log)"
            lappend done $j
        } else {
            file delete -force $ran
            lappend todo $j
        }
    }
    foreach j [spice::run $todo $njobs] {
        if {[dict get $j rc] == 0} { util::spit [dict get $j deck].ran [signature [dict get $j deck]] }
        lappend done $j
    }
    return $done
}

# Record the figures of the finished decks; write the per-run tables.
proc ::filter::blk::record {res source} {
    set b [bench_params]
    set fs [expr {(1 << [dict get $b bits]) - 1}]
    set nulls ""; set wts ""; set mc ""; set times ""; set gains ""
    set mcd {}
    # per point: worst Hadamard error, worst arbitrary error, nulls
    set pt [dict create]
    foreach j $res {
        set c [dict get $j corner]; set t [dict get $j temp]
        append times "[dict get $j label]\t[dict get $j plan np]\t[sim_seconds $j]\n"
        if {[dict get $j rc] != 0} { util::progress filter "sim FAILED" [dict get $j label] "see [file rootname [dict get $j deck]].log" }
        set f [figures $j]
        if {[dict get $j mc]} {
            if {[dict get $f ok]} {
                lappend mcd [format %.2f [dict get $f n depth]]
                append mc "[dict get $j seed]\t[format %.2f [dict get $f n depth]]\t[format %.3f [dict get $f w maxerr]]\t[join [lmap x [dict get $f n depths] {format %.2f $x}] { }]\n"
            } else {
                lappend mcd NA
                append mc "[dict get $j seed]\tNA\tNA\tNA\n"
            }
            continue
        }
        set key [list $c $t]
        if {![dict exists $pt $key]} { dict set pt $key [dict create had {} arb {} null {} bad 0] }
        if {![dict get $f ok]} { dict set pt $key bad 1; continue }
        set vecs [dict get $j vecs]
        foreach r [dict get $f w rows] {
            lassign $r v s jj w m e
            set name [lindex $vecs $v 0]
            set kind [expr {[string match H* $name] ? "hadamard" : "arbitrary"}]
            dict set pt $key [expr {$kind eq "hadamard" ? "had" : "arb"}] [concat [dict get $pt $key [expr {$kind eq "hadamard" ? "had" : "arb"}]] [list [expr {abs($e)}]]]
            append wts "$source\t$c\t$t\t$kind\t$name\t$s\t$jj\t$w\t[format %.3f $m]\t[format %.3f $e]\n"
        }
        append gains "$source\t$c\t$t\t[dict get $j label]\t[format %.5g [expr {[dict get $f w G]*1e3}]]\t[format %.5g [expr {[hand_gain]*1e3}]]\n"
        if {[llength [dict get $f n]]} {
            dict set pt $key null [dict get $f n]
            foreach tn [filbench::tones] d [dict get $f n depths] {
                append nulls "$source\t$c\t$t\t[format %.4f [expr {[lindex $tn 1]/8.0}]]\t[format %.2f $d]\n"
            }
            util::spit [dir y_null_${source}_${c}_$t.txt] "[join [dict get $f n y] \n]\n"
        }
    }
    dict for {key x} $pt {
        lassign $key c t
        set bad [dict get $x bad]
        set n [dict get $x null]
        if {$bad || ![llength $n]} {
            spec::record filter tap.null_depth $c $t $source NA
            spec::record filter tap.nulls $c $t $source NA
        } else {
            spec::record filter tap.null_depth $c $t $source [format %.2f [dict get $n depth]]
            # a null is present when every k f_s/8 bin is at least 20 dB below the DC response
            spec::record filter tap.nulls $c $t $source [expr {[dict get $n depth] >= 20 ? "present" : "absent"}]
        }
        set h [dict get $x had]
        set hv [expr {$bad || ![llength $h] ? "NA" : [format %.3f [tcl::mathfunc::max {*}$h]]}]
        spec::record filter tap.weight_err $c $t $source $hv
        if {$source eq "schematic" && $c eq "tt" && $t == 27} {
            # the reference's figure is a percentage of full scale
            spec::record filter tap.weight_compare tt 27 schematic [expr {$hv eq "NA" ? "NA" : [format %.3f [expr {100.0*$hv/$fs}]]}]
        }
        set a [dict get $x arb]
        if {$source eq "schematic" && ($bad || [llength $a])} {
            spec::record filter tap.weight_rand $c $t $source [expr {$bad ? "NA" : [format %.3f [tcl::mathfunc::max {*}$a]]}]
        }
    }
    set hdr "source\tcorner\ttemp\tkind\tvector\tslot\tj\tideal_LSB\tmeasured_LSB\terr_LSB\n"
    if {$nulls ne ""} { util::spit [dir nulls_$source.tsv] "source\tcorner\ttemp\tf_over_fs\tdepth_dB\n$nulls" }
    if {$wts ne ""} { util::spit [dir weights_$source.tsv] "$hdr$wts" }
    if {$gains ne ""} { util::spit [dir gain_$source.tsv] "source\tcorner\ttemp\tdeck\tG_mV_per_LSB\thand_mV_per_LSB\n$gains" }
    util::spit [dir simtimes_$source.tsv] "deck\tperiods\tseconds\n$times"
    if {[llength $mcd]} {
        util::spit [dir mc.tsv] "seed\tnull_depth_dB\tweight_err_LSB\tdepths_dB\n$mc"
        set r [spec::row tap.mc_null_depth]
        set ok [expr {[lsearch $mcd NA] < 0}]
        spec::record filter tap.mc_null_depth [dict get $r corners] [dict get $r temps] schematic \
            [expr {$ok ? [tcl::mathfunc::min {*}$mcd] : "NA"}]
    }
}

# The wall time of a finished deck, from its log (ngspice prints "Total elapsed time").
proc ::filter::blk::sim_seconds {j} {
    if {[regexp {Total elapsed time \(seconds\) =\s*([0-9.]+)} [dict get $j log] -> s]} { return $s }
    if {[regexp {Total analysis time \(seconds\) =\s*([0-9.]+)} [dict get $j log] -> s]} { return $s }
    return NA
}

# Hand: output step per LSB of weight for the impulse (V_hi - mid) through the delay line's gain
# (sec. 7 D6, g at the top of the range) and C_u,eff / C_f.
proc ::filter::blk::hand_gain {} {
    set b [bench_params]
    set g [dict get [delayline::blk::sizes hand] ghi]
    return [expr {[dict get $b cue]/[dict get $b cf]*$g*([dict get $b hi] - [dict get $b mid])}]
}

# ---------------------------------------------------------------- pex
# The blocks' extracted netlists (each block's own layout and extraction); then `oddtap pex`
# runs the benches on the filter composed from them.
proc ::filter::blk::pex {opts} {
    util::progress filter pex "the blocks' extracted netlists"
    parts pex
    set f [netlist pex]
    if {[top_drawn]} {
        need_top
        ::filter::top::pex $opts
    } else {
        util::progress filter pex "the top is not drawn (oddtap layout filter): its C extraction skipped"
    }
    return $f
}

# ---------------------------------------------------------------- the filter top (blocks/filter/top.tcl)
proc ::filter::blk::need_top {} {
    if {[info commands ::filter::top::layout] eq ""} { uplevel #0 [list source [file join [util::root] blocks filter top.tcl]] }
}
proc ::filter::blk::top_drawn {} { return [file exists [util::build filter top layout filter_top.mag]] }

# layout: the top, then the kit's fill over it (the finished tile, what drc checks)
proc ::filter::blk::layout {opts} {
    need_top
    set a [::filter::top::layout $opts]
    set r [::filter::top::fill $opts]
    return [dict create area $a density [dict get $r ok]]
}
proc ::filter::blk::drc {opts} {
    need_top
    set r [::filter::top::drc $opts]
    set f [util::build filter top layout density.txt]
    if {[file exists $f]} { puts -nonewline [util::slurp $f] }
    return $r
}
proc ::filter::blk::lvs {opts} {
    need_top
    return [::filter::top::lvs $opts]
}

# ---------------------------------------------------------------- views
# The top's behavioural Verilog (blocks/filter/views.tcl) in build/filter/views/filter_top.v; its
# ports against ARCH11.md's, the top's LEF (when drawn; copied beside it) and the top's composed
# schematic; compiled with Icarus; its own vectors:
#   1. Hadamard row 5 written through the memory port (9 rows), read back through dout; the
#      bench's weight plan (blocks/filter/bench.tcl) driven for 33 periods with ext_clk running (the
#      rows outlive the retention time only by the timer's refresh); measured as the bench does
#      (filbench::weights): every period known, common gain = the hand G (F6 with the amplifier's
#      A), weights exact (< 1e-6 LSB)
#   2. the equal-tap null part: the nulls at least the table's tap.null_depth
#   3. the same load with ext_clk stopped after it: the weights must be lost after the retention
#      time (the memory is the only store; the slices' flops are a pipeline fed from it)
proc ::filter::blk::views {opts} {
    if {[info commands ::filter::views::verilog] eq ""} { source [file join [util::root] blocks filter views.tcl] }
    need_top
    set d [dir views]
    file mkdir $d
    set p [::filter::views::params]
    set v [::filter::views::verilog [file join $d filter_top.v] $p]
    set pc [::filter::views::check_ports $v]
    set ok [dict get $pc ok]
    set rep [dict get $pc report]
    if {[dict get $pc lef] ne ""} { file copy -force [dict get $pc lef] [file join $d filter_top.lef] }
    if {[dict get $pc sch_same] eq "0"} { set ok 0 }
    lassign [util::run [list iverilog -g2012 -o [file join $d filter_top.vvp] $v]] c l
    if {$c != 0} { set ok 0; append rep "iverilog: $l\n" }
    set gh [::filter::views::g_hand $p]
    set lo [dict get $p lo]; set mid [dict get $p mid]; set hi [dict get $p hi]
    set w [lindex [lsearch -inline -index 0 [vectors 0 hadamard] H5] 1]
    set pl [::filter::views::plan_at $w 2 7 $lo $mid $hi]
    set x [::filter::views::inputs $pl]
    set r [::filter::views::run $p $v $w $x 1.0 [file join $d vectors] h5]
    set m [expr {[dict get $r ok] ? [::filter::views::measure $r $pl $w] : [dict create ok 0 known 0]}]
    set v1 [expr {[dict get $m ok] && [dict get $m known] && abs([dict get $m w G]/$gh - 1) < 1e-6 && [dict get $m w maxerr] < 1e-6}]
    append rep "verilog vectors 1 (H5 through the memory port, read back, [dict get $pl np] periods with refresh): [expr {$v1 ? "pass" : "FAIL"}]"
    if {[dict get $m ok]} { append rep [format ": G %.5g mV per LSB (hand %.5g), largest weight error %.2g LSB, every period known: %s" [expr {[dict get $m w G]*1e3}] [expr {$gh*1e3}] [dict get $m w maxerr] [expr {[dict get $m known] ? "yes" : "no"}]] }
    append rep [expr {[dict get $r errs] ni {0 NA} ? " (port errors: [dict get $r errs])" : ""}]\n
    set eq [null_code]
    set pn [filbench::plan {} $eq $lo $mid $hi]
    set rn [::filter::views::run $p $v [lrepeat 8 $eq] [::filter::views::inputs $pn] 1.0 [file join $d vectors] nulls]
    set v2 0
    if {[dict get $rn ok]} {
        set figs [dict create]
        foreach n [dict get $pn null] { dict set figs y$n [dict get $rn y $n] }
        set nn [filbench::nulls $figs $pn $gh [expr {$hi - $mid}]]
        set v2 [expr {[dict get $nn ok] && [dict get $nn depth] >= [spec::limit tap.null_depth]}]
        append rep "verilog vectors 2 (equal taps $eq, tones at f_s/8 .. f_s/2): [expr {$v2 ? "pass" : "FAIL"}]: smallest null depth [format %.1f [dict get $nn depth]] dB (limit [spec::limit tap.null_depth] dB)\n"
    } else { append rep "verilog vectors 2 (nulls): FAIL: the run did not finish\n" }
    set r3 [::filter::views::run $p $v $w $x 1.0 [file join $d vectors] noclk 1]
    set kn [lmap n [dict get $pl meas] {expr {[dict exists $r3 known $n] ? [dict get $r3 known $n] : 0}}]
    set v3 [expr {[lsearch $kn 0] >= 0 && [lsearch $kn 1] >= 0}]
    append rep "verilog vectors 3 (the same load, ext_clk stopped: weights lost after [dict get $p RETENTION_NS] ns without refresh): [expr {$v3 ? "pass" : "FAIL"}]: [llength [lsearch -all $kn 0]] of [llength $kn] measured periods unknown\n"
    if {!($v1 && $v2 && $v3)} { set ok 0 }
    util::spit [file join $d report.txt] $rep
    # views.lef_verilog: the model with the LEF of the top (present only when both exist and agree)
    if {[dict get $pc lef] ne ""} {
        spec::record filter views.lef_verilog - - layout [expr {$ok ? "present" : "missing"}]
    }
    return [dict create ok $ok report $rep]
}

# ---------------------------------------------------------------- faults
# tap.fault_half_msb: MDAC 0's MSB unit capacitors at half capacitance (the MDAC block's fault
# hook); the Hadamard weight bench at tt, 27 C must fail the weight check (tap.weight_err).
proc ::filter::blk::faults {opts} {
    set cell [netlist schematic half_msb]
    set r [spec::row tap.fault_half_msb]
    set c [dict get $r corners]; set t [dict get $r temps]
    # the plan puts the first impulse of the first vector into slot 7 and the second into slot 0:
    # MDAC 0 (the faulted one) is measured beside a good one
    set vecs [vectors 1 hadamard]
    set j [lindex [run_cached [list [bench_job $cell $c $t $vecs 0 "fault half_msb in MDAC 0 ([lindex $vecs 0 0])" faults/half_msb bench]] [dict get $opts jobs]] 0]
    set f [figures $j]
    set lim [spec::limit tap.weight_err]
    if {![dict get $f ok]} {
        set seen "no data"; set verdict NA
    } else {
        set e [dict get $f w maxerr]
        set verdict [expr {$e > $lim ? "fail" : "pass"}]
        set seen "largest weight error [format %.2f $e] LSB (limit $lim): weight check $verdict"
    }
    spec::record filter tap.fault_half_msb $c $t schematic $verdict
    set caught [expr {$verdict eq "fail" ? "yes" : "no"}]
    set rows [list [list "MSB unit capacitors at half capacitance in MDAC 0" "spec tap.weight_err" $seen $caught]]
    set o "fault\texpected catcher\tseen\tcaught\n"
    foreach x $rows { append o "[join $x \t]\n" }
    util::spit [dir faults.tsv] $o
    # the top's planted layout faults (mis-sized device, short, open, spacing cut), when drawn
    if {[top_drawn]} {
        need_top
        foreach x [::filter::top::faults $opts] {
            lassign $x name exp seen caught
            lappend rows [list "top: $name" $exp $seen $caught]
        }
    } else {
        util::progress filter faults "the top is not drawn (oddtap layout filter): its layout faults skipped"
    }
    return $rows
}

# ---------------------------------------------------------------- hand figures, notes
proc ::filter::blk::hand_figure {id c t} {
    set r [filter::size]
    switch $id {
        tap.null_depth - tap.mc_null_depth { return [format %.1f [dict get $r depth_rot]] }
        tap.weight_err - tap.weight_rand { return [format %.2f [dict get $r budget]] }
        default { return - }
    }
}

proc ::filter::blk::check_notes {} {
    set o {}
    foreach src {schematic pex} {
        set f [dir simtimes_$src.tsv]
        if {![file exists $f]} continue
        set tot 0.0; set n 0
        foreach l [lrange [split [string trim [util::slurp $f]] \n] 1 end] {
            lassign [split $l \t] - - s
            if {[string is double -strict $s]} { set tot [expr {$tot + $s}]; incr n }
        }
        lappend o "$src: $n decks, [format %.0f $tot] s of ngspice wall time in all (the last run of each deck)"
    }
    lappend o "the extracted figures use each block's extraction; the wiring between the blocks (the top's, build/filter/top/pex) is not in the benches yet"
    return $o
}
