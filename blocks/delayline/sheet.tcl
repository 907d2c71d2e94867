# Delay line: the description its datasheet is built from (lib/datasheet; the hook is explained in
# lib/datasheet/README.md).  describe: text, pins, sizes, definitions, Monte Carlo, faults,
# layout; hand: the hand figure of a table row; data: the tables its plots are drawn from (the
# benches' logs of this build, the results) and the CACE run of the datasheet verb.
package require oddtap::util
package require oddtap::spec
package require oddtap::spice
package require oddtap::datasheet
if {[info commands ::delayline::blk::sizes] eq ""} { source [file join [util::root] blocks delayline block.tcl] }

namespace eval ::delayline::sheet {}

proc ::delayline::sheet::describe {} {
    set s [delayline::blk::sizes]; set h [delayline::blk::sizes hand]; set p [delayline::blk::sizes p]
    set ib [util::fmt [expr {[dict get $s ib]*1e6}] 3]
    set T [expr {1.0/[dict get $p fs]}]
    set o [dict create title "delayline: 8-tap analog delay line, rotating bank of held samples (sky130A, 1.2 V)"]
    dict set o what "The filter's delay line: a rotating bank of eight slots. In sample period n slot n mod 8 tracks the input and holds it; the sample then stays in its slot for eight periods and the tap weights rotate instead (the MDAC on tap k applies w_((n-k) mod 8)), so no sample is ever copied. A slot is a sampling switch (`nfet_01v8_lvt`), a hold capacitor (`cap_mim_m3_1`, h on the top plate) and a source follower (native `nfet_03v3_nvt`, sink `nfet_01v8` mirrored from `ibias`) that drives its tap's MDAC. The slots hang on an internal bus that an input switch joins to `vin` only while a slot samples (a pfet shunt holds the bus at vdd otherwise), so a held sample does not see the input move.\n\nSized by the hand analysis (docs/hand-analysis.md sec. 7, equations D0..D12); every figure below is the tool's output."
    set pins [list [list vin in "input, [dict get $s vin_lo] .. [dict get $s vin_hi] V"] \
        [list sin in "input-switch phase: high while any slot samples, falling 3 ns after that slot's clock"]]
    for {set k 0} {$k < 8} {incr k} { lappend pins [list s$k in "sampling phase of slot $k: 0 / [dict get $s v_boost] V, falling in [util::fmt [expr {[dict get $p t_fall]*1e9}] 3] ns; the slot holds at the end of the fall"] }
    for {set k 0} {$k < 8} {incr k} { lappend pins [list tap$k out "slot $k's follower output, to the MDAC of the tap that holds the weight for it"] }
    lappend pins [list ibias in "$ib uA into the pin (the sinks' mirror)"] [list vdd inout "1.2 V"] [list vss inout "0 V"]
    dict set o pins $pins
    set area "-"; set larea "-"
    foreach x [spec::results delayline] {
        if {[dict get $x id] eq "dl.stage_area"} { set area [dict get $x measured] }
        if {[dict get $x id] eq "dl.line_area"} { set larea [dict get $x measured] }
    }
    dict set o sizes [list \
        [list "hold capacitance" "D1, D2, D3" "C_h,min = max(kT/C <= LSB/4 at 85 C, droop <= LSB/4 over [util::fmt [expr {[dict get $h thold]*1e6}] 3] us) = 14.4 fF; the MIM fills the slot" "[dict get $s cap_w] x [dict get $s cap_l] um, [util::fmt [expr {[dict get $s chold]*1e15}] 3] fF" "um, fF"] \
        [list "sampling switch" "D5" "minimum width (least injection and leakage); tracking to LSB/8 in [util::fmt [expr {[dict get $h track]*1e9*[dict get $h ntr]}] 4] ns" "nfet_01v8_lvt [dict get $s ws]/[dict get $s ls] um" um] \
        [list "sampling-clock high level" "D5" "<= 1.8 V (oxide)" "[dict get $s v_boost] V" V] \
        [list "input switch" "D5" "[dict get $p k_in] x the slot switch" "nfet_01v8_lvt [dict get $s wi]/[dict get $s ls] um" um] \
        [list "follower" "D6, D12" "smallest area with slot gain sigma <= limit / 1.2: [util::fmt [expr {[dict get $h sgain]*100}] 3] %" "nfet_03v3_nvt [dict get $s wf]/[dict get $s lf] um (two fingers)" um] \
        [list "sink" "D6" "V_dsat within the headroom at the lowest tap" "nfet_01v8 [dict get $s wb]/[dict get $s lb] um" um] \
        [list "bias current" "D7" "settling into the MDAC load ([util::fmt [expr {[dict get $s c_load]*1e12}] 3] pF) within [util::fmt [expr {[dict get $p t_m]*1e9}] 3] ns: [util::fmt [expr {[dict get $h tset]*1e9}] 4] ns" "$ib uA" uA] \
        [list "stage area" "D11" "[util::fmt [dict get $s px] 4] x [util::fmt [dict get $s py] 4] um = [util::fmt [dict get $s area] 4] um2" "$area um2 drawn" um2] \
        [list "line area" "D11" "[util::fmt [dict get $s line_area] 4] um2 (8 stages and the bias section)" "$larea um2 drawn" um2]]
    dict set o definitions "- **Bench** (blocks/delayline/bench.tcl): the eight slots sample in turn at f_s = [util::fmt [expr {[dict get $p fs]/1e6}] 3] MHz, track [util::fmt [expr {[dict get $p t_tr]*1e9}] 3] ns, hold, and drive each tap's MDAC in phase m ([util::fmt [expr {[dict get $p t_m]*1e9}] 3] ns, after a [util::fmt [expr {[dict get $p t_nov]*1e9}] 3] ns gap). Each tap is loaded by a lumped model of one MDAC (bench only): [dict get $p n_units] unit MIM capacitors plus [expr {int([dict get $p k_bp]*100)}] % bottom-plate parasitic, reached through an ideal switch of [util::fmt [dict get $p r_mdac] 3] ohm in phase m and reset to V_ref = [format %.3f [dict get $s v_ref]] V otherwise. Rounds of eight periods: R1 (even slots sample lo = [dict get $s vin_lo] V, odd hi = [dict get $s vin_hi] V), H1 (no sampling, input at hi), R2 (even hi, odd lo), H2 (input at lo), M (mid-range; short form: slot 0 only). One deck per corner, the three temperatures inside; ideal clock and input sources with 100 ohm.
- **Use**: the MDAC node at the end of phase m. First use: the period the slot sampled in; last use: seven periods later (the sample's eighth period).
- **Held value error** (dl.held_err): the largest |last use - mean of the last uses of the slots at the same input|.
- **Droop** (dl.droop): the largest |last use - first use| of a sample, with the input parked at the opposite end of the range for the whole hold.
- **Tracking error** (dl.track_err): hold node minus input 2 ns before the clock starts to fall.
- **Settling error** (dl.settle_err): the MDAC node at the end of phase m minus the unloaded tap just before phase m.
- **kT/C** (dl.ktc): integrated output noise at slot 0's hold node, switch on (noise analysis at t = 0).
- **Crosstalk** (dl.xtalk): change of a held value over the period in which a neighbour slot resamples, per unit change of the neighbour's tap.
- **Gain, offset, INL** (dl.gain, dl.offset, dl.inl): from the slot means at lo and hi (last use) and the bow at mid-range (first use). Common gain and offset are the same for every slot (information: the MDAC's reference and the weights absorb them).
- **Supply current** (dl.supply_current): average of the vdd source over the bench, bias reference included.
- **Monte Carlo** (dl.mc_gain_sigma, dl.mc_offset): tt_mm (process and mismatch), fixed seeds, the first two rounds (each slot samples lo once and hi once) at 27 C; each slot's gain and offset about the mean of the eight slots of its run; sigma with 7 degrees of freedom per run.
- Conditions: VDD 1.2 V; corners tt, ss, ff, fs, sf (`libs.tech/combined/sky130.lib.spice`) at -40, 27, 85 C; 'extracted' is the C-only extraction of the flattened line (every coupling between slots a capacitor between named nets)."
    set mcf [util::build delayline mc.tsv]
    if {[file exists $mcf]} {
        set r [spec::row dl.mc_gain_sigma]
        set pt "[dict get $r corners]_mm [dict get $r temps] C"
        set rows [spec::read_tsv $mcf]
        set t "point\tseed\tslot\tabs_gain_dev_pct\toffset_mV\n"
        foreach x $rows {
            append t "$pt\t[dict get $x seed]\t[dict get $x slot]\t[format %.4f [expr {abs([dict get $x gain_dev_pct])}]]\t[dict get $x offset_mV]\n"
        }
        file mkdir [datasheet::outdir]
        util::spit [datasheet::outdir delayline_mc_runs.tsv] $t
        set sl [spec::limit dl.mc_gain_sigma]
        dict set o mc [dict create tsv [datasheet::outdir delayline_mc_runs.tsv] group {point} \
            cols [list [list abs_gain_dev_pct "slot gain deviation from its run's mean, magnitude" % <= [format %.3g [expr {3*$sl}]] lin]] \
            notes [list [util::build delayline mc_summary.txt]] \
            about "Fixed seeds of the mismatch section at [dict get $r corners], [dict get $r temps] C (full form 30 runs, short form 10), eight slots per run: one sample per slot and run (the table counts samples: runs x 8). The histogram's limit line is 3 x the sigma limit of row dl.mc_gain_sigma ($sl %); the row itself holds the sigma, which the note below the table gives with 7 degrees of freedom per run (the summary's sigma treats the slots as independent samples)."]
    }
    dict set o faults [util::build delayline faults.tsv]
    set about "Cell `delayline` below (drawn by blocks/delayline/layout.tcl in Magic, no kit cells): eight `dlstage` slots side by side and the bias section (mirror diode, input switch and shunt). "
    set af [util::build delayline layout area.txt]
    if {[file exists $af]} { append about "Drawn: [join [split [string trim [util::slurp $af]] \n] {; }]." }
    set sign {}
    foreach f [list [util::build delayline layout drc report.txt] [util::build delayline layout lvs report.txt] [util::build delayline views report.txt]] {
        if {[file exists $f]} { lappend sign [string trim [util::slurp $f]] }
    }
    if {[llength $sign]} { append about "\n\nDRC (Magic drc(full), KLayout sky130A_mr.drc FEOL+BEOL), LVS (netgen: the stage, the line, the flattened line) and the views:\n\n```\n[join $sign \n]\n```" }
    dict set o layout [dict create gds [util::build delayline layout gds delayline.gds] cell delayline about $about width 900 height 320]
    return $o
}

proc ::delayline::sheet::hand {id c t} { return [delayline::blk::hand_figure $id $c $t] }

# The held value of every sample of the R rounds over its eight uses, from the bench logs of
# this build: for each corner, temperature and input level the sample with the largest change
# from its first use to its eighth.  Columns: corner temp level use t_us change_uV.
proc ::delayline::sheet::hold_table {source path} {
    set p [delayline::blk::sizes p]
    set T [expr {1.0/[dict get $p fs]}]
    set o "corner\ttemp\tlevel\tuse\tt_us\tchange_uV\theld_V\n"
    set n 0
    foreach c $util::corners {
        set log [util::build delayline sim ${source}_$c bench.log]
        if {![file exists $log]} continue
        set f [spice::parse [util::slurp $log]]
        foreach t [dict get $p temps] {
            set tg [dlbench::tag $t]
            set worst [dict create]
            foreach x [dlbench::periods 0] {
                lassign $x n0 kind k lev
                if {$kind ne "R"} continue
                set tr {}
                for {set i 0} {$i < 8} {incr i} {
                    set key b[expr {$n0 + $i}].$k$tg
                    if {![dict exists $f $key] || ![string is double -strict [dict get $f $key]]} { set tr {}; break }
                    lappend tr [dict get $f $key]
                }
                if {![llength $tr]} continue
                set d [expr {abs([lindex $tr end] - [lindex $tr 0])}]
                if {![dict exists $worst $lev] || $d > [lindex [dict get $worst $lev] 0]} { dict set worst $lev [list $d $tr] }
            }
            foreach lev {lo hi} {
                if {![dict exists $worst $lev]} continue
                set tr [lindex [dict get $worst $lev] 1]
                set v0 [lindex $tr 0]
                set i 0
                foreach v $tr {
                    incr i
                    append o "$c\t$t\t$lev\t$i\t[format %.3f [expr {($i - 1)*$T*1e6}]]\t[format %.2f [expr {($v - $v0)*1e6}]]\t$v\n"
                    incr n
                }
            }
        }
    }
    if {!$n} { return 0 }
    util::spit $path $o
    return 1
}

# The error budget: for each error row, the worst figure over every point on each netlist and the
# hand estimate, in % of the row's limit.
proc ::delayline::sheet::budget_table {path} {
    set h [delayline::blk::sizes hand]
    set hand [dict create dl.droop [expr {[dict get $h droop]*1e3}] dl.ktc [expr {[dict get $h ktc]*1e3}] dl.inl [expr {[dict get $h inl]*1e3}]]
    set names {dl.held_err "held value" dl.droop droop dl.track_err tracking dl.settle_err settling dl.ktc kT/C dl.inl "bow (INL)" dl.xtalk crosstalk}
    set res [spec::results delayline]
    set o "row\thand_pct\tschematic_pct\textracted_pct\n"
    set n 0
    foreach {id name} $names {
        set lim [spec::limit $id]
        set w [dict create schematic "" pex ""]
        foreach x $res {
            if {[dict get $x id] ne $id || ![string is double -strict [dict get $x measured]]} continue
            set src [dict get $x source]
            if {![dict exists $w $src]} continue
            set v [expr {abs([dict get $x measured])}]
            if {[dict get $w $src] eq "" || $v > [dict get $w $src]} { dict set w $src $v }
        }
        set pc {apply {{v lim} { expr {$v eq "" ? "" : [format %.3f [expr {100.0*$v/$lim}]]} }}}
        set hv [expr {[dict exists $hand $id] ? [dict get $hand $id] : ""}]
        append o "$name ($lim [dict get [spec::row $id] unit])\t[{*}$pc $hv $lim]\t[{*}$pc [dict get $w schematic] $lim]\t[{*}$pc [dict get $w pex] $lim]\n"
        incr n
    }
    util::spit $path $o
    return $n
}

proc ::delayline::sheet::data {dir opts} {
    set short [expr {[dict exists $opts short] && [dict get $opts short]}]
    # the CACE datasheet runs with the datasheet verb (its figures are a section below)
    delayline::blk::cace_run $opts
    set plots {}
    foreach src {schematic pex} name {hold hold_pex} what {schematic extracted} {
        set tsv [file join $dir $name.tsv]
        if {![hold_table $src $tsv]} continue
        set spec [datasheet::jo kind [datasheet::js lines] out [datasheet::js [file join $dir $name.png]] data [datasheet::js $tsv] \
            x [datasheet::js t_us] xlabel [datasheet::js "time since sampling (us)"] facet [datasheet::js corner] wrap 3 \
            color [datasheet::js temp] style [datasheet::js level] labels [datasheet::jo temp [datasheet::js T] corner [datasheet::js corner] level [datasheet::js input]] \
            panels [datasheet::ja [list [datasheet::jo cols [datasheet::ja [list [datasheet::js change_uV]]] ylabel [datasheet::js "held value - first use (uV)"]]]] \
            title [datasheet::js "delayline ($what): held value against time, worst sample per corner, temperature and input"]]
        lappend plots [dict create file delayline/$name.png title "Held value against time ($what)" spec $spec \
            caption "The MDAC node at the end of phase m in each of the eight periods of a sample's life, less its first use (uV), for the sample with the largest droop at each corner, temperature and input level (solid: sampled at lo = [dict get [delayline::blk::sizes] vin_lo] V, held while the input sits at hi; dashed: the reverse). On the extracted netlist the first period adds a one-time step of about 0.1 mV: the internal bus moves to the other end of the range after the slot samples and couples to the held node once (the input feedthrough of hand analysis sec. 7, D4, which the input switch and shunt reduce to one step), so row dl.droop, which compares the eighth use with the first, includes it. The droop limit (row dl.droop) is +-[spec::limit dl.droop] mV = +-[expr {int([spec::limit dl.droop]*1000)}] uV, off the scale; the steps are the bench's 1 uV print resolution."]
    }
    set tsv [file join $dir budget.tsv]
    if {[budget_table $tsv]} {
        set spec [datasheet::jo kind [datasheet::js bars] out [datasheet::js [file join $dir budget.png]] data [datasheet::js $tsv] \
            x [datasheet::js row] cols [datasheet::ja [list [datasheet::js hand_pct] [datasheet::js schematic_pct] [datasheet::js extracted_pct]]] \
            labels [datasheet::jo hand_pct [datasheet::js "hand (D-equations)"] schematic_pct [datasheet::js "schematic, worst point"] extracted_pct [datasheet::js "extracted, worst point"]] \
            ylabel [datasheet::js "% of the row's limit"] rotate 25 size [datasheet::ja [list 9 3.8]] \
            hlines [datasheet::ja [list [datasheet::jo y [datasheet::jn 100] label [datasheet::js limit]]]] \
            title [datasheet::js "delayline: error budget (worst over every corner and temperature)"]]
        lappend plots [dict create file delayline/budget.png title "Error budget" spec $spec \
            caption "Each error row of the table as a share of its limit (the limit in the row's unit under its name): the hand estimate where the hand analysis gives one (droop D2, kT/C D1, bow D6b), and the worst figure over the five corners and three temperatures on the schematic and on the extracted netlist. A missing bar is a figure of 0 or no estimate."]
    }
    set secs {}
    set ran [util::build delayline cace ran.txt]
    set cf [util::build delayline cace_figures.tsv]
    set md "Benches ran: [expr {[file exists $ran] ? [string trim [util::slurp $ran]] : "ngspice decks (blocks/delayline/bench.tcl)"}].\n"
    if {[file exists $cf]} {
        set unit {droop mV track mV settle mV xtalk % idd uA ktc mV}
        append md "\n| result | condition | value |\n|---|---|---|\n"
        foreach l [lrange [split [string trim [util::slurp $cf]] \n] 1 end] {
            lassign [split $l \t] r c v
            append md "| $r[expr {[dict exists $unit $r] ? " ([dict get $unit $r])" : ""}] | $c | $v |\n"
        }
    }
    lappend secs [list "CACE datasheet (parameter dl_hold, schematic)" $md]
    set f [util::build delayline size.txt]
    if {[file exists $f]} { lappend secs [list "Hand analysis (oddtap size delayline)" "```\n[string trim [util::slurp $f]]\n```"] }
    return [dict create plots $plots sections $secs]
}
