# Filter: the description its datasheet is built from (lib/datasheet; see lib/datasheet/README.md).
# describe: text, pins, definitions, Monte Carlo, faults; hand: the hand figure of a table row;
# data: the tables of its plots (the equal-tap magnitude response with the measured nulls, the
# measured weights against the ideal ones) and the sections (weights, gains, simulation times).
package require oddtap::util
package require oddtap::spec
package require oddtap::datasheet
if {[info commands ::filter::blk::sim] eq ""} { source [file join [util::root] blocks filter block.tcl] }

namespace eval ::filter::sheet {}

proc ::filter::sheet::describe {} {
    set b [filter::blk::bench_params]
    set r [filter::size]
    set eq [filter::blk::null_code]
    set tm [filbench::timing [dict get $b T]]
    set ns {apply {{x} { format %.0f [expr {$x*1e9}] }}}
    set o [dict create title "filter: eight-tap transversal filter (delay line, 8 MDACs, CDS charge amplifier; transistor level, sky130A, 1.2 V)"]
    dict set o what "The filter of the brief's second use case, measured as a filter: the rotating-bank delay line (blocks/delayline: samples stay, the weights rotate, MDAC k applies w_((n-k) mod 8) in period n), eight tap slices (blocks/tapslice: an 8-bit + sign MDAC, blocks/mdac, and its nine weight flops) on one summing node, and the CDS charge amplifier (blocks/chargeamp), composed from the blocks' own netlists (schematic, or each block's extraction).\n\n**The weights come through the memory** (issue 11, docs/hand-analysis.md sec. 8.1): each weight vector is written into the gain-cell memory (blocks/gcarray, its 9 x 8 core: row b = bit plane b of the eight taps, row 8 the signs, column t = tap t) through its write port and held there by refresh while the filter runs; the weight selector wsel (its ORFS gate netlist) puts memory column slot on slice 0's flops, and the slices' flops shift on az's rising edge, so that slice k holds column (n-k) mod 8 in period n. The memory core is at transistor level in every deck; its control are bench write cycles through its write port and bench refresh cycles of the rows in turn (every 20 us / 9, the period its timer must meet), and wsel and the flops run on bench models of their kit cells (lib/orfs xspice_cells: the same gate netlist, the cells' function and input capacitance), because at transistor level they make a deck run for about 10 hours (hand analysis sec. 5.1; the timer, the sequencer and the kit cells are verified at transistor level by the memory's own benches, blocks/gcarray). Full form (`make run`): Hadamard row 5 (one impulse) and the null part through the memory at tt, ss and ff, and the half-MSB fault through the memory; short form (CI): one deck, the null part at tt 27 C, whose H(0) takes the common gain of the ideal-weight deck at the same point. ODDTAP_FILTER_KITCELLS=1 runs the full form's memory decks with the kit cells at transistor level and the refresh timer and XSPICE sequencer in the loop (the writes as requests through the sequencer's external port). The clocks (delay line, MDAC and amplifier phases, slot<2:0>) are bench sources: the clock generator is verified by its own benches (blocks/clkgen). The ideal-weight benches (bench sources on the MDACs' bits) remain: they hold the rows where no memory-path deck ran (the short form's ss and ff and the extracted points) and are listed beside the memory path's figures otherwise (section 'Weight paths').\n\nPer period the output is\n\n    y(n) = vrefo - (C_u,eff / C_f) sum_k s_k code_k (tap_k - vrefd)\n\nwith C_f = [util::fmt [expr {[dict get $b cf]*1e12}] 4] pF, C_u,eff = [util::fmt [expr {[dict get $b cue]*1e15}] 4] fF (hand), tap_k the delay line's held sample (gain about 0.83). Hand analysis: docs/hand-analysis.md sec. 5 (F1..F6). 'Extracted' means each block's own extracted netlist, with no parasitics of the wiring between the blocks; the deck on the extracted filter top (the memory, its controller and the clock generator inside) is written but runs only when asked (ODDTAP_FILTER_TOP=1): days per corner (hand analysis sec. 5.1)."
    set pins [list [list vin in "input, [dict get $b lo] .. [dict get $b hi] V (the delay line's range)"] \
        [list sin in "the delay line's input-switch phase (0 / [dict get $b vb] V)"] \
        [list s0..s7 in "the delay line's sampling phases (0 / [dict get $b vb] V): slot n mod 8 tracks 0 .. [{*}$ns [dict get $tm t_tr]] ns of period n"] \
        [list p1,p2 in "the MDACs' phases: p1 [{*}$ns [dict get $tm p1r]] .. [{*}$ns [dict get $tm p1f]] ns, p2 [{*}$ns [dict get $tm p2r]] .. [{*}$ns [dict get $tm p2f]] ns"] \
        [list rst,az,amp in "the amplifier's phases: az to p1's fall - 2 ns, rst 5 ns earlier, amp from p2's rise to T - 10 ns"] \
        [list "slot<2:0>" in "the slot number n mod 8 of the next period, changing 20 ns before az rises (clkgen's tick 0): wsel's column select"] \
        [list "row0..8, pre_n, rd, sae, wr, wbsel; din0..7" in "the memory core's control nets and write data (INTERFACE.md), driven by bench write and refresh cycles (or, with ODDTAP_FILTER_KITCELLS=1, the timer and the XSPICE sequencer with the bench's requester on ext_clk, ext_rst_n, ext_req, ext_we, ext_addr)"] \
        [list "w<k>s, w<k>b0..b7 (ideal-weight benches)" in "MDAC k's sign and magnitude bits (0 / 1.2 V through [dict get $b r_bit] ohm), changed 20 ns before p1 rises: the weight interface the memory path replaces"] \
        [list vrefd in "[dict get $b vrefd] V: the MDACs' reference (the delay line's tap at mid-range, sec. 7)"] \
        [list vcm in "[dict get $b vcm] V: the amplifier's input common mode"] \
        [list vrefo in "[dict get $b vrefo] V: the output's reset level"] \
        [list ibias in "[util::fmt [expr {[dict get $b ib]*1e6}] 3] uA into the delay line's bias"] \
        [list out out "the amplifier's output, sampled 1 ns before p2 falls"] \
        [list "vdd, vss, vneg" inout "1.2 V, 0 V, -0.45 V (the memory's write-wordline low level)"]]
    dict set o pins $pins
    dict set o definitions "- **Weight path** (blocks/filter/bench.tcl plan, mem_ops, pipeline_check): a deck through the memory writes each weight vector in a load window (the nine rows: bench form one period, sequencer form four periods, the requests spaced by the sequencer's worst wait R1) and leaves the slices' pipeline 8 shifts to carry it to every MDAC (the first vector: the 7 warm-up periods; a later vector: 7 fill periods; the null part: its 7 warm-up periods); the plan is checked to give every MDAC the planned weight in every measured period. Refresh: bench refresh cycles of the rows in turn every 20 us / 9 (the period the timer must meet), the first straddling a shift (the timer's own, with ODDTAP_FILTER_KITCELLS=1). The memory's figures per deck (section 'Memory path'): every write request acknowledged in its slot (sequencer form), the weight outputs' worst departure from their rails while held.
- **Deck** (blocks/filter/bench.tcl): one transient per point holds both measurements. Weight part: 7 periods of warm-up at mid ([dict get $b mid] V), then per weight vector a baseline of 8 periods (every slot at mid: the output of each of the 8 weight rotations with the slots' offsets) and two impulses (mid -> [dict get $b hi] V for one sample) 9 periods apart, so through two MDACs (the short form's decks and the decks through the memory: the first impulse only, for their run time); each of the 8 responses is taken against the baseline period of the same rotation. Null part: all taps at code $eq, 7 periods of warm-up and an 8-period record of four tones (0.04 V each) at f_s/8, f_s/4, 3 f_s/8 and f_s/2, on FFT bins 1..4 of the record (coherent: an integer number of periods in the record).
- **Weights** (tap.weight_err: one Hadamard row in the short form, all eight rows in the full form; tap.weight_rand: fixed-seed arbitrary signed 8-bit vectors): the common gain G (output volts per LSB of weight for the impulse) is fitted over every response of the deck (least squares against the ideal weights); each measured weight is dy/G; the rows hold the largest |measured - ideal| in LSB. A gain common to all taps is not a weight error; one MDAC that differs from the others is.
- **tap.weight_compare**: the largest Hadamard weight error at tt, 27 C as a percentage of full scale, beside the +-1 % the reference reports for its matrix multiplier (compared, not a limit).
- **Nulls** (tap.null_depth, tap.nulls): the output's amplitude at each tone's bin over the DC response H(0) = 8 x $eq x G / (hi - mid) (an equal-tap filter sums the slots' offsets at DC as well, so the DC response is taken from the measured G); the row holds the smallest of the four depths; 'present' when every one is at least 20 dB. The nulls at 5 f_s/8 .. 7 f_s/8 are the images of 3 f_s/8 .. f_s/8: a sampled tone there gives the same samples.
- **Monte Carlo** (tap.mc_null_depth): the tt_mm section (every unit capacitor, switch and amplifier device its own draw), fixed seeds, one Hadamard row and the null part per seed; the row holds the worst null depth, the weight errors are listed.
- **Planted fault** (tap.fault_half_msb): MDAC 0 is the MDAC block's fault copy (its MSB's unit capacitors at half capacitance, mdac.fault_half_msb); the Hadamard deck at tt, 27 C must fail the weight check.
- Conditions: VDD 1.2 V, f_s = [util::fmt [expr {1e-6/[dict get $b T]}] 3] MS/s; `libs.tech/combined/sky130.lib.spice`; ngspice options `[string trim [string map {.option {}} [filter::blk::sim_options]]]`."
    dict set o faults [util::build filter faults.tsv]
    set seeds [filter::blk::mc_seeds 0]
    set mcf [util::build filter mc.tsv]
    set werr ""
    if {[file exists $mcf]} {
        foreach r [spec::read_tsv $mcf] {
            set w [dict get $r weight_err_LSB]
            if {[string is double -strict $w] && ($werr eq "" || $w > $werr)} { set werr $w }
        }
    }
    dict set o mc [dict create tsv $mcf group {} \
        cols [list [list null_depth_dB "null depth" dB >= [spec::limit tap.mc_null_depth] lin] [list weight_err_LSB "largest weight error" LSB <= [spec::limit tap.weight_err] lin]] \
        notes {} about "Fixed seeds of the tt_mm section at 27 C (full form: seeds [join $seeds {, }]; the short form runs none), each one Hadamard row (two impulses) and the null part. [llength $seeds] runs give no sigma worth stating: they show whether mismatch leaves the nulls at the nominal depth (F5)[expr {$werr ne "" ? " and the weights within [util::fmt $werr 3] LSB (the largest error of these runs)" : ""}]."]
    # the filter top (blocks/filter/top.tcl): its layout picture and area, from its build products
    dict set o layout [dict create gds [util::build filter top layout gds filter_top.gds] cell filter_top about [top_md] \
        texts 0 width 960 height 360]
    return $o
}

# The filter top's area from its build products: dict head (the file's first line), rows
# ({part drawn hand} per line of the breakdown, the total last), total and per_tap (the recorded
# top.area, top.area_tap); "" when the top has not been built.
proc ::filter::sheet::top_area {} {
    set f [util::build filter top area.txt]
    if {![file exists $f]} { return "" }
    set rec [dict create]
    foreach x [spec::results filter] {
        if {[dict get $x id] in {top.area top.area_tap}} { dict set rec [dict get $x id] [dict get $x measured] }
    }
    set lines [split [string trim [util::slurp $f]] \n]
    set rows {}
    foreach l [lrange $lines 1 end] {
        if {[regexp {^\s+block\s+drawn um2} $l]} continue
        if {[regexp {^\s+(.*\S)\s{2,}(\S+)\s+(\S+)(\s+\((.*)\))?\s*$} $l -> part drawn hand - note]} {
            lappend rows [list $part $drawn $hand $note]
        }
    }
    return [dict create head [lindex $lines 0] rows $rows \
        total [expr {[dict exists $rec top.area] ? [dict get $rec top.area] : "-"}] \
        per_tap [expr {[dict exists $rec top.area_tap] ? [dict get $rec top.area_tap] : "-"}]]
}

# The area breakdown of the top as markdown ("" without a top in the build).
proc ::filter::sheet::top_area_md {} {
    set a [top_area]
    if {$a eq ""} { return "" }
    set tot [dict get $a total]
    set o "[dict get $a head] (build/filter/top/area.txt; recorded top.area [dict get $a total] um2, top.area_tap [dict get $a per_tap] um2).\n\n"
    append o "| part | drawn um2 | hand um2 | share of the drawn total |\n|---|---|---|---|\n"
    foreach r [dict get $a rows] {
        lassign $r part drawn hand note
        set sh [expr {[string is double -strict $drawn] && [string is double -strict $tot] && $tot > 0 ? "[format %.1f [expr {100.0*$drawn/$tot}]] %" : "-"}]
        append o "| [datasheet::md_cell $part][expr {$note ne "" ? " ([datasheet::md_cell $note])" : ""}] | $drawn | $hand | $sh |\n"
    }
    return $o
}

# The top's section of the page (the layout's "about"): area breakdown, sign-off reports,
# planted faults on the top.
proc ::filter::sheet::top_md {} {
    set am [top_area_md]
    if {$am eq ""} { return "The filter top (blocks/filter/top.tcl) has not been built in this build: no layout picture and no area breakdown (tests/t_79_top.tcl builds it)." }
    set o "The filter top `filter_top` (blocks/filter/top.tcl, toplayout.tcl; floor plan in docs/hand-analysis.md sec. 8): the eight tap slices (blocks/tapslice) in one row, the delay-line strip left of slice 0, the charge amplifier right of slice 7, the gain-cell core and the regions reserved for the memory's controller and the clock generator below, the rails along the bottom edge. The finished tile `filter_tile` adds the kit's fill (not drawn in the picture).\n\n$am"
    set sign {}
    foreach f [list [util::build filter top layout density.txt] [util::build filter top layout drc report.txt] [util::build filter top layout lvs report.txt] [util::build filter top pex report.txt]] {
        if {[file exists $f]} { lappend sign [string trim [util::slurp $f]] }
    }
    if {[llength $sign]} { append o "\nDensity with the fill, DRC (Magic drc(full), KLayout sky130A_mr.drc), LVS (netgen, hierarchical) and C extraction of the top:\n\n```\n[join $sign \n]\n```\n" }
    set ff [util::build filter top faults.tsv]
    if {[file exists $ff]} { append o "\nPlanted faults on copies of the top:\n\n[datasheet::faults_md $ff]" }
    # paths in the reports relative to the repository (the page is committed)
    return [string map [list "[file normalize [util::root]]/" ""] $o]
}

# The index's section (docs/datasheets/README.md): the filter top's area breakdown, per tap.
proc ::filter::sheet::index_md {} {
    set am [top_area_md]
    if {$am eq ""} { return [list "Area of the filter top" "The filter top (blocks/filter/top.tcl) has not been built in this build: its area breakdown, with the number of each block it places, comes with it (tests/t_79_top.tcl builds it)."] }
    set a [top_area]
    # the top's sign-off state beside its area (the first line of each report)
    set st {}
    foreach {what f} [list DRC [util::build filter top layout drc report.txt] LVS [util::build filter top layout lvs report.txt]] {
        if {[file exists $f]} { lappend st "$what: [join [lrange [split [string trim [util::slurp $f]] \n] 0 [expr {$what eq "DRC" ? 1 : 0}]] {; }]" }
    }
    set sg [expr {[llength $st] ? "\n\nSign-off of this top in the same build: [join $st {; }]." : ""}]
    return [list "Area of the filter top" "The whole filter as drawn, by block, from the top's build products ([dict get $a per_tap] um2 per tap):\n\n[string trim $am]$sg"]
}

proc ::filter::sheet::hand {id c t} { return [filter::blk::hand_figure $id $c $t] }

# The equal-tap magnitude response (ideal, dB) with the measured depth at every null k f_s/8.
proc ::filter::sheet::response_table {path} {
    set o "f_over_fs\tcurve\tdB\n"
    set pi [expr {acos(-1)}]
    for {set i 0} {$i <= 400} {incr i} {
        set x [expr {$i/400.0}]
        set h [expr {abs(sin($pi*$x)) < 1e-9 ? 1.0 : abs(sin(8*$pi*$x)/(8*sin($pi*$x)))}]
        append o "[format %.4f $x]\tideal, equal taps\t[format %.2f [expr {max(-140.0, 20*log10(max($h, 1e-9)))}]]\n"
    }
    set n 0
    foreach src {schematic pex} {
        set f [util::build filter nulls_$src.tsv]
        if {![file exists $f]} continue
        foreach r [spec::read_tsv $f] {
            set x [dict get $r f_over_fs]
            set lab "$src [dict get $r corner] [dict get $r temp] C[expr {[dict exists $r path] && [dict get $r path] eq "mem" ? ", through the memory" : ""}]"
            append o "$x\t$lab\t[format %.2f [expr {max(-140.0, -[dict get $r depth_dB])}]]\n"
            # the image at 1 - x (a sampled tone there gives the same samples)
            if {$x < 0.5} { append o "[format %.4f [expr {1.0 - $x}]]\t$lab\t[format %.2f [expr {max(-140.0, -[dict get $r depth_dB])}]]\n" }
            incr n
        }
    }
    if {!$n} { return 0 }
    util::spit $path $o
    return 1
}

proc ::filter::sheet::weight_table {path} {
    set o "index\tkind\trun\terr_LSB\tideal_LSB\n"
    set n 0
    foreach src {schematic pex} {
        set f [util::build filter weights_$src.tsv]
        if {![file exists $f]} continue
        set i [dict create]
        foreach l [split [string trim [util::slurp $f]] \n] {
            if {[string index $l 0] eq "#" || [string match source* $l]} continue
            lassign [split $l \t] s c t kind vec slot j ideal meas err wpath
            set run "$s $c $t C[expr {$wpath eq "mem" ? ", through the memory" : ""}]"
            set k [list $run $kind]
            if {![dict exists $i $k]} { dict set i $k 0 }
            append o "[dict get $i $k]\t$kind\t$run\t$err\t$ideal\n"
            dict incr i $k
            incr n
        }
    }
    if {!$n} { return 0 }
    util::spit $path $o
    return 1
}

proc ::filter::sheet::data {dir opts} {
    set plots {}
    set lim [spec::limit tap.null_depth]
    set tsv [file join $dir response.tsv]
    if {[response_table $tsv]} {
        set vl {}
        for {set k 1} {$k < 8} {incr k} { lappend vl [datasheet::jo x [datasheet::jn [expr {$k/8.0}]] label [datasheet::js [expr {$k == 1 ? "k f_s/8" : ""}]]] }
        set spec [datasheet::jo kind [datasheet::js lines] out [datasheet::js [file join $dir response.png]] data [datasheet::js $tsv] \
            x [datasheet::js f_over_fs] xlabel [datasheet::js "f / f_s"] color [datasheet::js curve] labels [datasheet::jo curve [datasheet::js ""]] \
            vlines [datasheet::ja $vl] size [datasheet::ja {9 4}] \
            panels [datasheet::ja [list [datasheet::jo cols [datasheet::ja [list [datasheet::js dB]]] ylabel [datasheet::js "|H| / H(0) (dB)"] \
                hlines [datasheet::ja [list [datasheet::jo y [datasheet::jn -$lim] label [datasheet::js "limit: null $lim dB deep (tap.null_depth)"]]]]]]] \
            title [datasheet::js "filter: equal-tap magnitude response, nulls at k f_s/8 measured"]]
        lappend plots [dict create file filter/response.png title "Magnitude response with all taps equal" spec $spec \
            caption "The ideal equal-tap response |sum_k exp(-j 2 pi f k/f_s)|/8 (F1) and, at each null k f_s/8 (vertical lines), the level measured by the coherent tone record on the schematic and on the extracted blocks (points, clipped at -140 dB where the record holds no residue at all; one colour per run, the points of a run joined). 5..7 f_s/8 repeat 3..1 f_s/8 (images). The dashed line is the row's limit."]
    }
    set tsv [file join $dir weights.tsv]
    if {[weight_table $tsv]} {
        set wl [spec::limit tap.weight_err]
        set spec [datasheet::jo kind [datasheet::js lines] out [datasheet::js [file join $dir weights.png]] data [datasheet::js $tsv] \
            x [datasheet::js index] xlabel [datasheet::js "measured weight (vector, impulse, position, in order)"] facet [datasheet::js kind] color [datasheet::js run] \
            labels [datasheet::jo kind [datasheet::js ""] run [datasheet::js ""]] \
            panels [datasheet::ja [list \
                [datasheet::jo cols [datasheet::ja [list [datasheet::js ideal_LSB]]] ylabel [datasheet::js "ideal weight (LSB)"]] \
                [datasheet::jo cols [datasheet::ja [list [datasheet::js err_LSB]]] ylabel [datasheet::js "measured - ideal (LSB)"] \
                    hlines [datasheet::ja [list [datasheet::jo y [datasheet::jn $wl] label [datasheet::js "limit +-$wl LSB"]] [datasheet::jo y [datasheet::jn -$wl]]]]]]] \
            title [datasheet::js "filter: weights measured from the impulse response against the ideal ones"]]
        lappend plots [dict create file filter/weights.png title "Weights measured against ideal (Hadamard rows, arbitrary vectors)" spec $spec \
            caption "Top: the ideal weight of every measurement (Hadamard rows at +-255; fixed-seed arbitrary signed codes); bottom: measured - ideal in LSB after the common gain, per run (netlist, corner, temperature). Each vector is measured through two MDACs (two impulses; one in the short form). Dashed: the 1 LSB limit of tap.weight_err and tap.weight_rand."]
    }
    set secs {}
    foreach src {schematic pex} {
        set f [util::build filter gain_$src.tsv]
        if {![file exists $f]} continue
        set md "| netlist | corner | T (C) | deck | G measured (mV/LSB) | G hand (mV/LSB) |\n|---|---|---|---|---|---|\n"
        foreach r [spec::read_tsv $f] { append md "| [join [dict values $r] { | }] |\n" }
        lappend secs [list "Common gain, $src" "Output step per LSB of weight for the impulse: hand C_u,eff/C_f x g_dl x (hi - mid) (F6).\n\n$md"]
    }
    # the memory path: its own figures per deck, which path each recorded figure came from, and
    # the ideal-weight figures beside the memory path's
    set md ""
    foreach src {schematic pex} {
        set f [util::build filter mempath_$src.tsv]
        if {![file exists $f]} continue
        foreach r [spec::read_tsv $f] { append md "| [join [dict values $r] { | }] |\n" }
    }
    if {$md ne ""} {
        lappend secs [list "Memory path" "Each deck through the memory: its control form (seq: the refresh timer and the XSPICE sequencer, the writes as external requests; bench: write and refresh cycles as bench sources), the weight vectors loaded, the weight outputs' worst departure from the rail of their bit while held (all 72, from the end of each load to the start of the next; INTERFACE.md asks within 200 mV for a load of C_out,min, wsel's pins are about 2 fF, hand analysis sec. 8.1 W6), the bits the eight MDACs received that differ from the plan (all 72 at every measured period's sample instant), the latest settling of slice 0's sign bit after the shift (az rises at the period start, p1 10 ns later in this bench's timing), the write requests acknowledged in their slots.\n\n| netlist | corner | T (C) | deck | control | loads | worst hold departure (mV) | bits wrong | bit settles (ns after the shift) | writes acknowledged | verdict |\n|---|---|---|---|---|---|---|---|---|---|---|\n$md"]
    }
    set md ""
    foreach src {schematic pex} {
        set f [util::build filter paths_$src.tsv]
        if {![file exists $f]} continue
        foreach r [spec::read_tsv $f] { append md "| [dict get $r row] | [dict get $r source] | [dict get $r corner] | [dict get $r temp] | [expr {[dict get $r path] eq "mem" ? "through the memory" : "ideal weight sources"}] |\n" }
    }
    set im ""
    foreach src {schematic pex} {
        set f [util::build filter ideal_$src.tsv]
        if {![file exists $f]} continue
        foreach r [spec::read_tsv $f] { append im "| [join [dict values $r] { | }] |\n" }
    }
    if {$md ne ""} {
        set txt "Which weight path each figure of the tables above came from (the last run of each form).\n\n| row | netlist | corner | T (C) | weights |\n|---|---|---|---|---|\n$md"
        if {$im ne ""} { append txt "\nThe ideal-weight decks at the points the memory path holds (information):\n\n| netlist | corner | T (C) | largest Hadamard weight error (LSB) | null depth (dB) |\n|---|---|---|---|---|\n$im" }
        lappend secs [list "Weight paths" $txt]
    }
    set md ""
    foreach src {schematic pex} {
        set f [util::build filter simtimes_$src.tsv]
        if {![file exists $f]} continue
        foreach r [spec::read_tsv $f] { append md "| $src | [join [dict values $r] { | }] |\n" }
    }
    if {$md ne ""} { lappend secs [list "Simulation time" "Wall time of each ngspice deck (as logged by ngspice; the machine was shared).\n\n| netlist | deck | periods | seconds |\n|---|---|---|---|\n$md"] }
    set f [util::build filter size.txt]
    if {[file exists $f]} { lappend secs [list "Hand analysis (oddtap size filter)" "```\n[string trim [util::slurp $f]]\n```"] }
    return [dict create plots $plots sections $secs]
}
