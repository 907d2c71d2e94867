# Gain cell: the description its datasheet is built from (lib/datasheet; the hook is explained in
# lib/datasheet/README.md).  describe: text, pins, sizes, definitions, Monte Carlo, faults,
# layout; hand: the hand figure of a table row; data: the tables its plots are drawn from.
package require oddtap::util
package require oddtap::spec
package require oddtap::spice
package require oddtap::datasheet
if {[info commands ::gaincell::blk::sizes] eq ""} { source [file join [util::root] blocks gaincell block.tcl] }

namespace eval ::gaincell::sheet {}

proc ::gaincell::sheet::describe {} {
    set s [gaincell::blk::sizes]; set hand [gaincell::blk::sizes hand]; set p [gaincell::blk::sizes p]
    set T [spec::limit gc.retention]
    set o [dict create title "gaincell: 2T gain-cell eDRAM bit (sky130A, 1.2 V)"]
    dict set o what "The bit of the filter's tap-weight memory (8 x 8 tile, 72 bits with the sign bits). A write device MW (`pfet_01v8_hvt`, gate WWL) passes the write bitline WBL onto the storage node sn, the gate of the read device MR (`nfet_01v8_lvt`, drain RBL, source RWL). Nothing holds the node but its capacitance: the stored level leaks away and a refresh rewrites every row once per refresh period ([util::fmt $T 3] us). A read pulls RWL to 0 V; a stored 1 discharges the precharged RBL, a stored 0 leaves it near VDD; RBL is compared with a fixed reference at a fixed instant. No capacitor is added: the node is MR's gate and MW's junction ([util::fmt [expr {[dict get $hand tt 27 csn]*1e15}] 3] fF at tt, 27 C, by hand).\n\nSized by the hand analysis (docs/hand-analysis.md sec. 2, equations E1..E16); every figure below is the tool's output."
    set desc {wwl "write wordline: [dict get $s v_wwl_lo] V writes, [dict get $s v_wwl_hold] V holds"
              wbl "write bitline: the data (0 / 1.2 V) during a write"
              rwl "read wordline (MR's source): 0 V reads, [dict get $s v_rwl_hold] V holds"
              rbl "read bitline: precharged to [dict get $s v_rbl_pre] V, sensed [util::fmt [expr {[dict get $s t_sense]*1e9}] 3] ns after the RWL edge against [dict get $s v_ref] V"
              vdd "1.2 V: MW's n-well" vss "0 V: MR's p-substrate"}
    set pins {}
    foreach pd $gaincell::blk::ports {
        lassign $pd n dir
        lappend pins [list $n $dir [subst [dict get $desc $n]]]
    }
    dict set o pins $pins
    # hand figure -> chosen, with the equation that gives it
    set tmax [lindex [lsort -real [dict get $p temps]] end]
    set wc ""; set wt ""
    foreach c [dict get $p corners] {
        set h [dict get $hand $c $tmax]
        set v [expr {[dict get $h tret_kind] eq "bound" ? 1e9 : [dict get $h tret]}]
        if {$wt eq "" || $v < $wt} { set wc $c; set wt $v }
    }
    set hw [dict get $hand $wc $tmax]
    set area "-"
    foreach x [spec::results gaincell] { if {[dict get $x id] eq "gc.area"} { set area [dict get $x measured] } }
    dict set o sizes [list \
        [list "MW width" "E10 (minimum)" "[dict get $p ww] um (the least leakage for the node)" "[dict get $s ww] um" um] \
        [list "MW length" E10 "shortest with retention >= [dict get $p guard] x [util::fmt $T 3] us at $wc ${tmax} C and [format %.2f [dict get $p nsigma]] sigma of mismatch: [util::fmt [expr {$wt*1e6}] 3] us" "[dict get $s lw] um" um] \
        [list "MR width / length" "E6, E16 (minimum)" "[dict get $p wr] / [dict get $p lr] um" "[dict get $s wr] / [dict get $s lr] um" um] \
        [list "write wordline low level" "E3, E10" "least negative of -0.20 .. -0.60 V that meets E7 and E10" "[dict get $s v_wwl_lo] V" V] \
        [list "sense instant, reference" "E6c, E7" "worst read window over the five corners after one refresh period" "[util::fmt [expr {[dict get $s t_sense]*1e9}] 3] ns, [dict get $s v_ref] V" "ns, V"] \
        [list "storage capacitance" E1 "[util::fmt [expr {[dict get $hand tt 27 csn]*1e15}] 3] fF (tt, 27 C)" [expr {[dict get $s cadd_kind] eq "none" ? "none added" : "[dict get $s cadd_kind] [dict get $s cadd_size] um, [format %.2f [dict get $s cadd_fF]] fF"}] fF] \
        [list "cell area" E14 "[format %.3f [dict get $s area]] um2" "$area um2 (pitch in the 8x8 tile)" um2]]
    dict set o definitions "- **Retention** (gc.retention): the hold time after which the read margin 2 min(V_rbl(0) - V_ref, V_ref - V_rbl(1)) at the sense instant falls below the read-swing limit ([spec::limit gc.read_swing] mV), interpolated between reads. The hold is worst-case: the write bitline carries the opposite data for the whole hold, 16 cells share the read bitline and the neighbours of a 1 store 1. Every point runs twice, with the neighbours aged together with the cell and with the neighbours rewritten 25 ns before every read; the worse figure is recorded. `>=X` means the bench's horizon X ended first (full form: 100 refresh periods; short form: 2.5).
- **Read swing** (gc.read_swing): V_rbl(0) - V_rbl(1) at the sense instant after one refresh period of hold.
- **Read time** (gc.read_time): from the RWL edge (50 %) until the bitline of a 1 is half the swing limit below V_ref, after one refresh period.
- **Write time** (gc.write_time): from the WWL edge (50 %) until sn is within 10 % of its final level, for a 0 and a 1 (the larger).
- **Written 0 level** (gc.sn0_level): sn 10 ns after a 0 is written and WWL has returned (includes the wordline's coupling).
- **Oxide stress** (gc.oxide_stress): the largest gate-oxide voltage of either device over write, hold and read.
- **Monte Carlo** (gc.mc_fail, gc.fail_prob, gc.refresh_yield): process and mismatch (`*_mm` model sections), fixed seeds; failures are runs whose margin after one refresh period is below the swing limit. The yield rows fit a log-normal to the runs' retention (right-censored at the horizon), take sigma at its upper 95 % bound, and give the per-bit failure probability at the refresh period and the refresh period for 99.9 % yield of 72 bits.
- Conditions: VDD 1.2 V; corners tt, ss, ff, fs, sf (`libs.tech/combined/sky130.lib.spice`) at -40, 27 and 85 C (125 C reported, not held); 'extracted' is the C+R extraction of a 4 x 2 tile around the cell under test with extracted single cells for the other neighbours. Benches: blocks/gaincell/bench.tcl (ngspice; ideal drivers with 10 ohm, ideal precharge switch, 5 fF periphery per bitline)."
    dict set o mc [dict create tsv [util::build gaincell mc.tsv] group {kind corner temp} \
        cols [list [list margin_at_T_V "read margin after one refresh period" V >= [expr {[spec::limit gc.read_swing]*1e-3}] lin] \
                   [list retention_us "retention" us >= $T log "yield *"]] \
        notes [list [util::build gaincell yield.txt] [util::build gaincell mc_summary.txt]] \
        about "Fixed seeds, process and mismatch. 'count' runs hold one refresh period (row gc.mc_fail); 'yield' runs hold 100 refresh periods (short form: 40 runs) and feed the log-normal fit of rows gc.fail_prob and gc.refresh_yield."]
    dict set o faults [util::build gaincell faults.tsv]
    set about "Cell `gaincell` below (hand-painted in Magic, no kit cells). "
    foreach f [list [util::build gaincell layout area.txt]] { if {[file exists $f]} { append about "Drawn: [string trim [util::slurp $f]]. " } }
    append about "Hand area (E14): [format %.3f [dict get $s area]] um2 per bit."
    set sign {}
    foreach f [list [util::build gaincell layout drc report.txt] [util::build gaincell layout lvs report.txt]] {
        if {[file exists $f]} { lappend sign [string trim [util::slurp $f]] }
    }
    if {[llength $sign]} { append about "\n\nDRC (Magic drc(full), KLayout sky130A_mr.drc FEOL+BEOL) and LVS (netgen):\n\n```\n[join $sign \n]\n```" }
    dict set o layout [dict create gds [util::build gaincell layout gds gaincell.gds] cell gaincell about $about]
    return $o
}

proc ::gaincell::sheet::hand {id c t} {
    if {$id eq "gc.area"} { return [format %.3f [dict get [gaincell::blk::sizes] area]] }
    return [gaincell::blk::hand_figure $id $c $t]
}

# Storage node and read margin against hold time from the hold benches' logs of this build.
proc ::gaincell::sheet::hold_table {source path} {
    set vref [dict get [gaincell::blk::sizes] v_ref]
    set temps [split [dict get [spec::row gc.retention] temps] ,]
    set o "corner\ttemp\tneighbours\tt_us\tsn1\tsn0\tmargin\n"
    set n 0
    foreach c $util::corners { foreach t $temps { foreach nb {aged fresh} {
        set d [util::build gaincell sim ${source}_${c}_${t}_$nb]
        if {![file exists [file join $d hold.log]]} continue
        set f [gcbench::figures [util::slurp [file join $d hold.log]]]
        foreach r [dict get $f reads] {
            lassign $r tr sw sna snb
            set m [gcbench::margin $r $vref]
            if {$tr < 1e-7} continue
            append o "$c\t$t\t$nb\t[expr {$tr*1e6}]\t$snb\t$sna\t$m\n"
            incr n
        }
    } } }
    if {!$n} { return 0 }
    util::spit $path $o
    return 1
}

# The read after one refresh period of hold, as waveforms: one hold bench per point in its
# waveform form (blocks/gaincell/bench.tcl, wave=FILE), aged neighbours.
proc ::gaincell::sheet::wave_table {pts path jobs} {
    set s [gaincell::blk::sizes]
    set b [gaincell::blk::bench_params 0]
    set T [dict get $b period]
    dict set b hold $T; dict set b read_every $T; dict set b log_reads 0; dict set b fresh 0
    set cell [gaincell::blk::netlist schematic]
    set js {}
    foreach pt $pts {
        lassign $pt c t
        set d [util::build gaincell sheet wave_${c}_$t]
        file delete -force $d
        dict set b dir $d
        dict set b wave [file join $d rbl.txt]
        set deck [spice::deck $d wave $c $t [gcbench::body $cell $s $b] options [gaincell::blk::sim_options]]
        lappend js [dict create deck $deck block gaincell label "datasheet waveform $c ${t}C" corner $c temp $t file [file join $d rbl.txt] idx [llength $js]]
    }
    set o "point\tt_ns\trbl0\trbl1\trwl\tsn0\tsn1\n"
    set n 0
    set done [spice::run $js $jobs]
    # in the order of the points (the runner returns them as they finish)
    foreach j [lsort -command {apply {{a b} {expr {[dict get $a idx] - [dict get $b idx]}}}} $done] {
        set f [dict get $j figures]
        if {![dict exists $f wave_t0] || ![file exists [dict get $j file]]} {
            util::progress gaincell "datasheet" "no waveform from [dict get $j label]"
            continue
        }
        set t0 [dict get $f wave_t0]
        set lines [split [string trim [util::slurp [dict get $j file]]] \n]
        foreach l [lrange $lines 1 end] {
            lassign $l tt ra rb rw sa sb
            if {![string is double -strict $tt]} continue
            set x [expr {($tt - $t0)*1e9}]
            if {$x > [dict get $s t_sense]*1e9 + 2.5} continue
            append o "[dict get $j corner] [dict get $j temp]C\t[format %.4f $x]\t$ra\t$rb\t$rw\t$sa\t$sb\n"
            incr n
        }
    }
    if {!$n} { return 0 }
    util::spit $path $o
    return 1
}

proc ::gaincell::sheet::data {dir opts} {
    set short [expr {[dict exists $opts short] && [dict get $opts short]}]
    set jobs [expr {[dict exists $opts jobs] ? [dict get $opts jobs] : 0}]
    set s [gaincell::blk::sizes]
    set T [spec::limit gc.retention]
    set lim [expr {[spec::limit gc.read_swing]*1e-3}]
    set plots {}
    set vl [datasheet::ja [list [datasheet::jo x [datasheet::jn $T] label [datasheet::js "retention limit = refresh period ($T us)"]]]]
    foreach src {schematic pex} name {hold hold_pex} what {schematic extracted} {
        set tsv [file join $dir $name.tsv]
        if {![hold_table $src $tsv]} continue
        set spec [datasheet::jo kind [datasheet::js lines] out [datasheet::js [file join $dir $name.png]] data [datasheet::js $tsv] \
            x [datasheet::js t_us] xlabel [datasheet::js "hold time (us)"] xscale [datasheet::js log] facet [datasheet::js corner] \
            color [datasheet::js temp] style [datasheet::js neighbours] vlines $vl \
            labels [datasheet::jo temp [datasheet::js T] corner [datasheet::js corner]] \
            panels [datasheet::ja [list \
                [datasheet::jo cols [datasheet::ja [list [datasheet::js sn1]]] ylabel [datasheet::js "sn, stored 1 (V)"]] \
                [datasheet::jo cols [datasheet::ja [list [datasheet::js sn0]]] ylabel [datasheet::js "sn, stored 0 (V)"]] \
                [datasheet::jo cols [datasheet::ja [list [datasheet::js margin]]] ylabel [datasheet::js "read margin (V)"] \
                    hlines [datasheet::ja [list [datasheet::jo y [datasheet::jn $lim] label [datasheet::js "read-swing limit"]]]]]]] \
            title [datasheet::js "gaincell ($what): storage node and read margin against hold time"]]
        lappend plots [dict create file gaincell/$name.png title "Storage node and read margin against hold time ($what)" spec $spec \
            caption "Each read of the hold bench: the storage node of the cell holding 1 and 0 just before the read, and the read margin 2 min(V_rbl(0) - V_ref, V_ref - V_rbl(1)) at the sense instant; solid: neighbours aged with the cell, dashed: neighbours rewritten before each read. Retention is where the margin crosses the read-swing limit; the vertical line is the retention limit, which is the refresh period. [expr {$short ? "Short form: 2.5 refresh periods of hold." : "Full form: 100 refresh periods of hold."}]"]
    }
    set pts [expr {$short ? {{tt 27} {fs 85}} : {{tt 27} {tt 85} {ss 85} {ff 85} {fs 85} {sf 85} {ss -40}}}]
    set tsv [file join $dir rbl.tsv]
    if {[wave_table $pts $tsv $jobs]} {
        set spec [datasheet::jo kind [datasheet::js lines] out [datasheet::js [file join $dir rbl.png]] data [datasheet::js $tsv] \
            x [datasheet::js t_ns] xlabel [datasheet::js "time from the RWL edge (ns)"] facet [datasheet::js point] wrap 4 \
            labels [datasheet::jo point [datasheet::js ""] rbl0 [datasheet::js "RBL, stored 0"] rbl1 [datasheet::js "RBL, stored 1"] rwl [datasheet::js RWL]] \
            vlines [datasheet::ja [list [datasheet::jo x [datasheet::jn [expr {[dict get $s t_sense]*1e9}]] label [datasheet::js "sense instant"]]]] \
            panels [datasheet::ja [list [datasheet::jo cols [datasheet::ja [list [datasheet::js rbl0] [datasheet::js rbl1] [datasheet::js rwl]]] \
                ylabel [datasheet::js V] hlines [datasheet::ja [list [datasheet::jo y [datasheet::jn [dict get $s v_ref]] label [datasheet::js "V_ref"]]]]]]] \
            title [datasheet::js "gaincell: read bitlines after one refresh period of hold (schematic, aged neighbours)"]]
        lappend plots [dict create file gaincell/rbl.png title "Read-bitline waveforms" spec $spec \
            caption "The read after one refresh period ([util::fmt $T 3] us) of worst-case hold, 16 cells on each read bitline: RBL of the column whose cell holds 0 and of the one holding 1, and RWL. The bit is sensed at the sense instant against V_ref = [dict get $s v_ref] V. Points: [join [lmap p $pts {join $p { }}] {, }] C."]
    }
    return [dict create plots $plots]
}
