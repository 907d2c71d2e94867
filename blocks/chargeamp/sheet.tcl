# Charge amplifier: the description its datasheet is built from (lib/datasheet; the hook is
# explained in lib/datasheet/README.md).  describe: text, pins, sizes, definitions, Monte Carlo,
# faults, layout; hand: the hand figure of a table row; data: the tables its plots are drawn from
# (the waveforms the settling and AC decks of this build wrote, wave_*.txt, see bench.tcl) and
# the CACE run of the datasheet verb.
package require oddtap::util
package require oddtap::spec
package require oddtap::datasheet
if {[info commands ::chargeamp::blk::sizes] eq ""} { source [file join [util::root] blocks chargeamp block.tcl] }

namespace eval ::chargeamp::sheet {}

# The measured figure of a layout row ("-" when the build has none).
proc ::chargeamp::sheet::measured {id} {
    set v "-"
    foreach x [spec::results chargeamp] { if {[dict get $x id] eq $id} { set v [dict get $x measured] } }
    return $v
}

proc ::chargeamp::sheet::describe {} {
    set s [chargeamp::blk::sizes]; set h [chargeamp::blk::sizes hand]; set p [chargeamp::blk::sizes p]
    set b [chargeamp::blk::bench_params]
    set f3 {apply {{x sc} { util::fmt [expr {$x*$sc}] 4 }}}
    set o [dict create title "chargeamp: CDS charge amplifier, two-stage Miller op-amp with MIM feedback capacitor (sky130A, 1.2 V)"]
    dict set o what "The filter's summing amplifier. The eight MDAC taps put their charge on the summing node `sum`; the amplifier moves it onto the feedback capacitor C_f, so at the end of the amplify phase `out` = vref - Q/C_f. The op-amp is a two-stage Miller amplifier (`nfet_01v8_lvt` input pair, `pfet_01v8_lvt` mirror and output device, R_z in series with C_c) biased by its own constant-gm reference (`res_xhigh_po` R_B, start-up; no bias pin). Correlated double sampling: in the reset phase the op-amp closes onto `sum` in unity feedback while `out` is held at vref, so C_f stores vref - vcm - V_os; in the amplify phase C_f's output plate joins the op-amp output and the offset (and the slow noise) cancels. Switches: a pfet T-switch S1 (S1A/S1B, S1C clamping its middle to vcm, S1D a half-width dummy), native `nfet_03v3_nvt` S2 and S3 (with a pfet S3P) where the mid-rail output must pass at ss, -40 C.\n\nSized by the hand analysis (docs/hand-analysis.md sec. 4, equations A1..A16); every figure below is the tool's output."
    dict set o pins [list \
        [list sum inout "summing node: the top plates of the eight taps' MDAC capacitors (C_in = [{*}$f3 [dict get $s cin] 1e12] pF, C_p = [{*}$f3 [dict get $s cp] 1e12] pF assumed)"] \
        [list out out "C_f's output plate: vref in the reset phase, vref - Q/C_f at the end of the amplify phase; swing vref +- [format %.3f [dict get $s vopk]] V; load C_next = [{*}$f3 [dict get $p c_next] 1e12] pF assumed"] \
        [list vcm in "input common-mode reference, [dict get $p vcm] V (gates and the T-switch clamp only: no DC current)"] \
        [list vref in "output reset reference, [format %.3f [dict get $p vref]] V; recharges C_f each reset, at most C_f V_o,pk f_s = [format %.2f [expr {[dict get $s cf]*[dict get $s vopk]*[dict get $p fs]*1e6}]] uA on average"] \
        [list rst in "reset, phase 1 (early edge: falls [util::fmt [expr {[dict get $p t_early]*1e9}] 3] ns before az): S1 closes vo onto sum"] \
        [list az in "phase 1: S2 holds out at vref (the offset is stored on C_f)"] \
        [list amp in "phase 2, [util::fmt [expr {[dict get $p t_nov]*1e9}] 3] ns non-overlap with az: S3 joins out to vo (charge transfer)"] \
        [list vdd inout "1.2 V"] [list vss inout "0 V"]]
    set pi [expr {acos(-1)}]
    set qmax [expr {[dict get $s cin]*[dict get $p vfs]/2.0}]
    dict set o sizes [list \
        [list "feedback capacitor C_f" "A1, A2" "Q_max / V_o,pk = [{*}$f3 $qmax 1e12] pC / [format %.3f [dict get $s vopk]] V = [{*}$f3 [dict get $s cf] 1e12] pF" "[dict get $s nf] cap_mim_m3_1 units of [dict get $s af] x [dict get $s af] um" "pF, um"] \
        [list "feedback factor beta" "A3" "C_f / (C_f + C_in + C_p) = [format %.4f [dict get $s beta]]" "-" "-"] \
        [list "required GBW" "A4, A5" "f_c2 = [{*}$f3 [dict get $h fc2] 1e-6] MHz (half of the 2^-9 error to each phase, linear settling in half of the [util::fmt [expr {[dict get $s tph]*1e9}] 3] ns phase), / beta: [{*}$f3 [dict get $h gbw] 1e-6] MHz" "f_u [{*}$f3 [dict get $h fu] 1e-6] MHz (A14)" MHz] \
        [list "Miller capacitor C_c" "A6, A6b" "sampled noise <= LSB_out/4: [{*}$f3 [dict get $s cc] 1e15] fF" "cap_mim_m3_1 [dict get $s ac] x [dict get $s ac] um" "fF, um"] \
        [list "tail current (M5)" "A7" "slewing: [{*}$f3 [dict get $s itail] 1e6] uA" "[dict get $s n5] units of [dict get $p wu]/[dict get $p lu] um" "uA, um"] \
        [list "input pair M1, M2" "A14" "gm_1 = [{*}$f3 [dict get $s gm1] 1e6] uS" "nfet_01v8_lvt [dict get $p w1]/[dict get $p l1] um" um] \
        [list "output stage M6, M7" "A8" "[{*}$f3 [dict get $s i7] 1e6] uA at gm/Id [dict get $p gmid6] (second pole, pull-down slew)" "M6 pfet_01v8_lvt [dict get $s w6]/[dict get $p l6] um ([dict get $s nf6] fingers); M7 [dict get $s n7] units" um] \
        [list "mirror M3, M4" "A10" "no systematic offset: (W/L)_4 = (W/L)_6 (I_tail/2)/I_7" "pfet_01v8_lvt [dict get $s w4]/[dict get $p l4] um ([dict get $s nf4] fingers)" um] \
        [list "zero resistor R_z" "A9" "on the second pole: [{*}$f3 [dict get $s rz] 1e-3] kohm" "res_xhigh_po_0p35 L [dict get $s lrz] um" "kohm, um"] \
        [list "reference R_B" "A11" "I = n vT ln K / R_B: [{*}$f3 [dict get $s rb] 1e-3] kohm (K [dict get $p K])" "res_xhigh_po_0p35 L [dict get $s lrb] um" "kohm, um"] \
        [list "switches S1A, S1B / dummy S1D / S2 / S3N, S3P" "A12, A16" "S1 (both halves) and S3: R <= 2/gm_6; the dummy takes back S1B's channel charge" "[dict get $s ws1a], [dict get $s ws1b] / [dict get $s ws1d] / [dict get $s ws2] / [dict get $s ws3], [dict get $s ws3p] um" um] \
        [list "supply current" "A13" "[{*}$f3 [dict get $h itot] 1e6] uA (limit [spec::limit amp.supply_current] uA)" "see amp.supply_current" uA] \
        [list "block area" "A15" "[format %.0f [chargeamp::blk::hand_area]] um2 (C_f, C_c and their spacing, the transistors under them)" "[measured amp.area] um2 drawn" um2] \
        [list "feedback capacitor area" "A15" "[format %.0f [dict get $h cf_area]] um2" "[measured amp.cf_area] um2 drawn" um2]]
    set T [dict get $b T]
    dict set o definitions "- **Settling bench** (blocks/chargeamp/bench.tcl, `tran`): two instances A and B on the same phases, each loaded by eight tap capacitors of 255 C_u whose bottom plates switch (ideal switches, 1 kohm: bench only) to vref in phase 1 and to the held sample in phase 2, plus C_p on sum and C_next on out. All eight taps get +-V_FS/2 of alternating sign cycle by cycle (the worst-case weight set: the full output step every cycle). Timing at 1 MS/s: phase 1 (az) [util::fmt [expr {($T/2 - [dict get $p t_nov])*1e9}] 3] ns, rst falls [util::fmt [expr {[dict get $p t_early]*1e9}] 3] ns before az, [util::fmt [expr {[dict get $p t_nov]*1e9}] 3] ns non-overlap, phase 2 (amp) [util::fmt [expr {($T/2 - [dict get $p t_nov])*1e9}] 3] ns. Full form 4 cycles, short form 2.
- **Settling error** (amp.settle_err): |out at the end of the last amplify phase - out after the phase is held 1 us (short form 0.5 us) longer| / V_o,pk, the larger of A and B, in %.
- **Sample rate** (amp.rate): the highest rate of 1, 2, 3, 4, 6, 8 MS/s at which the settling error meets its limit, log-linear between the last passing and the first failing rate; `>=R` when the highest rate run passes. The short form runs 1 MS/s only (so `>=1`).
- **Supply current** (amp.supply_current): the average vdd current of instance A over whole cycles, its bias reference included. **Slew** (amp.slew): vo falling from 80 % to 20 % of its move in the last amplify phase (information).
- **AC bench** (`ac`): the loop broken at the gate of the input device M1 (a gate: an exact break), DC closed through 1 GH with a level shift so that out sits at vref (at vref +- V_o,pk for amp.gain_edge), AC injected through 1 F. Amplify-phase network: S3 on, C_f, the taps' C_in to vref, C_p, C_next; loop gain T = -v(sum)/v(ai), open-loop gain A = -v(vo)/v(ai). amp.dc_gain is |A| at 10 Hz, amp.gbw its unity-gain frequency, amp.pm 180 deg + phase of T where |T| = 1. Reset-phase network: S1 on (unity feedback onto sum, C_L1 = C_in + C_f + C_p), amp.pm_reset.
- **Noise** (amp.noise): a closed instance per phase, .noise integrated from f_s/10 (CDS removes what is slower) to 1 GHz: amplify phase at out, plus the reset-phase sample at sum carried to the output by 1/beta, added in power.
- **CDS** (amp.cds_offset, amp.nocds_offset): zero input; a 10 mV offset planted in series with vcm of one instance against one without; the output change with the CDS phases, and with CDS off (S3 closed in both phases, S2 never: C_f reset by S1).
- **Monte Carlo** (amp.offset_raw, amp.offset_mc): tt_mm (process and mismatch), fixed seeds 1..30 (short form 1..8), two cycles at zero input: raw input offset = v(sum) - vcm at the end of the reset phase; residual output offset = out - vref at the end of the amplify phase. amp.offset_mc holds |mean| + 3 sigma of the residual.
- Conditions: VDD 1.2 V; the points the table holds for this block (settling, AC and noise rows: tt, ss, ff, fs, sf at -40, 27, 85 C on the schematic, tt, ss, ff at -40, 27, 85 C on the extracted netlist; CDS: tt, ss, ff at -40, 27, 85 C; Monte Carlo: tt at 27 C) from `libs.tech/combined/sky130.lib.spice`; 'extracted' is the C-only extraction of the drawn block (parallel fingers merged, parasitic capacitances kept)."
    set mcf [util::build chargeamp mc.tsv]
    if {[file exists $mcf]} {
        set r [spec::row amp.offset_mc]
        set pt "[dict get $r corners]_mm [dict get $r temps] C"
        set rows [spec::read_tsv $mcf]
        set t "point\tseed\tabs_residual_mV\traw_input_offset_mV\tresidual_output_offset_mV\n"
        foreach x $rows {
            set v [dict get $x residual_output_offset_mV]
            append t "$pt\t[dict get $x seed]\t[expr {[string is double -strict $v] ? [format %.4f [expr {abs($v)}]] : $v}]\t[dict get $x raw_input_offset_mV]\t$v\n"
        }
        file mkdir [datasheet::outdir]
        util::spit [datasheet::outdir chargeamp_mc_runs.tsv] $t
        dict set o mc [dict create tsv [datasheet::outdir chargeamp_mc_runs.tsv] group {point} \
            cols [list [list abs_residual_mV "|residual output offset| after CDS" mV <= [spec::limit amp.offset_mc] lin]] \
            notes [list [util::build chargeamp mc_summary.txt]] \
            about "Fixed seeds 1..[llength $rows] of the mismatch section at [dict get $r corners], [dict get $r temps] C (full form 30 runs, short form 8). The limit of amp.offset_mc ([spec::limit amp.offset_mc] mV, half an 8-bit output LSB) holds |mean| + 3 sigma of the residual, not a single run: the line in the histogram marks it for scale. The raw input offset that CDS removes is drawn below (amp.offset_raw, information)."]
    }
    dict set o faults [util::build chargeamp faults.tsv]
    set about "Cell `chargeamp` below (drawn by blocks/chargeamp/layout.tcl in Magic, no kit cells): C_f's MIM units and C_c along the top, the transistors in rows under the plates, inside an n-tap ring on vdd (pfets) and a p-tap ring on vss (nfets). "
    set f [util::build chargeamp layout area.txt]
    if {[file exists $f]} { append about "Drawn: [string trim [util::slurp $f]]." }
    set sign {}
    foreach f [list [util::build chargeamp layout drc report.txt] [util::build chargeamp layout lvs report.txt] [util::build chargeamp layout guard_ring.txt]] {
        if {[file exists $f]} { lappend sign [string trim [util::slurp $f]] }
    }
    if {[llength $sign]} { append about "\n\nDRC (Magic drc(full), KLayout sky130A_mr.drc FEOL+BEOL), LVS (netgen) and the guard-ring rule (lib/signoff/rules.tcl):\n\n```\n[join $sign \n]\n```" }
    dict set o layout [dict create gds [util::build chargeamp layout gds chargeamp.gds] cell chargeamp about $about texts 0]
    return $o
}

proc ::chargeamp::sheet::hand {id c t} { return [chargeamp::blk::hand_figure $id] }

# The points a netlist's decks ran at: {corner temp} in the table's order.
proc ::chargeamp::sheet::ran_points {src} {
    set pts {}
    foreach c $util::corners {
        foreach t {-40 27 85} {
            if {[file exists [util::build chargeamp sim_$src $c wave_ac_$t.txt]] || [file exists [util::build chargeamp sim_$src $c wave_tran_$t.txt]]} {
                lappend pts [list $c $t]
            }
        }
    }
    return $pts
}

# An ngspice wrdata file (wr_singlescale, wr_vecnames) as a list of rows, its header first.
proc ::chargeamp::sheet::read_wave {path} {
    set rows {}
    foreach l [split [util::slurp $path] \n] {
        set l [string trim $l]
        if {$l ne ""} { lappend rows [regexp -all -inline {\S+} $l] }
    }
    return $rows
}

# Bode table: frequency, |A|, |T| and phase of T (amplify phase), |T1| and phase (reset phase),
# per netlist and point.  Returns the number of curves.
proc ::chargeamp::sheet::bode_table {path} {
    set o "netlist\tpoint\tf_Hz\tA_dB\tT_dB\tT_deg\tT1_dB\tT1_deg\n"
    set n 0
    foreach src {schematic pex} {
        foreach pt [ran_points $src] {
            lassign $pt c t
            set f [util::build chargeamp sim_$src $c wave_ac_$t.txt]
            if {![file exists $f]} continue
            set rows [read_wave $f]
            if {[lindex $rows 0] ne {frequency Adb Tdb Tph T1db T1ph}} { util::progress chargeamp "datasheet" "unexpected columns in $f: [lindex $rows 0]"; continue }
            foreach r [lrange $rows 1 end] {
                lassign $r fr a tdb tph t1db t1ph
                append o "[expr {$src eq "pex" ? "extracted" : $src}]\t$c ${t}C\t$fr\t$a\t$tdb\t$tph\t$t1db\t$t1ph\n"
            }
            incr n
        }
    }
    if {$n} { util::spit $path $o }
    return $n
}

# Settling table: the last cycle of the 1 MS/s settling deck (the reset phase, then the amplify
# phase and the hold after it), time from the rise of amp in ns; out of both instances and its
# settling error |out(t) - out(end of the hold)| / V_o,pk in % (amplify phase only).  The deck's
# timing is that of blk::sim (full form 4 cycles and a 1 us hold, short form 2 and 0.5 us).
proc ::chargeamp::sheet::settle_table {path short} {
    set s [chargeamp::blk::sizes]
    set b [chargeamp::blk::bench_params]
    set T [expr {1e-6}]; set n [expr {$short ? 2 : 4}]; set text [expr {$short ? 0.5e-6 : 1e-6}]
    set tn [dict get $b tn]
    set t2 [expr {($n - 1)*$T + $T/2}]
    set tnom [expr {$n*$T - $tn - 2e-9}]
    set tend [expr {$tnom + $text}]
    set vopk [dict get $s vopk]
    set o "netlist\tpoint\tinstance\tt_ns\tout_V\terr_pct\n"
    set n_ok 0
    foreach src {schematic pex} {
        foreach pt [ran_points $src] {
            lassign $pt c t
            set f [util::build chargeamp sim_$src $c wave_tran_$t.txt]
            if {![file exists $f]} continue
            set rows [read_wave $f]
            if {[lrange [lindex $rows 0] 0 2] ne {time v(outa) v(outb)}} { util::progress chargeamp "datasheet" "unexpected columns in $f"; continue }
            set last [lindex $rows end]
            # a deck of another form than the one asked for: not drawn (its timing differs)
            if {abs([lindex $last 0] - $tend) > 2e-9} { util::progress chargeamp "datasheet" "$f ends at [lindex $last 0] s, not at $tend s ([expr {$short ? "short" : "full"}] form): not drawn"; continue }
            set fa [lindex $last 1]; set fb [lindex $last 2]
            set tp -1
            foreach r [lrange $rows 1 end] {
                lassign $r tt oa ob
                if {$tt < $t2 - $T/2 + 0.2e-6 || $tt > $tnom + 0.2e-6} continue
                # one point per 1 ns (the deck's steps are finer)
                if {$tt - $tp < 1e-9} continue
                set tp $tt
                set x [format %.2f [expr {($tt - $t2)*1e9}]]
                foreach inst {A B} v [list $oa $ob] fin [list $fa $fb] {
                    set e [expr {$tt >= $t2 ? [format %.4g [expr {max(1e-4, 100.0*abs($v - $fin)/$vopk)}]] : ""}]
                    append o "[expr {$src eq "pex" ? "extracted" : $src}]\t$c ${t}C\t$inst\t$x\t[format %.5f $v]\t$e\n"
                }
            }
            incr n_ok
        }
    }
    if {$n_ok} { util::spit $path $o }
    return $n_ok
}

proc ::chargeamp::sheet::data {dir opts} {
    set short [expr {[dict exists $opts short] && [dict get $opts short]}]
    # the CACE datasheet runs with the datasheet verb (its figures are a section below)
    chargeamp::blk::cace_run $opts
    set s [chargeamp::blk::sizes]; set p [chargeamp::blk::sizes p]
    set b [chargeamp::blk::bench_params]
    set plots {}
    set J {apply {{args} { datasheet::ja [lmap a $args {datasheet::js $a}] }}}
    set tsv [file join $dir bode.tsv]
    if {[bode_table $tsv]} {
        set pml [spec::limit amp.pm]
        set spec [datasheet::jo kind [datasheet::js lines] out [datasheet::js [file join $dir bode.png]] data [datasheet::js $tsv] \
            x [datasheet::js f_Hz] xlabel [datasheet::js "frequency (Hz)"] xscale [datasheet::js log] facet [datasheet::js netlist] color [datasheet::js point] \
            labels [datasheet::jo netlist [datasheet::js ""] point [datasheet::js ""]] size [datasheet::ja [list 11 8]] legend [datasheet::js figure] \
            panels [datasheet::ja [list \
                [datasheet::jo cols [{*}$J A_dB] ylabel [datasheet::js "open-loop gain |A| (dB)"] hlines [datasheet::ja [list \
                    [datasheet::jo y [datasheet::jn [spec::limit amp.dc_gain]] label [datasheet::js "amp.dc_gain limit [spec::limit amp.dc_gain] dB"]]]]] \
                [datasheet::jo cols [{*}$J T_dB] ylabel [datasheet::js "loop gain |T| (dB)"] hlines [datasheet::ja [list \
                    [datasheet::jo y [datasheet::jn 0] label [datasheet::js "0 dB: loop crossover"]]]]] \
                [datasheet::jo cols [{*}$J T_deg] ylabel [datasheet::js "phase of T (deg)"] hlines [datasheet::ja [list \
                    [datasheet::jo y [datasheet::jn [expr {$pml - 180}]] label [datasheet::js "phase margin $pml deg (amp.pm limit)"]]]]]]] \
            title [datasheet::js "chargeamp: open-loop gain and amplify-phase loop gain (schematic and extracted)"]]
        lappend plots [dict create file chargeamp/bode.png title "Bode plot, amplify-phase feedback network" spec $spec \
            caption "The AC bench's amplify-phase network (S3 on; C_f, the taps' C_in = [util::fmt [expr {[dict get $s cin]*1e12}] 4] pF, C_p, C_next = [util::fmt [expr {[dict get $p c_next]*1e12}] 3] pF; beta = [format %.3f [dict get $s beta]]), the loop broken at M1's gate, at each corner and temperature the table holds, on the schematic and on the extracted netlist. Top: open-loop gain A = -v(vo)/v(ai) (amp.dc_gain at 10 Hz, amp.gbw where it crosses 0 dB). Middle and bottom: the loop gain T = -v(sum)/v(ai) and its phase; the phase margin (amp.pm) is the distance of the phase above -180 deg where |T| crosses 0 dB; the dashed line is the phase at which the margin would equal its limit. Below about 1 kHz |T| bends down at several corners, most at 85 C: leakage onto the summing node (the off switches) and the bench's DC path take over there; no figure is read there (A_0 is read on A at 10 Hz, the margin at the crossover). Hand: A_0 [format %.1f [dict get [chargeamp::blk::sizes hand] a0]] dB, f_u [util::fmt [expr {[dict get [chargeamp::blk::sizes hand] fu]*1e-6}] 3] MHz, phase margin [format %.0f [dict get [chargeamp::blk::sizes hand] pm2]] deg (A9, A14)."]
        set pr [spec::limit amp.pm_reset]
        set spec [datasheet::jo kind [datasheet::js lines] out [datasheet::js [file join $dir bode_reset.png]] data [datasheet::js $tsv] \
            x [datasheet::js f_Hz] xlabel [datasheet::js "frequency (Hz)"] xscale [datasheet::js log] facet [datasheet::js netlist] color [datasheet::js point] \
            labels [datasheet::jo netlist [datasheet::js ""] point [datasheet::js ""]] size [datasheet::ja [list 11 5.6]] legend [datasheet::js figure] \
            panels [datasheet::ja [list \
                [datasheet::jo cols [{*}$J T1_dB] ylabel [datasheet::js "loop gain |T| (dB)"] hlines [datasheet::ja [list \
                    [datasheet::jo y [datasheet::jn 0] label [datasheet::js "0 dB: loop crossover"]]]]] \
                [datasheet::jo cols [{*}$J T1_deg] ylabel [datasheet::js "phase of T (deg)"] hlines [datasheet::ja [list \
                    [datasheet::jo y [datasheet::jn [expr {$pr - 180}]] label [datasheet::js "phase margin $pr deg (amp.pm_reset limit)"]]]]]]] \
            title [datasheet::js "chargeamp: reset-phase loop gain (unity feedback onto sum)"]]
        lappend plots [dict create file chargeamp/bode_reset.png title "Bode plot, reset-phase loop" spec $spec \
            caption "The same bench's reset-phase network: S1 closes vo onto sum (unity feedback) and the op-amp drives C_L1 = C_in + C_f + C_p = [util::fmt [expr {[dict get $s cl1]*1e12}] 4] pF, the heavier load; amp.pm_reset is read where |T| crosses 0 dB. Hand: crossover [util::fmt [expr {[dict get [chargeamp::blk::sizes hand] fc1]*1e-6}] 3] MHz, phase margin [format %.0f [dict get [chargeamp::blk::sizes hand] pm1]] deg (A9)."]
    }
    set tsv [file join $dir settle.tsv]
    if {[settle_table $tsv $short]} {
        set lim [spec::limit amp.settle_err]
        set tph [expr {(0.5e-6 - [dict get $b tn] - 2e-9)*1e9}]
        set spec [datasheet::jo kind [datasheet::js lines] out [datasheet::js [file join $dir settle.png]] data [datasheet::js $tsv] \
            x [datasheet::js t_ns] xlabel [datasheet::js "time from the start of the amplify phase (ns)"] facet [datasheet::js netlist] \
            color [datasheet::js point] style [datasheet::js instance] \
            labels [datasheet::jo netlist [datasheet::js ""] point [datasheet::js ""] instance [datasheet::js "instance"]] size [datasheet::ja [list 13 7]] legend [datasheet::js figure] \
            vlines [datasheet::ja [list [datasheet::jo x [datasheet::jn $tph] label [datasheet::js "end of the amplify phase (sampled)"]]]] \
            panels [datasheet::ja [list \
                [datasheet::jo cols [{*}$J out_V] ylabel [datasheet::js "out (V)"] hlines [datasheet::ja [list \
                    [datasheet::jo y [datasheet::jn [dict get $p vref]] label [datasheet::js "vref"]]]]] \
                [datasheet::jo cols [{*}$J err_pct] ylabel [datasheet::js "|out - final| / V_o,pk (%)"] yscale [datasheet::js log] hlines [datasheet::ja [list \
                    [datasheet::jo y [datasheet::jn $lim] label [datasheet::js "amp.settle_err limit $lim %"]]]]]]] \
            title [datasheet::js "chargeamp: settling at 1 MS/s, full-scale step (last cycle of the bench)"]]
        lappend plots [dict create file chargeamp/settle.png title "Settling transient at 1 MS/s" spec $spec \
            caption "The last cycle of the settling bench at 1 MS/s, every corner and temperature the table holds, on the schematic and on the extracted netlist: the reset phase (out held at vref = [format %.3f [dict get $p vref]] V) and the amplify phase from t = 0, in which the two instances (solid A, dashed B) step in opposite directions to vref +- V_o,pk (the full-scale step of the worst-case weight set: all eight taps at full scale of one sign). Bottom: the settling error against the final value (the output after the phase is held [expr {$short ? "0.5" : "1"}] us longer), floored at 1e-4 %; row amp.settle_err reads it at the dash-dotted line, the end of the phase. [expr {$short ? "Short form: two cycles." : "Full form: four cycles."}]"]
    }
    set mcf [util::build chargeamp mc.tsv]
    if {[file exists $mcf]} {
        set r [spec::row amp.offset_raw]
        set tsv [file join $dir mc_raw.tsv]
        set t "point\tseed\traw_input_offset_mV\n"
        foreach x [spec::read_tsv $mcf] { append t "[dict get $r corners]_mm [dict get $r temps] C\t[dict get $x seed]\t[dict get $x raw_input_offset_mV]\n" }
        util::spit $tsv $t
        set spec [datasheet::jo kind [datasheet::js hist] out [datasheet::js [file join $dir mc_raw.png]] data [datasheet::js $tsv] \
            value [datasheet::js raw_input_offset_mV] group [{*}$J point] xlabel [datasheet::js "raw input offset v(sum) - vcm (mV)"] \
            scale [datasheet::js lin] title [datasheet::js "chargeamp: Monte Carlo, raw input offset (removed by CDS)"]]
        lappend plots [dict create file chargeamp/mc_raw.png title "Monte Carlo: raw input offset (removed by CDS)" spec $spec \
            caption "The op-amp's input offset in each Monte Carlo run (v(sum) - vcm at the end of the reset phase; row amp.offset_raw holds its sigma, information). CDS stores it on C_f; what is left at the output is the residual histogram in the Monte Carlo section."]
    }
    set secs {}
    set f [util::build chargeamp cds.txt]
    if {[file exists $f]} { lappend secs [list "Correlated double sampling" "A planted 10 mV input offset with the CDS phases and with CDS off (rows amp.cds_offset, amp.nocds_offset):\n\n```\n[string trim [util::slurp $f]]\n```"] }
    set md ""
    foreach src {schematic pex} {
        set f [util::build chargeamp sim_$src.txt]
        if {[file exists $f]} { append md "```\n[string trim [util::slurp $f]]\n```\n" }
    }
    if {$md ne ""} { lappend secs [list "Bench figures of each point" "What the settling and AC decks printed per netlist, corner and temperature (the settling error at each rate run, the current, the slew, and the AC figures: a0 open-loop DC gain in dB, gbw its unity-gain frequency, fc2/ph2 the amplify-phase loop crossover and phase there, fc1/ph1 the reset-phase loop, a0_hi/a0_lo the DC gain at the ends of the swing, vn2/vn1 the integrated noise of the two phases in V rms):\n\n$md"] }
    set ran [util::build chargeamp cace ran.txt]
    set cf [util::build chargeamp cace_figures.tsv]
    set md "Benches ran: [expr {[file exists $ran] ? [string trim [util::slurp $ran]] : "ngspice decks (blocks/chargeamp/bench.tcl)"}].\n"
    if {[file exists $cf]} {
        append md "\n| result | condition | value |\n|---|---|---|\n"
        foreach l [lrange [split [string trim [util::slurp $cf]] \n] 1 end] { append md "| [join [split $l \t] { | }] |\n" }
    }
    lappend secs [list "CACE datasheet (parameter ca_settle, schematic)" $md]
    set f [util::build chargeamp size.txt]
    if {[file exists $f]} { lappend secs [list "Hand analysis (oddtap size chargeamp)" "```\n[string trim [util::slurp $f]]\n```"] }
    return [dict create plots $plots sections $secs]
}
