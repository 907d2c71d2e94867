# MDAC: the description its datasheet is built from (lib/datasheet; the hook is explained in
# lib/datasheet/README.md).  describe: text, pins, sizes, definitions, Monte Carlo, faults,
# layout; hand: the hand figure of a table row; data: the tables its plots are drawn from (the
# charge benches' tables, the extraction's per-bit report) and the CACE run of the datasheet verb.
package require oddtap::util
package require oddtap::spec
package require oddtap::datasheet
if {[info commands ::mdac::blk::sizes] eq ""} { source [file join [util::root] blocks mdac block.tcl] }

namespace eval ::mdac::sheet {}

proc ::mdac::sheet::describe {} {
    set s [mdac::blk::sizes]
    set b [mdac::blk::bench_params]
    set N [dict get $s p bits]; set nu [expr {(1 << $N) - 1}]
    set tsu [expr {[dict get [mdbench::timing [dict get $b fs]] tsu]*1e9}]
    set o [dict create title "mdac: ${N}-bit + sign binary-weighted MIM capacitor MDAC (one tap, sky130A, 1.2 V)"]
    dict set o what "The multiplying DAC of one filter tap: it turns the held sample on `vin` into a charge on the charge amplifier's virtual ground `sum`, weighted by the tap's ${N}-bit code and sign from the gain-cell memory. $nu unit capacitors (`cap_mim_m3_1`, W = L = [dict get $s w] um, [util::fmt [expr {[dict get $s cu]*1e15}] 4] fF) form binary-weighted bits (bit k owns 2^k units) in a common-centroid [dict get $s nc] x [dict get $s nr] array inside a ring of dummies; their top plates are all `sum`, their bottom plates are switched between `vref` and the node X by static bit switches (native `nfet_03v3_nvt`), and X is switched by the two phases between rails that the sign switches tie to `vin` and `vref`. The charge into `sum` from the end of p1 to the end of p2 is\n\n    Q = (1 - 2 sign) * code * C_u,eff * (vin - vref)\n\nwith C_u,eff = [util::fmt [expr {[dict get $s cue]*1e15}] 4] fF by hand (the unit with its top-side parasitic). The charge amplifier must release its clamp no later than p1 falls and sample no later than p2 falls.\n\nSized by the hand analysis (docs/hand-analysis.md sec. 3, equations M1..M16); every figure below is the tool's output."
    set pins [list \
        [list vin in "held sample, [dict get $b vin_lo] .. [dict get $b vin_hi] V, from a source of <= [util::fmt [dict get $s p r_src]] ohm (the delay line's tap)"] \
        [list vref in "[dict get $b vref] V: the zero of the product"] \
        [list sum inout "to the charge amplifier's virtual ground (every unit's top plate)"]]
    for {set k 0} {$k < $N} {incr k} {
        lappend pins [list b$k in "weight bit $k ([expr {1 << $k}] unit[expr {$k ? "s" : ""}]), 0 / [dict get $b vdd] V from the weight memory, stable [util::fmt $tsu 3] ns before p1 rises until p2 falls"]
    }
    lappend pins [list sign in "1: negative weight (the phases swap vin and vref)"] \
        [list p1 in "reference phase (X at vref for a positive weight)"] [list p2 in "transfer phase (X at vin for a positive weight)"] \
        [list vdd inout "1.2 V (the bit and sign inverters)"] [list vss inout "0 V; the dummies' plates and the switches' bulk"]
    dict set o pins $pins
    # hand figure -> chosen, with the equation
    set wmm [expr {[sizing::mm_coeff sw_mm_cmim]/([dict get $s p e_mm]/(3.0*sqrt($nu))) - [sizing::cap_param sw_cap_mim_dw]*1e6}]
    set area "-"
    foreach x [spec::results mdac] { if {[dict get $x id] eq "mdac.area"} { set area [dict get $x measured] } }
    dict set o sizes [list \
        [list "unit capacitor side" "M4 (capm.1), M2b" "max(capm.1, matching [format %.3f $wmm] um); [dict get $s wref] um if the libs.ref coefficient held" "[dict get $s w] um" um] \
        [list "unit capacitance C_u" M1 "[util::fmt [expr {[dict get $s cu]*1e15}] 4] fF (area and fringe of the model)" "$nu units" fF] \
        [list "effective unit C_u,eff" M9 "C_u + [util::fmt [expr {[dict get $s cr]*1e15}] 3] fF top-side parasitic = [util::fmt [expr {[dict get $s cue]*1e15}] 4] fF" "extracted: see the per-bit parasitic" fF] \
        [list "unit mismatch sigma_u" "M2, M3" "[format %.4f [expr {[dict get $s su]*100}]] % (limit of M3: 3 sigma_u sqrt($nu) <= [dict get $s p e_mm] LSB)" "3-sigma full-scale weight error [format %.3f [dict get $s e3]] LSB" "%"] \
        [list "array" "M7, M8" "pitch [util::fmt [dict get $s px] 4] x [util::fmt [dict get $s py] 4] um; [dict get $s nc] x [dict get $s nr] units, LSB at the centre, bits in point-symmetric pairs" "[expr {[dict get $s nc]+2}] x [expr {[dict get $s nr]+2}] sites with the dummy ring" "-"] \
        [list "sign and phase switch width" "M11, M12, M13" "tau <= [util::fmt [expr {[dict get $s taumax]*1e9}] 4] ns with R_src [util::fmt [dict get $s p r_src] 3] ohm, worst R'_on [util::fmt [expr {[dict get $s rmax]/1e3}] 4] kohm*um" "[dict get $s wsh] um (L [dict get $s p l_sw] um)" um] \
        [list "bit switch widths S_b = S_n" "M12, M13" "the bit's share of tau_max over its 2^k units (at least [dict get $s p w_min] um)" "[join [dict get $s wb] {, }] um" um] \
        [list "inverters (bits, sign)" "-" "minimum: the loads are gates" "nfet_01v8_lvt 0.42/0.15, pfet_01v8_hvt 0.84/0.15" um] \
        [list "block area" M16 "[format %.1f [dict get $s area_total]] um2 (array [format %.1f [dict get $s area]] um2 + switch rows [util::fmt [dict get $s hsw] 4] um high)" "$area um2 drawn" um2]]
    set lim [spec::limit mdac.dnl]
    dict set o definitions "- **Charge bench** (blocks/mdac/bench.tcl): an ideal integrator stands for the charge amplifier (bench only; C_f = [dict get $b cf] F), vin and vref through R_src = [util::fmt [dict get $s p r_src]] ohm, the bits through [dict get $b r_bit] ohm, at f_s = [util::fmt [expr {[dict get $b fs]/1e6}] 3] MHz; each cycle's transferred charge is the integrator's output step from the end of p1 to the end of p2 times C_f. Sign 0, vin = vref + V_FS/2 = [dict get $b vin_hi] V unless named.
- **Weights, DNL, INL** (mdac.dnl, mdac.inl): the charge of each code less that of code 0, in LSB of the endpoint line (LSB = (Q(full scale) - Q(0))/$nu). INL(code) = that minus the code; DNL(code) = its step from code - 1 minus 1 LSB; the rows hold the largest magnitude over all codes. Full form: every code measured. Short form: the bit weights measured and every code built from them by superposition (full scale and 2^(N-1)-1 are measured too, and the residual against superposition is in the bench report).
- **Sign symmetry** (mdac.sign_sym): the largest |Q(code, +) + Q(code, -)| over 0, the bit codes, 2^(N-1)-1 and full scale, at both input extremes, in LSB.
- **Effective unit** (mdac.c_unit): LSB charge / (vin - vref), information beside hand C_u and C_u,eff.
- **Switch path resistance** (mdac.ron_path): DC, p2 on, MSB selected: (V(MSB plate) - V(vin))/I for a 0.1 uA probe over vin = V_lo .. V_hi.
- **kT/C noise** (mdac.ktc_noise): ngspice .noise of the transferred charge in the p1 and the p2 state (full scale), added in power (CDS samples both), in LSB of C_u V_pk.
- **Extracted parasitic per bit** (mdac.par_bit): C-only extraction (Magic, cthresh 0), coupling between each bit's plate net and sum; the part proportional to the bit's units is a gain term, the rest (the row) moves the weights.
- **Monte Carlo** (mdac.mc_dnl, mdac.mc_inl, mdac.unit_sigma, mdac.dnl_sigma): tt_mm (every unit and switch its own mismatch draw), fixed seeds, bit weights by superposition. The unit sigma is pooled over the bits and seeds (Var(w_k/2^k - 1) = sigma_u^2 (2^-k - 1/$nu)) and taken at its upper 95 % bound; dnl_sigma is ($lim LSB - nominal DNL) / (sigma_u sqrt($nu)).
- Conditions: VDD 1.2 V; corners tt, ss, ff, fs, sf (`libs.tech/combined/sky130.lib.spice`) at -40, 27, 85 C; 'extracted' is the C-only extraction of the whole MDAC with every coupling kept."
    # Monte Carlo runs with the point they ran at (mc.tsv holds the runs; the corner is the row's)
    set mcf [util::build mdac mc.tsv]
    if {[file exists $mcf]} {
        set r [spec::row mdac.mc_dnl]
        set pt "[dict get $r corners]_mm [dict get $r temps] C"
        set rows [spec::read_tsv $mcf]
        set t "point\tseed\tDNL_LSB\tINL_LSB\n"
        foreach x $rows { append t "$pt\t[dict get $x seed]\t[dict get $x DNL_LSB]\t[dict get $x INL_LSB]\n" }
        file mkdir [datasheet::outdir]
        util::spit [datasheet::outdir mdac_mc_runs.tsv] $t
        dict set o mc [dict create tsv [datasheet::outdir mdac_mc_runs.tsv] group {point} \
            cols [list [list DNL_LSB "largest DNL magnitude of a run" LSB <= [spec::limit mdac.mc_dnl] lin] \
                       [list INL_LSB "largest INL magnitude of a run" LSB <= [spec::limit mdac.mc_inl] lin]] \
            notes [list [util::build mdac mc_summary.txt]] \
            about "Fixed seeds 1..[llength $rows] of the mismatch section at [dict get $r corners], [dict get $r temps] C (capacitor and switch mismatch); each run's bit weights give every code by superposition. Full form 30 runs, short form 8."]
    }
    dict set o faults [util::build mdac faults.tsv]
    set about "Cell `mdac` below (drawn by blocks/mdac/layout.tcl in Magic, no kit cells): the unit array with its dummy ring, the met2 bit buses in the channel, the switch and inverter rows at the bottom. "
    foreach f [list [util::build mdac layout area.txt]] { if {[file exists $f]} { append about "Drawn: [string trim [util::slurp $f]]." } }
    set sign {}
    foreach f [list [util::build mdac layout drc report.txt] [util::build mdac layout lvs report.txt] [util::build mdac layout common_centroid.txt]] {
        if {[file exists $f]} { lappend sign [string trim [util::slurp $f]] }
    }
    if {[llength $sign]} { append about "\n\nDRC (Magic drc(full), KLayout sky130A_mr.drc FEOL+BEOL), LVS (netgen) and the common-centroid rule (lib/signoff/rules.tcl):\n\n```\n[join $sign \n]\n```" }
    dict set o layout [dict create gds [util::build mdac layout gds mdac.gds] cell mdac about $about texts 0]
    return $o
}

proc ::mdac::sheet::hand {id c t} { return [mdac::blk::hand_figure $id $c $t] }

# Every code's INL and DNL of each charge run of this build, from its table of charges
# (charges_SOURCE_CORNER_T.tsv): the long form measures every code (tags c0..c<full>); the short
# form measures the bit weights and builds every code by superposition, as the figures are.
proc ::mdac::sheet::code_table {path} {
    set N [dict get [mdac::blk::sizes] p bits]; set full [expr {(1 << $N) - 1}]
    set o "netlist\tpoint\tcode\tinl\tdnl\n"
    set n 0
    foreach src {schematic pex} { foreach c $util::corners { foreach t {-40 27 85} {
        set f [util::build mdac charges_${src}_${c}_$t.tsv]
        if {![file exists $f]} continue
        set q [dict create]
        foreach l [split [util::slurp $f] \n] {
            if {[string match #* $l] || [string match tag* $l]} continue
            lassign [split $l \t] tag code sg vin fc
            if {[string is double -strict $fc]} { dict set q $tag $fc }
        }
        set codes {}
        if {[dict exists $q c0] && [dict exists $q c$full]} {
            set z [dict get $q c0]; set lsb [expr {([dict get $q c$full] - $z)/double($full)}]
            for {set k 0} {$k <= $full} {incr k} {
                if {![dict exists $q c$k]} { set codes {}; break }
                lappend codes [expr {([dict get $q c$k] - $z)/$lsb}]
            }
        } elseif {[dict exists $q z+] && [dict exists $q f+]} {
            set z [dict get $q z+]; set lsb [expr {([dict get $q f+] - $z)/double($full)}]
            set w {}
            for {set k 0} {$k < $N} {incr k} { if {[dict exists $q b$k+]} { lappend w [expr {([dict get $q b$k+] - $z)/$lsb}] } }
            if {[llength $w] == $N} {
                for {set k 0} {$k <= $full} {incr k} {
                    set v 0.0
                    for {set i 0} {$i < $N} {incr i} { if {($k >> $i) & 1} { set v [expr {$v + [lindex $w $i]}] } }
                    lappend codes $v
                }
            }
        }
        if {![llength $codes]} continue
        for {set k 0} {$k <= $full} {incr k} {
            set inl [expr {[lindex $codes $k] - $k}]
            set dnl [expr {$k ? [lindex $codes $k] - [lindex $codes $k-1] - 1.0 : "NA"}]
            append o "[expr {$src eq "pex" ? "extracted" : $src}]\t$c ${t}C\t$k\t[format %.5f $inl]\t[expr {$dnl eq "NA" ? "" : [format %.5f $dnl]}]\n"
            incr n
        }
    } } }
    if {!$n} { return 0 }
    util::spit $path $o
    return 1
}

# The extraction's per-bit report (build/mdac/pex/par_bit.txt) as a table: {bit units per_unit_fF nonprop_LSB}
proc ::mdac::sheet::par_table {path} {
    set f [util::build mdac pex par_bit.txt]
    if {![file exists $f]} { return 0 }
    set o "panel\tbit\tvalue\n"
    set n 0
    foreach l [split [util::slurp $f] \n] {
        if {![regexp {^b(\d+)\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)$} $l -> k nu cp pu rt np npl]} continue
        append o "coupling to sum per unit (fF)\tb$k\t$pu\n"
        append o "not proportional to the units (LSB)\tb$k\t$npl\n"
        incr n
    }
    if {!$n} { return 0 }
    util::spit $path $o
    return 1
}

proc ::mdac::sheet::data {dir opts} {
    set short [expr {[dict exists $opts short] && [dict get $opts short]}]
    # the CACE datasheet runs with the datasheet verb (its figures are a section below)
    mdac::blk::cace_run $opts
    set s [mdac::blk::sizes]
    set lim [spec::limit mdac.dnl]; set liminl [spec::limit mdac.inl]
    set plots {}
    set tsv [file join $dir codes.tsv]
    if {[code_table $tsv]} {
        set hl {apply {{l} { datasheet::ja [list [datasheet::jo y [datasheet::jn $l] label [datasheet::js "limit +-$l LSB"]] [datasheet::jo y [datasheet::jn -$l]]] }}}
        set spec [datasheet::jo kind [datasheet::js lines] out [datasheet::js [file join $dir codes.png]] data [datasheet::js $tsv] \
            x [datasheet::js code] xlabel [datasheet::js code] facet [datasheet::js netlist] color [datasheet::js point] \
            labels [datasheet::jo netlist [datasheet::js ""] point [datasheet::js ""]] \
            panels [datasheet::ja [list \
                [datasheet::jo cols [datasheet::ja [list [datasheet::js inl]]] ylabel [datasheet::js "INL (LSB)"] hlines [{*}$hl $liminl]] \
                [datasheet::jo cols [datasheet::ja [list [datasheet::js dnl]]] ylabel [datasheet::js "DNL (LSB)"] hlines [{*}$hl $lim]]]] \
            title [datasheet::js "mdac: weight error against code (schematic and extracted, every corner and temperature)"]]
        lappend plots [dict create file mdac/codes.png title "Weight error against code" spec $spec \
            caption "INL and DNL of every code (endpoint LSB) at each corner and temperature, on the schematic and on the extracted netlist; the dashed lines are the limits of rows mdac.inl and mdac.dnl. [expr {$short ? "Short form: every code built from the measured bit weights (superposition)." : "Full form: every code measured by the charge bench."}] The nominal design has no mismatch: what shows is the switches' and the layout's systematic error."]
    }
    set tsv [file join $dir par_bit.tsv]
    if {[par_table $tsv]} {
        set pl [spec::limit mdac.par_bit]
        set spec [datasheet::jo kind [datasheet::js bars] out [datasheet::js [file join $dir par_bit.png]] data [datasheet::js $tsv] \
            x [datasheet::js bit] cols [datasheet::ja [list [datasheet::js value]]] facet [datasheet::js panel] \
            labels [datasheet::jo value [datasheet::js extracted] panel [datasheet::js ""]] xlabel [datasheet::js bit] \
            hlines [datasheet::ja [list \
                [datasheet::jo y [datasheet::jn [expr {[dict get $s cr]*1e15}]] label [datasheet::js "hand M9 top-side parasitic per unit"] facet [datasheet::js "coupling to sum per unit (fF)"]] \
                [datasheet::jo y [datasheet::jn $pl] label [datasheet::js "limit +-$pl LSB (mdac.par_bit)"] facet [datasheet::js "not proportional to the units (LSB)"]] \
                [datasheet::jo y [datasheet::jn -$pl] facet [datasheet::js "not proportional to the units (LSB)"]]]] \
            title [datasheet::js "mdac: extracted parasitic between each bit's plates and sum"]]
        lappend plots [dict create file mdac/par_bit.png title "Extracted parasitic per bit" spec $spec \
            caption "From the C-only extraction: left, each bit's plate-to-sum coupling divided by its units (a gain term when equal for every bit; the hand figure M9 counts only the met4 strap over the plate margin); right, what is left after taking away the bit's units times the mean per-unit coupling, in LSB: that part moves the weights (row mdac.par_bit holds its largest magnitude)."]
    }
    set secs {}
    # in a fixed order (the runner records runs as they finish): netlist, corner, temperature
    set rank {apply {{l} { lassign $l src c t; list [lsearch {schematic pex} $src] [lsearch $::util::corners $c] $t }}}
    set wl {}
    foreach src {schematic pex} {
        set f [util::build mdac weights_$src.txt]
        if {![file exists $f]} continue
        foreach l [split [string trim [util::slurp $f]] \n] { if {$l ne ""} { lappend wl [list {*}[{*}$rank $l] $l] } }
    }
    set wt [join [lmap x [lsort -integer -index 0 [lsort -integer -index 1 [lsort -integer -index 2 $wl]]] {lindex $x 3}] \n]
    if {$wt ne ""} { lappend secs [list "Bit weights of each charge run" "```\n[string trim $wt]\n```"] }
    set f [util::build mdac ron_path.tsv]
    if {[file exists $f]} {
        set md "| corner | T (C) | R at V_lo (kohm) | R at V_hi (kohm) | largest (kohm) |\n|---|---|---|---|---|\n"
        set rs [lmap r [spec::read_tsv $f] {list [lsearch $::util::corners [dict get $r corner]] [dict get $r temp] $r}]
        foreach x [lsort -integer -index 0 [lsort -integer -index 1 $rs]] { append md "| [join [dict values [lindex $x 2]] { | }] |\n" }
        lappend secs [list "Switch path resistance over the signal range" "vin -> sign switch -> phase switch -> MSB switch -> MSB plate (row mdac.ron_path, limit [spec::limit mdac.ron_path] kohm).\n\n$md"]
    }
    set f [util::build mdac noise.txt]
    if {[file exists $f]} { lappend secs [list "kT/C noise" [string trim [util::slurp $f]]] }
    set ran [util::build mdac cace ran.txt]
    set cf [util::build mdac cace_figures.tsv]
    set md "Benches ran: [expr {[file exists $ran] ? [string trim [util::slurp $ran]] : "ngspice decks (blocks/mdac/bench.tcl)"}].\n"
    if {[file exists $cf]} {
        append md "\n| result | condition | value |\n|---|---|---|\n"
        foreach l [lrange [split [string trim [util::slurp $cf]] \n] 1 end] { append md "| [join [split $l \t] { | }] |\n" }
    }
    lappend secs [list "CACE datasheet (schematic)" $md]
    set f [util::build mdac size.txt]
    if {[file exists $f]} { lappend secs [list "Hand analysis (oddtap size mdac)" "```\n[string trim [util::slurp $f]]\n```"] }
    return [dict create plots $plots sections $secs]
}
