# Charge amplifier: the tool's verbs for this block (size, schematic, sim, layout, drc, lvs, pex,
# views, faults, datasheet).  Everything is written under build/chargeamp/; every measured figure
# is recorded in build/chargeamp/results.tsv against spec/table.tsv.
#
# Ports (the filter connects them; docs/hand-analysis.md sec. 4):
#   sum   summing node: the MDAC tap capacitors' top plates (input of the amplifier)
#   out   output: the feedback capacitor's output plate; vref in the reset phase,
#         vref - Q/C_f at the end of the amplify phase
#   vcm   input common-mode reference, 0.85 V (a gate and the T-switch clamp: no DC current)
#   vref  output reset reference, 0.6 V (charges C_f in the reset phase: at most
#         C_f V_o,pk f_s on average)
#   rst   reset (phase 1, early edge): S1 closes vo onto sum (autozero)
#   az    phase 1: S2 holds out at vref (offset stored on C_f)
#   amp   phase 2: S3 joins out to vo (charge transfer)
#   vdd, vss  1.2 V supply and ground; the bias is generated inside (constant-gm reference)
package require oddtap::util
package require oddtap::spec
package require oddtap::spice
package require oddtap::xschem
package require oddtap::magic
package require oddtap::signoff
source [file join [file dirname [info script]] size.tcl]
source [file join [file dirname [info script]] bench.tcl]

namespace eval ::chargeamp::blk {
    variable ports {{sum inout} {out out} {vcm in} {vref in} {rst in} {az in} {amp in} {vdd inout} {vss inout}}
    variable rates {1 2 3 4 6 8}
}

proc ::chargeamp::blk::dir {args} { return [util::build chargeamp {*}$args] }

# ---------------------------------------------------------------- size
proc ::chargeamp::blk::size {opts} {
    set r [chargeamp::size {} [dict get $opts jobs]]
    foreach f [glob -nocomplain -directory [dir] *] {
        if {[file tail $f] ni {cace}} { file delete -force $f }
    }
    util::spit [dir sizes.tcl] "[list set sizes [dict get $r sizes]]\n[list set hand [dict get $r hand]]\n[list set p [dict get $r p]]\n"
    set rep [sizing::report chargeamp $r]
    util::spit [dir size.txt] $rep
    puts -nonewline $rep
    return $r
}

proc ::chargeamp::blk::sizes {{what sizes}} {
    set f [dir sizes.tcl]
    if {![file exists $f]} { size [dict create jobs 0] }
    set sizes {}; set hand {}; set p {}
    source $f
    return [set $what]
}

# ---------------------------------------------------------------- schematic
# The device list: {symbol name attributes pins}.  over: sizes to replace (fault copies).
proc ::chargeamp::blk::devices {{over {}}} {
    set s [dict merge [sizes] $over]
    set p [sizes p]
    set n {apply {{name w l nf d g s b} {
        list sky130_fd_pr/nfet_01v8_lvt.sym $name "W=$w L=$l nf=$nf mult=1 model=nfet_01v8_lvt spiceprefix=X" [list D $d G $g S $s B $b]}}}
    set pf {apply {{name w l nf d g s b} {
        list sky130_fd_pr/pfet_01v8_lvt.sym $name "W=$w L=$l nf=$nf mult=1 model=pfet_01v8_lvt spiceprefix=X" [list D $d G $g S $s B $b]}}}
    set nat {apply {{name w l d g s} {
        list sky130_fd_pr/nfet_03v3_nvt.sym $name "W=$w L=$l nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X" [list D $d G $g S $s B vss]}}}
    set res {apply {{name l a b} {
        list sky130_fd_pr/res_xhigh_po_0p35.sym $name "L=$l mult=1 model=res_xhigh_po_0p35 spiceprefix=X" [list P $a M $b B vss]}}}
    set cap {apply {{name w mf a b} {
        list sky130_fd_pr/cap_mim_m3_1.sym $name "W=$w L=$w MF=$mf model=cap_mim_m3_1 spiceprefix=X" [list c0 $a c1 $b]}}}
    set wu [dict get $p wu]; set lu [dict get $p lu]; set K [dict get $p K]
    set n5 [dict get $s n5]; set n7 [dict get $s n7]
    # fingers no wider than the widest finger of the gain devices (the row height)
    set nfr {apply {{w} {expr {max(1, int(ceil($w/5.25 - 1e-9)))}}}}
    set ls [dict get $p ls]; set ln [dict get $p lnat]
    return [list \
        [{*}$n MRA $wu $lu 1 nbias nbias vss vss] \
        [{*}$n MRB [expr {$K*$wu}] $lu [{*}$nfr [expr {$K*$wu}]] pbias nbias rs vss] \
        [{*}$res RB [dict get $s lrb] rs vss] \
        [{*}$pf MRC 2 1 1 pbias pbias vdd vdd] \
        [{*}$pf MRD 2 1 1 nbias pbias vdd vdd] \
        [{*}$n MS1 0.42 0.5 1 pbias st nbias vss] \
        [{*}$n MS2 4 0.5 1 st nbias vss vss] \
        [{*}$pf MS3 0.42 20 1 st vss vdd vdd] \
        [{*}$n M1 [dict get $p w1] [dict get $p l1] 1 d1 sum tail vss] \
        [{*}$n M2 [dict get $p w1] [dict get $p l1] 1 x vcm tail vss] \
        [{*}$pf M3 [dict get $s w4] [dict get $p l4] [dict get $s nf4] d1 d1 vdd vdd] \
        [{*}$pf M4 [dict get $s w4] [dict get $p l4] [dict get $s nf4] x d1 vdd vdd] \
        [{*}$n M5 [expr {$n5*$wu}] $lu [{*}$nfr [expr {$n5*$wu}]] tail nbias vss vss] \
        [{*}$pf M6 [dict get $s w6] [dict get $p l6] [dict get $s nf6] vo x vdd vdd] \
        [{*}$n M7 [expr {$n7*$wu}] $lu [{*}$nfr [expr {$n7*$wu}]] vo nbias vss vss] \
        [{*}$cap CC [dict get $s ac] 1 z vo] \
        [{*}$res RZ [dict get $s lrz] x z] \
        [{*}$pf S1A [dict get $s ws1a] $ls [{*}$nfr [dict get $s ws1a]] mid rstb vo vdd] \
        [{*}$pf S1B [dict get $s ws1b] $ls [{*}$nfr [dict get $s ws1b]] sum rstb mid vdd] \
        [{*}$pf S1C 0.42 $ls 1 mid rst vcm vdd] \
        [{*}$pf S1D [dict get $s ws1d] $ls [{*}$nfr [dict get $s ws1d]] sum rst sum vdd] \
        [{*}$nat S2 [dict get $s ws2] $ln out az vref] \
        [{*}$nat S3N [dict get $s ws3] $ln vo amp out] \
        [{*}$pf S3P [dict get $s ws3p] $ls [{*}$nfr [dict get $s ws3p]] vo ampb out vdd] \
        [{*}$cap CF [dict get $s af] [dict get $s nf] sum out] \
        [{*}$n I1N 0.42 0.15 1 rstb rst vss vss] \
        [{*}$pf I1P 0.84 $ls 1 rstb rst vdd vdd] \
        [{*}$n I2N 0.42 0.15 1 ampb amp vss vss] \
        [{*}$pf I2P 0.84 $ls 1 ampb amp vdd vdd]]
}

# Write the schematic + symbol and netlist it (simulation and LVS forms).  Returns dict sim lvs.
proc ::chargeamp::blk::schematic {{over {}} {tag ""}} {
    variable ports
    set d [dir xschem$tag]
    file mkdir $d
    xschem::sch [file join $d chargeamp.sch] $ports [devices $over]
    xschem::sym [file join $d chargeamp.sym] $ports
    util::progress chargeamp "schematic$tag" "netlisting"
    set sim [xschem::netlist [file join $d chargeamp.sch] [dir netlist$tag] chargeamp 0]
    set lvs [xschem::netlist [file join $d chargeamp.sch] [dir netlist$tag] chargeamp_lvs 1]
    return [dict create sim $sim lvs $lvs]
}

proc ::chargeamp::blk::netlist {source} {
    switch $source {
        schematic {
            set f [dir netlist chargeamp.spice]
            if {![file exists $f]} { schematic }
            return $f
        }
        pex {
            set f [dir pex chargeamp_pex.spice]
            if {![file exists $f]} { pex {} }
            return $f
        }
        default { util::fail "chargeamp: benches run on 'schematic' or 'pex' netlists, not '$source'" }
    }
}

# ---------------------------------------------------------------- benches
proc ::chargeamp::blk::bench_params {{over {}}} {
    set s [sizes]; set p [sizes p]
    set fs [dict get $p fs]
    return [dict merge [dict create vdd [dict get $p vdd] vcm [dict get $p vcm] vref [dict get $p vref] \
        vpk [expr {[dict get $p vfs]/2.0}] vopk [dict get $s vopk] taps [dict get $p taps] \
        nu [expr {(1 << [dict get $p bits]) - 1}] cu [dict get $s cu] cp [dict get $s cp] \
        cnext [dict get $p c_next] fs $fs T [expr {1.0/$fs}] ncyc 4 text 1e-6 \
        tn [dict get $p t_nov] te [dict get $p t_early] vos 10e-3 div 2000] $over]
}

# The points of the table for a netlist source (optionally narrowed by --corner/--temp).
proc ::chargeamp::blk::points {opts {source schematic}} {
    set pts {}
    foreach pt [spec::points [spec::row amp.settle_err]] {
        lassign $pt c t s
        if {$s ne $source} continue
        if {[dict exists $opts corner] && [dict get $opts corner] ne $c} continue
        if {[dict exists $opts temp] && [dict get $opts temp] != $t} continue
        lappend pts [list $c $t]
    }
    if {![llength $pts] && ([dict exists $opts corner] || [dict exists $opts temp])} {
        # a point the table does not hold for this source: run it as asked
        set c [expr {[dict exists $opts corner] ? [dict get $opts corner] : "tt"}]
        set t [expr {[dict exists $opts temp] ? [dict get $opts temp] : 27}]
        lappend pts [list $c $t]
    }
    return $pts
}

proc ::chargeamp::blk::sim_options {} { return ".option gmin=1e-15" }

proc ::chargeamp::blk::sim {opts} {
    variable rates
    set source [dict get $opts source]
    set dut [netlist $source]
    set brk [cabench::break_netlist $dut chargeamp [dir sim_$source brk.spice]]
    set short [dict get $opts short]
    set rs [expr {$short ? {1} : $rates}]
    set whole [expr {![dict exists $opts corner] && ![dict exists $opts temp]}]
    # one deck per corner and bench, looping over the temperatures inside (the model library
    # takes five seconds to load; ngspice changes the temperature in place)
    set bycorner [dict create]
    foreach pt [points $opts $source] { dict lappend bycorner [lindex $pt 0] [lindex $pt 1] }
    set jobs {}
    dict for {c ts} $bycorner {
        set d [dir sim_$source $c]
        foreach r $rs {
            set b [bench_params [dict create T [expr {1e-6/$r}] temps $ts ncyc [expr {$short ? 2 : 4}] \
                text [expr {$short ? 0.5e-6 : 1e-6}] div [expr {$short ? 1000 : 2000}] wave [expr {$r == 1}]]]
            lappend jobs [dict create deck [spice::deck $d tran_$r $c [lindex $ts 0] [cabench::tran $dut chargeamp $b]] \
                block chargeamp label "settling $source $c [join $ts /] C $r MS/s" kind tran rate $r corner $c temps $ts]
        }
        set b [bench_params [dict create temps $ts wave 1]]
        lappend jobs [dict create deck [spice::deck $d ac $c [lindex $ts 0] [cabench::ac $dut $brk chargeamp $b]] \
            block chargeamp label "ac, noise $source $c [join $ts /] C" kind ac corner $c temps $ts]
    }
    if {$source eq "schematic" && $whole} {
        lappend jobs {*}[cds_jobs $dut] {*}[mc_jobs $dut $short]
    }
    set res [spice::run $jobs [dict get $opts jobs]]
    record_points $res $source
    if {$source eq "schematic" && $whole} { record_cds $res; record_mc $res }
    if {$source eq "pex"} { pex_verdict }
}

# The figures of temperature index k of a multi-temperature deck (NAME_kK -> NAME).
proc ::chargeamp::blk::figs_at {f k} {
    set o [dict create]
    dict for {n v} $f { if {[regexp "^(.*)_k$k\$" $n -> b]} { dict set o $b $v } }
    return $o
}

# Figures of every point from its jobs.
proc ::chargeamp::blk::record_points {res source} {
    set s [sizes]
    set lim [spec::limit amp.settle_err]
    set by [dict create]
    foreach j $res {
        if {[dict get $j kind] ni {tran ac}} continue
        if {[dict get $j rc] != 0} { util::progress chargeamp "sim" "[dict get $j label]: ngspice reported an error (figures it did print are kept), see [file rootname [dict get $j deck]].log" }
        set k 0
        foreach t [dict get $j temps] {
            dict lappend by [list [dict get $j corner] $t] [dict merge $j [dict create figures [figs_at [dict get $j figures] $k]]]
            incr k
        }
    }
    set rep ""
    dict for {key js} $by {
        lassign $key c t
        set errs [dict create]; set f1 {}; set ac {}
        foreach j $js {
            set f [dict get $j figures]
            switch [dict get $j kind] {
                tran {
                    set e NA
                    if {[all_num $f {anom aext bnom bext}]} {
                        set e [expr {100.0*max(abs([dict get $f anom] - [dict get $f aext]), abs([dict get $f bnom] - [dict get $f bext]))/[dict get $s vopk]}]
                    }
                    dict set errs [dict get $j rate] $e
                    if {[dict get $j rate] == 1} { set f1 $f }
                }
                ac { set ac $f }
            }
        }
        set e1 [expr {[dict exists $errs 1] ? [dict get $errs 1] : "NA"}]
        spec::record chargeamp amp.settle_err $c $t $source [fmtnum $e1 4]
        spec::record chargeamp amp.rate $c $t $source [rate_of $errs $lim]
        set ia [expr {[all_num $f1 ia] ? [format %.4g [expr {[dict get $f1 ia]*1e6}]] : "NA"}]
        spec::record chargeamp amp.supply_current $c $t $source $ia
        set sl [expr {[all_num $f1 slew] && [dict get $f1 slew] > 0 ? [format %.4g [expr {[dict get $f1 slew]*1e-6}]] : "NA"}]
        spec::record chargeamp amp.slew $c $t $source $sl
        if {[all_num $ac {a0_hi a0_lo}]} { dict set ac a0_edge [expr {min([dict get $ac a0_hi], [dict get $ac a0_lo])}] }
        foreach {k ph} {pm2 ph2 pm1 ph1} {
            if {[all_num $ac $ph] && [dict get $ac $ph] > -900} { dict set ac $k [expr {180 + [dict get $ac $ph]}] }
        }
        foreach k {gbw fc2 fc1} { if {[all_num $ac $k] && [dict get $ac $k] <= 0} { dict unset ac $k } }
        foreach {id k sc} {amp.dc_gain a0 1 amp.gain_edge a0_edge 1 amp.gbw gbw 1e-6 amp.pm pm2 1 amp.pm_reset pm1 1} {
            spec::record chargeamp $id $c $t $source [expr {[all_num $ac $k] ? [format %.4g [expr {[dict get $ac $k]*$sc}]] : "NA"}]
        }
        set vn NA
        if {[all_num $ac {vn1 vn2}]} {
            set vn [format %.4g [expr {1e3*sqrt(pow([dict get $ac vn2], 2) + pow([dict get $ac vn1]/[dict get $s beta], 2))}]]
        }
        spec::record chargeamp amp.noise $c $t $source $vn
        append rep "$source $c ${t}C: settling error [join [lmap {r e} $errs {format "%s MS/s %s %%" $r [fmtnum $e 3]}] {, }]; current $ia uA; slew $sl V/us; ac {$ac}\n"
    }
    util::spit [dir sim_$source.txt] $rep
}

proc ::chargeamp::blk::all_num {d keys} {
    foreach k $keys { if {![dict exists $d $k] || ![string is double -strict [dict get $d $k]]} { return 0 } }
    return 1
}
proc ::chargeamp::blk::fmtnum {x {n 4}} { return [expr {[string is double -strict $x] ? [format %.${n}g $x] : "NA"}] }

# The highest sample rate at which the settling error meets its limit: log-linear between the
# last passing and the first failing rate; ">=R" when the highest rate run passes.
proc ::chargeamp::blk::rate_of {errs lim} {
    set rs [lsort -real [dict keys $errs]]
    set last ""
    foreach r $rs {
        set e [dict get $errs $r]
        if {![string is double -strict $e]} { return [expr {$last eq "" ? "NA" : $last}] }
        if {$e > $lim} {
            if {$last eq ""} { return [format %.3g [expr {$r*0.5}]] }
            set e0 [dict get $errs $last]
            set x [expr {$last + ($r - $last)*(log($lim) - log(max($e0, 1e-9)))/(log($e) - log(max($e0, 1e-9)))}]
            return [format %.3g [expr {min(max($x, $last), $r)}]]
        }
        set last $r
    }
    return ">=$last"
}

# CDS: planted input offset with and without CDS at the corners and temperatures of the CDS rows
# (issue 10: the amplifier's benches at -40, 27 and 85 C, CDS among them); one deck per corner,
# the temperatures in it (the model library loads once), in the short form as in the full.
proc ::chargeamp::blk::cds_jobs {dut} {
    set r [spec::row amp.cds_offset]
    set ts [split [dict get $r temps] ,]
    set jobs {}
    foreach c [split [dict get $r corners] ,] {
        set d [spice::deck [dir sim_cds $c] cds $c [lindex $ts 0] [cabench::cds $dut chargeamp [bench_params [dict create temps $ts]]]]
        lappend jobs [dict create deck $d block chargeamp label "cds on and off $c [join $ts /] C" kind cds corner $c temps $ts]
    }
    return $jobs
}

proc ::chargeamp::blk::record_cds {res} {
    set rep ""
    set vos [expr {[dict get [bench_params] vos]*1e3}]
    foreach j $res {
        if {[dict get $j kind] ne "cds"} continue
        set c [dict get $j corner]
        set k 0
        foreach t [dict get $j temps] {
            set f [figs_at [dict get $j figures] $k]
            incr k
            foreach id {amp.cds_offset amp.nocds_offset} n {dv1 dv0} a {va vc} {
                set dv [expr {[dict get $j rc] == 0 && [all_num $f $n] ? [format %.4g [expr {abs([dict get $f $n])*1e3}]] : "NA"}]
                spec::record chargeamp $id $c $t schematic $dv
                append rep "$c ${t}C [expr {$n eq "dv1" ? "CDS on " : "CDS off"}]: output change for a planted $vos mV input offset $dv mV (output without it [fmtnum [expr {[dict exists $f $a] ? [dict get $f $a] : "NA"}] 5] V)\n"
            }
        }
        if {[dict get $j rc] != 0} { util::progress chargeamp "sim FAILED" [dict get $j label] "see [file rootname [dict get $j deck]].log" }
    }
    util::spit [dir cds.txt] $rep
}

# Monte Carlo of the offset: raw input offset and the residual output offset after CDS.
proc ::chargeamp::blk::mc_jobs {dut short} {
    set r [spec::row amp.offset_mc]
    set n [expr {$short ? 8 : 30}]
    set jobs {}
    foreach c [split [dict get $r corners] ,] {
        foreach t [split [dict get $r temps] ,] {
            set b [mc_body $dut]
            for {set k 1} {$k <= $n} {incr k} {
                set d [spice::deck [dir sim_mc ${c}_$t seed$k] mc $c $t $b mc 1 seed $k]
                lappend jobs [dict create deck $d block chargeamp label "monte carlo offset $c ${t}C seed $k" kind mc seed $k corner $c temp $t]
            }
        }
    }
    return $jobs
}
proc ::chargeamp::blk::mc_body {dut} { return [cabench::mc $dut chargeamp [bench_params]] }

proc ::chargeamp::blk::record_mc {res} {
    set by [dict create]
    set o "corner\ttemp\tseed\traw_input_offset_mV\tresidual_output_offset_mV\n"
    foreach j $res {
        if {[dict get $j kind] ne "mc"} continue
        set f [dict get $j figures]
        set ok [expr {[dict get $j rc] == 0 && [all_num $f {raw res}]}]
        set raw [expr {$ok ? [dict get $f raw]*1e3 : "NA"}]
        set rr [expr {$ok ? [dict get $f res]*1e3 : "NA"}]
        dict lappend by [list [dict get $j corner] [dict get $j temp]] [list $raw $rr]
        append o "[dict get $j corner]\t[dict get $j temp]\t[dict get $j seed]\t[fmtnum $raw]\t[fmtnum $rr]\n"
    }
    util::spit [dir mc.tsv] $o
    set summ ""
    dict for {key runs} $by {
        lassign $key c t
        set raws {}; set rrs {}; set bad 0
        foreach x $runs {
            lassign $x a b
            if {$a eq "NA"} { incr bad; continue }
            lappend raws $a; lappend rrs $b
        }
        set n [llength $raws]
        if {$bad || $n < 2} {
            spec::record chargeamp amp.offset_raw $c $t schematic NA
            spec::record chargeamp amp.offset_mc $c $t schematic NA
            continue
        }
        set m [expr {[tcl::mathop::+ {*}$raws]/$n}]
        set sd [expr {sqrt([tcl::mathop::+ {*}[lmap x $raws {expr {($x-$m)*($x-$m)}}]]/($n-1))}]
        set rm [expr {[tcl::mathop::+ {*}$rrs]/$n}]
        set rsd [expr {sqrt([tcl::mathop::+ {*}[lmap x $rrs {expr {($x-$rm)*($x-$rm)}}]]/($n-1))}]
        # the residual's worst case at 3 sigma (a sample count of 10..30 says little by itself)
        set r3 [expr {abs($rm) + 3*$rsd}]
        spec::record chargeamp amp.offset_raw $c $t schematic [format %.4g $sd]
        spec::record chargeamp amp.offset_mc $c $t schematic [format %.4g $r3]
        append summ [format "%s %s C: %d runs; raw input offset mean %.3f mV sigma %.3f mV; residual output offset after CDS mean %.4f mV sigma %.4f mV, |mean| + 3 sigma %.4f mV\n" $c $t $n $m $sd $rm $rsd $r3]
    }
    util::spit [dir mc_summary.txt] $summ
}

# lay.pex: every pex-source row of the block measured and passing.
proc ::chargeamp::blk::pex_verdict {} {
    set ok 1; set any 0
    foreach r [spec::results chargeamp] {
        if {[dict get $r source] ne "pex"} continue
        incr any
        if {[dict get $r pass] ni {1 info}} { set ok 0 }
    }
    spec::record chargeamp lay.pex - - pex [expr {$any && $ok ? "pass" : "fail"}]
}

# ---------------------------------------------------------------- layout
# The device list for the generator: {name type W L nf d g s}, and the capacitors.
proc ::chargeamp::blk::geom_params {{over {}}} {
    set s [dict merge [sizes] $over]
    set devs {}
    foreach d [devices $over] {
        lassign $d sym name attrs pins
        array unset a; array set a {W 0 L 0 nf 1}
        foreach kv $attrs { if {[regexp {^(\w+)=(.*)$} $kv -> k v]} { set a($k) $v } }
        switch -glob $sym {
            *nfet_01v8_lvt* { set t n }
            *pfet_01v8_lvt* { set t p }
            *nfet_03v3_nvt* { set t nat }
            *res_xhigh*     { set t res }
            default continue
        }
        if {$t eq "res"} {
            lappend devs [list $name res 0 $a(L) 1 [dict get $pins P] - [dict get $pins M]]
        } else {
            lappend devs [list $name $t $a(W) $a(L) $a(nf) [dict get $pins D] [dict get $pins G] [dict get $pins S]]
        }
    }
    # row order: resistors and natives at the ends of the n row
    set order {RB MRA MRB MS1 MS2 M5 M1 M2 M7 I1N I2N RZ S2 S3N MRC MRD MS3 M3 M4 M6 S1A S1B S1C S1D S3P I1P I2P}
    set sorted {}
    foreach n $order { foreach d $devs { if {[lindex $d 0] eq $n} { lappend sorted $d } } }
    if {[llength $sorted] != [llength $devs]} { util::fail "chargeamp layout: device list and row order differ" }
    return [dict create devs $sorted cf_w [dict get $s af] cf_n [dict get $s nf] cc_w [dict get $s ac] \
        capnets {sum out z vo} cf_top sum cf_bot out cc_top z cc_bot vo]
}

proc ::chargeamp::blk::layout {opts} {
    set d [dir layout]
    file delete -force $d
    set p [geom_params]
    util::progress chargeamp "layout" "drawing the block"
    set body "set g \[ca::draw [list $p]\]\nputs \"RESULT bbox \[dict get \$g bbox\]\"\n"
    append body "puts \"RESULT cf \[dict get \$g capx\] \[dict get \$g cy0\] \[dict get \$g cfw\]\"\n"
    append body "save chargeamp\nodt::write_gds chargeamp gds\nodt::write_lef chargeamp lef\n"
    set r [magicflow::run chargeamp $d $body]
    lassign [dict get $r results bbox] x0 y0 x1 y1
    set area [expr {($x1 - $x0)*($y1 - $y0)}]
    set s [sizes]
    set cfa [expr {[dict get $s nf]*pow([dict get $s af] + [sizing::rule capm.2a], 2)}]
    util::spit [dir layout area.txt] [format "block %.2f x %.2f um = %.0f um2 inside its guard rings and capacitors (hand estimate %.0f um2: C_f, C_c and their spacing, transistors stacked under them); feedback capacitor %d x %.2f um MIM = %.0f um2 with capm.2a spacing\n" \
        [expr {$x1-$x0}] [expr {$y1-$y0}] $area [hand_area] [dict get $s nf] [dict get $s af] $cfa]
    spec::record chargeamp amp.area - - layout [format %.0f $area]
    spec::record chargeamp amp.cf_area - - layout [format %.0f $cfa]
    util::progress chargeamp "layout" "area [format %.0f $area] um2"
    return $area
}

# Hand estimate of the block area: the capacitors and the gaps of the top-plate islands (the
# transistors sit under them).
proc ::chargeamp::blk::hand_area {} {
    set s [sizes]
    set sp [sizing::rule capm.2a]
    set w [expr {[dict get $s nf]*([dict get $s af] + 1.3) + 2*1.34 + 1.6 + [dict get $s ac] + 1.4}]
    set h [expr {[dict get $s af] + 0.4}]
    return [expr {$w*$h}]
}

proc ::chargeamp::blk::need_layout {} {
    if {![file exists [dir layout chargeamp.mag]]} { layout {} }
}

# ---------------------------------------------------------------- DRC, guard ring
proc ::chargeamp::blk::drc {opts} {
    need_layout
    set res [signoff::drc chargeamp [dir layout] chargeamp]
    spec::record chargeamp lay.drc - - layout [dict get $res total]
    guard_ring
    return $res
}

proc ::chargeamp::blk::guard_ring {} {
    source [file join [util::root] lib signoff rules.tcl]
    set g [signoff::rules::guard_ring [dir layout] chargeamp vss vdd]
    set txt "guard ring check (lib/signoff/rules.tcl) on chargeamp: [expr {[dict get $g pass] ? "pass" : "FAIL"}]; [dict get $g nfets] nfets in the p-tap ring on vss, [dict get $g pfets] pfets in the n-tap ring on vdd\n"
    foreach r [dict get $g reasons] { append txt "  $r\n" }
    util::spit [dir layout guard_ring.txt] $txt
    puts -nonewline $txt
    spec::record chargeamp lay.guard_ring - - layout [expr {[dict get $g pass] ? "pass" : "fail"}]
    return $g
}

# ---------------------------------------------------------------- LVS
proc ::chargeamp::blk::lvs {opts} {
    need_layout
    set nl [schematic]
    set res [signoff::lvs chargeamp [dir layout] [list [list chargeamp [dict get $nl lvs] chargeamp]]]
    spec::record chargeamp lay.lvs - - layout [expr {[dict get $res clean] ? "clean" : "not-clean"}]
    return $res
}

# ---------------------------------------------------------------- PEX
proc ::chargeamp::blk::pex {opts} {
    need_layout
    # parallel fingers merged into one device each (the parasitic capacitances are kept)
    return [signoff::pex chargeamp [dir layout] chargeamp [dir pex] 1]
}

# ---------------------------------------------------------------- views
# LEF from the layout; a behavioural Verilog model with real-valued analog ports: out follows vref
# while az is high and, on the rising edge of amp, becomes vref - Q/C_f (1 - 1/(beta A_0)), Q the
# charge the taps deliver (the real value on sum, in coulombs).
proc ::chargeamp::blk::verilog {path} {
    set s [sizes]; set h [sizes hand]
    set cf [dict get $s cf]
    set g [expr {1.0 - 1.0/([dict get $s beta]*pow(10, [dict get $h a0]/20.0))}]
    set o "// chargeamp: behavioural model of the CDS charge amplifier (oddtap-sizer, generated).\n"
    append o "// sum carries the charge Q (C) the taps deliver in the amplify phase; out in volts.\n"
    append o "`timescale 1ns/1ps\n"
    append o "module chargeamp (\n    input real sum, output real out, input real vcm, input real vref,\n"
    append o "    input wire rst, input wire az, input wire amp, inout wire vdd, inout wire vss);\n"
    append o "    parameter real CF = [format %.6g $cf];      // feedback capacitor (F)\n"
    append o "    parameter real GAIN = [format %.6f $g];   // 1 - 1/(beta A_0), hand analysis\n"
    append o "    real q;\n    initial q = 0.0;\n"
    append o "    always @(posedge amp) q = sum;\n"
    append o "    assign out = (az === 1'b1) ? vref : vref - GAIN*q/CF;\nendmodule\n"
    util::spit $path $o
    return $path
}

proc ::chargeamp::blk::views {opts} {
    need_layout
    set v [verilog [dir views chargeamp.v]]
    set nl [schematic]
    set res [signoff::views chargeamp [dir layout] chargeamp [dict get $nl lvs] $v [dir views]]
    # vectors: reset, then a charge of half the full scale, amplify; out must be vref - Q/C_f
    set s [sizes]; set p [sizes p]
    set q [expr {0.5*[dict get $s cin]*[dict get $p vfs]/2.0}]
    set want [expr {[dict get $p vref] - $q/[dict get $s cf]}]
    set tb [dir views tb_chargeamp.v]
    set t "`timescale 1ns/1ps\nmodule tb;\n  real q = 0.0, vcm = [dict get $p vcm], vref = [dict get $p vref];\n  wire real out;\n"
    append t "  reg rst = 1, az = 1, amp = 0;\n  wire vdd, vss;\n"
    append t "  chargeamp dut(.sum(q), .out(out), .vcm(vcm), .vref(vref), .rst(rst), .az(az), .amp(amp), .vdd(vdd), .vss(vss));\n"
    append t "  initial begin\n    #10 if (out != vref) begin \$display(\"VECTORS FAILED reset %f\", out); \$finish; end\n"
    append t "    rst = 0; #5 az = 0; q = [format %.6g $q]; #10 amp = 1; #100\n"
    append t "    if (out > [format %.6f [expr {$want - 0.01}]] && out < [format %.6f [expr {$want + 0.01}]]) \$display(\"VECTORS OK %f\", out); else \$display(\"VECTORS FAILED %f\", out);\n"
    append t "    \$finish;\n  end\nendmodule\n"
    util::spit $tb $t
    set vvp [dir views tb_chargeamp.vvp]
    lassign [util::run [list iverilog -g2012 -o $vvp $v $tb]] c1 l1
    lassign [expr {$c1 == 0 ? [util::run [list vvp -n $vvp]] : [list 1 $l1]}] c2 l2
    set vok [expr {$c2 == 0 && [string match "*VECTORS OK*" $l2]}]
    dict append res report "verilog vectors (reset level, then out = vref - Q/C_f for half the full-scale charge): [expr {$vok ? "pass" : "FAIL: [string trim $l2]"}]\n"
    if {!$vok} { dict set res ok 0 }
    spec::record chargeamp views.lef_verilog - - layout [expr {[dict get $res ok] ? "present" : "missing"}]
    return $res
}

# ---------------------------------------------------------------- faults
# Generic layout faults, each caught by LVS or DRC: the input device M1 drawn 4x wide (key device
# mis-sized: an LVS property error), the out track cut next to its port (open), a met1 bar across
# the vcm..vref tracks (short), a met1 bar 0.10 um from the vss rail (spacing).
proc ::chargeamp::blk::faults {opts} {
    need_layout
    set nl [schematic]
    set p [geom_params]
    set body "ca::draw [list $p] chargeamp\n"
    foreach k {wide open short spacing} { append body "ca::fault $k f_$k [list $p]\n" }
    set rows [signoff::layout_faults chargeamp [dir faults] $body [list \
        [list chargeamp "good layout (control)" none] \
        [list f_wide "key device mis-sized in layout (input device M1 4x wide)" {LVS property}] \
        [list f_open "net opened in layout (out track cut at its port)" LVS] \
        [list f_short "nets shorted in layout (met1 across the vcm..vref tracks)" LVS] \
        [list f_spacing "spacing cut (met1 at 0.10 um from the vss rail)" DRC]] [dict get $nl lvs] chargeamp]
    set o "fault\texpected catcher\tseen\tcaught\n"
    foreach r $rows { append o [join $r \t]\n }
    util::spit [dir faults.tsv] $o
    return $rows
}

# ---------------------------------------------------------------- datasheet (blocks/chargeamp/sheet.tcl)
# Hand figure of a row (the same at every corner: the hand analysis is at tt, 27 C).
proc ::chargeamp::blk::hand_figure {id} {
    set h [sizes hand]; set s [sizes]; set p [sizes p]
    set pi [expr {acos(-1)}]
    # settling error of the hand model: slewing, then linear at the phase-2 crossover f_c2s
    set tsl [expr {([dict get $p vcm] - [dict get $p vref] + [dict get $s vopk])/[dict get $h sr]}]
    switch $id {
        amp.settle_err {
            set e [expr {exp(-2*$pi*[dict get $h fc2s]*max(0, [dict get $s tph] - $tsl))}]
            return [format %.2g [expr {100*$e}]]
        }
        amp.rate {
            # the rate whose phase holds the slewing and N_tau time constants of f_c2s
            set t [expr {$tsl + [dict get $h ntau]/(2*$pi*[dict get $h fc2s])}]
            return [format %.3g [expr {1e-6/(2*($t + [dict get $p t_nov]))}]]
        }
        amp.supply_current { return [format %.3g [expr {[dict get $h itot]*1e6}]] }
        amp.slew           { return [format %.3g [expr {[dict get $h sr]*1e-6}]] }
        amp.dc_gain        { return [format %.3g [dict get $h a0]] }
        amp.gbw            { return "[format %.3g [expr {[dict get $h fu]*1e-6}]] (needed [format %.3g [expr {[dict get $h gbw]*1e-6}]])" }
        amp.pm             { return [format %.3g [dict get $h pm2]] }
        amp.pm_reset       { return [format %.3g [dict get $h pm1]] }
        amp.noise          { return [format %.3g [expr {[dict get $h vn]*1e3}]] }
        amp.cds_offset {
            # A16: V_os/(1 + beta A_0) + V_os W L C_ox/(2 C_f) of S1B
            set vos 10e-3
            set cox [expr {3.9*$sizing::eps0/4.1e-9}]
            set a [expr {pow(10, [dict get $h a0]/20.0)}]
            set r [expr {$vos/(1 + [dict get $s beta]*$a) + $vos*[dict get $s ws1b]*1e-6*[dict get $p ls]*1e-6*$cox/(2*[dict get $s cf])}]
            return [format %.2g [expr {$r*1e3}]]
        }
        amp.nocds_offset   { return 10 }
        amp.area           { return [format %.0f [hand_area]] }
        amp.cf_area        { return [format %.0f [dict get $h cf_area]] }
    }
    return "-"
}

# The CACE datasheet (settling and supply current); where CACE cannot run, the ngspice decks'
# figures stand and the datasheet says so.  Run by the datasheet verb (blocks/chargeamp/sheet.tcl,
# which builds docs/datasheets/chargeamp.md).
proc ::chargeamp::blk::cace_run {opts} {
    if {[info commands ::chargeamp::cace::run] eq ""} { source [file join [util::root] blocks chargeamp cace.tcl] }
    set o [dict create jobs [dict get $opts jobs]]
    if {[dict get $opts short]} { dict set o temps {27} }
    set r [::chargeamp::cace::run $o]
    if {[dict get $r ran] eq "cace"} {
        set txt "CACE [lindex [cace::available] 1] (parameter ca_settle: settling error and supply current at 1 MS/s; status [dict get $r status]) for the figures under 'CACE datasheet figures', and the ngspice decks of blocks/chargeamp/bench.tcl for every figure of the table"
        set o2 "result\tcondition\tvalue\n"
        dict for {res vals} [dict get $r figures] { foreach {k v} $vals { append o2 "$res\t$k\t$v\n" } }
        util::spit [dir cace_figures.tsv] $o2
    } else {
        set txt "ngspice decks (blocks/chargeamp/bench.tcl); CACE not used: [dict get $r reason]"
        file delete -force [dir cace_figures.tsv]
    }
    util::spit [dir cace ran.txt] $txt
    return $r
}
