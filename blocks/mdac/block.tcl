# MDAC: the tool's verbs for this block (size, schematic, sim, layout, drc, lvs, pex, views,
# faults, datasheet).  Every step writes under build/mdac/ and records the figures it measures
# in build/mdac/results.tsv against spec/table.tsv.
package require oddtap::util
package require oddtap::spec
package require oddtap::spice
package require oddtap::xschem
package require oddtap::magic
package require oddtap::signoff
source [file join [util::root] lib signoff rules.tcl]
source [file join [file dirname [info script]] size.tcl]
source [file join [file dirname [info script]] bench.tcl]

namespace eval ::mdac::blk {
    variable nv sky130_fd_pr__nfet_03v3_nvt
}

proc ::mdac::blk::dir {args} { return [util::build mdac {*}$args] }

proc ::mdac::blk::ports {N} {
    set p {{vin in} {vref in} {sum inout}}
    for {set k 0} {$k < $N} {incr k} { lappend p [list b$k in] }
    lappend p {sign in} {p1 in} {p2 in} {vdd inout} {vss inout}
    return $p
}

# ---------------------------------------------------------------- size
proc ::mdac::blk::size {opts} {
    set over {}
    if {[dict exists $opts bits]} { dict set over bits [dict get $opts bits] }
    set r [mdac::switches $over [dict get $opts jobs]]
    # everything derived from an earlier design point no longer applies
    foreach f [glob -nocomplain -directory [dir] *] {
        if {[file tail $f] ni {cace}} { file delete -force $f }
    }
    set keep [dict create]
    foreach k {p cu cue cr cbp su e3 w px py nc nr vpk ktc array_w array_h area area_total wsh wb rmax tau ioff eleak dvx qvin cx taumax ntau ts tp2 cg hsw aref wref e3ref} {
        dict set keep $k [dict get $r $k]
    }
    dict set keep place [placement [dict get $r nc] [dict get $r nr] [dict get $r p bits]]
    util::spit [dir sizes.tcl] [list set sizes $keep]\n
    set rep "[sizing::report mdac $r][mdac::ron_report $r]"
    util::spit [dir size.txt] $rep
    puts -nonewline $rep
    return $r
}

proc ::mdac::blk::sizes {} {
    set f [dir sizes.tcl]
    if {![file exists $f]} { size [dict create jobs 0] }
    set sizes {}
    source $f
    return $sizes
}

# ---------------------------------------------------------------- placement (common centroid)
# Sites (c r) of the (nc+2) x (nr+2) lattice; the ring is dummy.  The LSB sits at the centre;
# every other bit takes point-symmetric pairs (c r) <-> (C-1-c R-1-r), so each bit's centroid is
# the array's.  The pairs of the left half (columns left of the centre, and the centre column
# above the centre) are dealt to the bits in proportion (largest-remainder sequence along the
# columns), with the bits that own fewer pairs than there are columns kept to one column each,
# so no column carries more than the track limit of bits.  Returns dict "c,r" -> net (b<k> | dum).
proc ::mdac::blk::placement {nc nr N} {
    set C [expr {$nc + 2}]; set R [expr {$nr + 2}]
    set cc [expr {($C - 1)/2}]; set rc [expr {($R - 1)/2}]
    set pl [dict create]
    for {set c 0} {$c < $C} {incr c} { for {set r 0} {$r < $R} {incr r} { dict set pl $c,$r dum } }
    dict set pl $cc,$rc b0
    # left-half sites, column by column (serpentine), then the centre column's upper half
    set sites {}
    for {set c 1} {$c < $cc} {incr c} {
        set rows {}
        for {set r 1} {$r <= $nr} {incr r} { lappend rows $r }
        if {$c % 2 == 0} { set rows [lreverse $rows] }
        foreach r $rows { lappend sites [list $c $r] }
    }
    set csites {}
    for {set r [expr {$rc + 1}]} {$r <= $nr} {incr r} { lappend csites [list $cc $r] }
    # pairs per bit: 2^(k-1) for k >= 1
    set need [dict create]
    for {set k 1} {$k < $N} {incr k} { dict set need $k [expr {1 << ($k - 1)}] }
    # the centre column takes the bit whose pair count equals its length if there is one
    set ncs [llength $csites]
    set cbit ""
    dict for {k n} $need { if {$n == $ncs} { set cbit $k } }
    if {$cbit ne ""} {
        foreach s $csites { dict set pl [join $s ,] b$cbit }
        dict unset need $cbit
    } else {
        set sites [concat $sites $csites]
    }
    # small bits (fewer pairs than a column has rows) each in one column, spread over the columns
    set ncol [expr {$cc - 1}]
    set big {}; set small {}
    dict for {k n} $need { if {2*$n < $nr && $ncol > 1} { lappend small $k } else { lappend big $k } }
    set taken [dict create]
    set col 1
    set step [expr {max(1, $ncol / max(1, [llength $small]))}]
    foreach k [lsort -integer -decreasing $small] {
        set n [dict get $need $k]
        # n sites spread over the rows of column col
        set rows {}
        for {set i 0} {$i < $n} {incr i} { lappend rows [expr {1 + int(($i + 0.5)*$nr/double($n))}] }
        foreach r $rows { dict set pl $col,$r b$k; dict set taken $col,$r 1 }
        set col [expr {(($col - 1 + $step) % $ncol) + 1}]
    }
    set free [lmap s $sites {expr {[dict exists $taken [join $s ,]] ? [continue] : $s}}]
    # largest-remainder dealing of the big bits along the free sites
    set tot 0; dict for {k n} $need { if {$k in $big} { incr tot $n } }
    if {$tot != [llength $free]} { util::fail "mdac placement: $tot pairs for [llength $free] sites" }
    set got [dict create]
    foreach k $big { dict set got $k 0 }
    set i 0
    foreach s $free {
        incr i
        set best ""; set bv -1e9
        foreach k $big {
            set v [expr {$i*[dict get $need $k]/double($tot) - [dict get $got $k]}]
            if {$v > $bv && [dict get $got $k] < [dict get $need $k]} { set bv $v; set best $k }
        }
        dict incr got $best
        dict set pl [join $s ,] b$best
    }
    # mirror
    dict for {key net} $pl {
        lassign [split $key ,] c r
        if {$c < $cc || ($c == $cc && $r > $rc)} {
            if {$net ne "dum"} { dict set pl [expr {$C-1-$c}],[expr {$R-1-$r}] $net }
        }
    }
    # checks: counts, symmetry
    set cnt [dict create]
    dict for {key net} $pl { dict incr cnt $net }
    for {set k 0} {$k < $N} {incr k} {
        if {![dict exists $cnt b$k] || [dict get $cnt b$k] != (1 << $k)} { util::fail "mdac placement: bit $k has [expr {[dict exists $cnt b$k] ? [dict get $cnt b$k] : 0}] units" }
    }
    return $pl
}

# Distinct bit nets per column (the routing tracks a column needs).
proc ::mdac::blk::column_nets {pl C} {
    set out {}
    for {set c 0} {$c < $C} {incr c} {
        set s {}
        dict for {key net} $pl {
            lassign [split $key ,] cc r
            if {$cc == $c && $net ne "dum" && $net ni $s} { lappend s $net }
        }
        lappend out [lsort -dictionary $s]
    }
    return $out
}

# ---------------------------------------------------------------- schematic
# Device list: 2^N-1 weight units and the dummy ring (each unit its own instance: its own
# mismatch), the bit switches and inverters, the sign and phase switches.
# over: fault hooks (half_msb: the MSB's units at half capacitance).
proc ::mdac::blk::devices {s {over {}}} {
    set N [dict get $s p bits]
    set w [dict get $s w]
    set l_sw [dict get $s p l_sw]
    set devs {}
    set cap sky130_fd_pr/cap_mim_m3_1.sym
    set iu 0; set id 0
    foreach key [lsort -dictionary [dict keys [dict get $s place]]] {
        set net [dict get $s place $key]
        if {$net eq "dum"} {
            lappend devs [list $cap CD$id "W=$w L=$w MF=1 model=cap_mim_m3_1 spiceprefix=X" [list c0 dt$id c1 vss]]
            incr id
        } else {
            set k [string range $net 1 end]
            set L $w
            set dw [expr {[sizing::cap_param sw_cap_mim_dw]*1e6}]
            if {([dict exists $over half_msb] && $k == $N - 1) || ([dict exists $over half_unit] && $k == $N - 1 && ![info exists halved])} {
                # (fault) half the capacitance: (L + dw) halved
                set L [format %.3f [expr {($w + $dw)/2.0 - $dw}]]
                set halved 1
            }
            lappend devs [list $cap CU$iu "W=$w L=$L MF=1 model=cap_mim_m3_1 spiceprefix=X" [list c0 sum c1 bp$k]]
            incr iu
        }
    }
    set nvs sky130_fd_pr/nfet_03v3_nvt.sym
    set nva "L=$l_sw nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X"
    for {set k 0} {$k < $N} {incr k} {
        set wk [lindex [dict get $s wb] $k]
        lappend devs [list $nvs MSB$k "W=$wk $nva" [list D x G b$k S bp$k B vss]]
        lappend devs [list $nvs MSN$k "W=$wk $nva" [list D vref G bn$k S bp$k B vss]]
        lappend devs {*}[inverter IB$k b$k bn$k]
    }
    set ws [dict get $s wsh]
    lappend devs [list $nvs MA1 "W=$ws $nva" {D vin G sign S ra B vss}]
    lappend devs [list $nvs MA0 "W=$ws $nva" {D vref G sgn S ra B vss}]
    lappend devs [list $nvs MB1 "W=$ws $nva" {D vref G sign S rb B vss}]
    lappend devs [list $nvs MB0 "W=$ws $nva" {D vin G sgn S rb B vss}]
    lappend devs [list $nvs MP1 "W=$ws $nva" {D ra G p1 S x B vss}]
    lappend devs [list $nvs MP2 "W=$ws $nva" {D rb G p2 S x B vss}]
    lappend devs {*}[inverter IS sign sgn]
    return $devs
}

# A static inverter: nfet_01v8_lvt and pfet_01v8_hvt, minimum sizes (the loads are gates).
proc ::mdac::blk::inverter {name in out} {
    return [list \
        [list sky130_fd_pr/nfet_01v8_lvt.sym ${name}N "W=[inv_size wn] L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X" [list D $out G $in S vss B vss]] \
        [list sky130_fd_pr/pfet_01v8_hvt.sym ${name}P "W=[inv_size wp] L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X" [list D $out G $in S vdd B vdd]]]
}
proc ::mdac::blk::inv_size {k} { return [dict get {wn 0.42 wp 0.84} $k] }

# Write the schematic + symbol and netlist it.  Returns dict sim lvs (netlist paths).
proc ::mdac::blk::schematic {{s {}} {tag ""} {over {}}} {
    if {$s eq ""} { set s [sizes] }
    set d [dir xschem$tag]
    file mkdir $d
    set ports [ports [dict get $s p bits]]
    xschem::sch [file join $d mdac.sch] $ports [devices $s $over]
    xschem::sym [file join $d mdac.sym] $ports
    util::progress mdac "schematic$tag" "netlisting"
    set sim [xschem::netlist [file join $d mdac.sch] [dir netlist$tag] mdac 0]
    set lvs [xschem::netlist [file join $d mdac.sch] [dir netlist$tag] mdac_lvs 1]
    return [dict create sim $sim lvs $lvs]
}

proc ::mdac::blk::netlist {source} {
    switch $source {
        schematic {
            set f [dir netlist mdac.spice]
            if {![file exists $f]} { schematic }
            return $f
        }
        pex {
            set f [dir pex mdac_pex.spice]
            if {![file exists $f]} { pex {} }
            return $f
        }
        default { util::fail "mdac: benches run on 'schematic' or 'pex' netlists, not '$source'" }
    }
}

# ---------------------------------------------------------------- benches
# Bench parameters: levels from the sizing, timing from the table's sample rate.
proc ::mdac::blk::bench_params {} {
    set s [sizes]
    set lo [dict get $s p v_lo]; set vfs [dict get $s p vfs]
    set N [dict get $s p bits]
    set nu [expr {(1 << $N) - 1}]
    # C_f: the full-scale charge moves the ideal integrator's output by about 1 V
    set cf [format %.3g [expr {$nu*[dict get $s cue]*$vfs/2.0}]]
    return [dict create vdd [dict get $s p vdd] vref [expr {$lo + $vfs/2.0}] vin_hi [expr {$lo + $vfs}] vin_lo $lo \
        vsum 0.6 r_src [dict get $s p r_src] r_bit 500 fs [dict get $s p fs] bits $N cf $cf]
}

# The cycles of a run.  kind short: 0, the single-bit codes, full scale and 2^(N-1)-1 at sign 0;
# 0, the MSB and full scale at sign 1; full scale of both signs at the low input.  long: the
# other single-bit codes and 2^(N-1)-1 at sign 1, then every code at sign 0.  mc: 0, the
# single-bit codes and full scale.  The first cycle (code 0) starts the bench and is not used.
# Returns list of {code sign vin tag}.
proc ::mdac::blk::cycles {kind} {
    set b [bench_params]
    set N [dict get $b bits]; set full [expr {(1 << $N) - 1}]; set half [expr {(1 << ($N-1)) - 1}]
    set hi [dict get $b vin_hi]; set lo [dict get $b vin_lo]
    set c [list [list 0 0 $hi start]]
    lappend c [list 0 0 $hi z+]
    for {set k 0} {$k < $N} {incr k} { lappend c [list [expr {1 << $k}] 0 $hi b$k+] }
    lappend c [list $full 0 $hi f+]
    if {$kind eq "mc"} { return $c }
    lappend c [list $half 0 $hi h+]
    lappend c [list 0 1 $hi z-] [list [expr {1 << ($N-1)}] 1 $hi b[expr {$N-1}]-] [list $full 1 $hi f-]
    lappend c [list $full 0 $lo fl+] [list $full 1 $lo fl-]
    if {$kind eq "long"} {
        for {set k 0} {$k < $N - 1} {incr k} { lappend c [list [expr {1 << $k}] 1 $hi b$k-] }
        lappend c [list $half 1 $hi h-]
        for {set code 0} {$code <= $full} {incr code} { lappend c [list $code 0 $hi c$code] }
    }
    return $c
}

# reltol 1e-4: the charges agree with 1e-5 to 1e-4 LSB (checked on the tt deck)
proc ::mdac::blk::sim_options {} { return ".option reltol=1e-4 method=gear" }

proc ::mdac::blk::charge_jobs {points source kind {cellfile ""} {tag ""} {mc 0} {seeds {}}} {
    set b [bench_params]
    if {$cellfile eq ""} { set cellfile [netlist $source] }
    set cyc [lmap c [cycles $kind] {lrange $c 0 2}]
    # one deck per corner, its temperatures in a loop
    set bycorner [dict create]
    foreach pt $points { dict lappend bycorner [lindex $pt 0] [lindex $pt 1] }
    set jobs {}
    dict for {c ts} $bycorner {
        dict set b temps $ts
        set body [mdbench::body $cellfile mdac $cyc $b]
        if {$mc} {
            foreach seed $seeds {
                set d [spice::deck [dir mc$tag ${c} seed$seed] q $c [lindex $ts 0] $body mc 1 seed $seed options [sim_options]]
                lappend jobs [dict create deck $d block mdac label "monte carlo $c [join $ts /]C seed $seed$tag" corner $c temps $ts source $source seed $seed kind $kind]
            }
        } else {
            set d [spice::deck [dir sim$tag ${source}_$c] q $c [lindex $ts 0] $body options [sim_options]]
            lappend jobs [dict create deck $d block mdac label "charge $kind $source $c [join $ts /]C$tag" corner $c temps $ts source $source kind $kind]
        }
    }
    return $jobs
}

# Figures of one charge run: dict with q (tag -> charge), lsb, w (bit weights, LSB), dnl, inl,
# sym (sign symmetry), sup (superposition residual), cu (effective unit, F).
proc ::mdac::blk::charge_figures {job tp} {
    set b [bench_params]
    set N [dict get $b bits]; set full [expr {(1 << $N) - 1}]
    set cyc [cycles [dict get $job kind]]
    set q [mdbench::charges [dict get $job figures] [llength $cyc] $tp]
    set qt [dict create]
    foreach c $cyc x $q { dict set qt [lindex $c 3] $x }
    set out [dict create q $qt ok 0]
    if {[dict get $job rc] != 0} { return $out }
    foreach x [dict values $qt] { if {![string is double -strict $x]} { return $out } }
    set z [dict get $qt z+]
    set lsb [expr {([dict get $qt f+] - $z)/double($full)}]
    set w {}
    for {set k 0} {$k < $N} {incr k} { lappend w [expr {([dict get $qt b$k+] - $z)/$lsb}] }
    # every code's charge: measured (long form) or from the bit weights (superposition)
    set codes {}
    if {[dict exists $qt c0]} {
        set z0 [dict get $qt c0]
        set lsb [expr {([dict get $qt c$full] - $z0)/double($full)}]
        for {set c 0} {$c <= $full} {incr c} { lappend codes [expr {([dict get $qt c$c] - $z0)/$lsb}] }
    } else {
        for {set c 0} {$c <= $full} {incr c} {
            set v 0.0
            for {set k 0} {$k < $N} {incr k} { if {($c >> $k) & 1} { set v [expr {$v + [lindex $w $k]}] } }
            lappend codes $v
        }
    }
    set dnl 0.0; set inl 0.0
    for {set c 0} {$c <= $full} {incr c} {
        set inl [expr {max($inl, abs([lindex $codes $c] - $c))}]
        if {$c > 0} { set dnl [expr {max($dnl, abs([lindex $codes $c] - [lindex $codes $c-1] - 1.0))}] }
    }
    # superposition check: full scale and 2^(N-1)-1 against their bits
    set half [expr {(1 << ($N-1)) - 1}]
    set sup 0.0
    foreach {tag code} [list f+ $full h+ $half] {
        if {![dict exists $qt $tag]} continue
        set v 0.0
        for {set k 0} {$k < $N} {incr k} { if {($code >> $k) & 1} { set v [expr {$v + [lindex $w $k]}] } }
        set sup [expr {max($sup, abs(([dict get $qt $tag] - $z)/$lsb - $v))}]
    }
    # sign symmetry: Q(+) + Q(-) of the same code and input, in LSB
    set sym 0.0
    set tags {z f h fl}
    for {set k 0} {$k < $N} {incr k} { lappend tags b$k }
    foreach t $tags {
        if {![dict exists $qt $t+] || ![dict exists $qt $t-]} continue
        set sym [expr {max($sym, abs([dict get $qt $t+] + [dict get $qt $t-])/abs($lsb))}]
    }
    set vpk [expr {[dict get $b vin_hi] - [dict get $b vref]}]
    return [dict create q $qt ok 1 lsb $lsb w $w codes $codes dnl $dnl inl $inl sup $sup sym $sym cu [expr {$lsb/$vpk}]]
}

# Points of the table for the MDAC's charge rows, optionally narrowed by --corner/--temp.
proc ::mdac::blk::points {opts {id mdac.dnl}} {
    set r [spec::row $id]
    set cs [split [dict get $r corners] ,]
    set ts [split [dict get $r temps] ,]
    if {[dict exists $opts corner]} { set cs [list [dict get $opts corner]] }
    if {[dict exists $opts temp]}   { set ts [list [dict get $opts temp]] }
    set pts {}
    foreach c $cs { foreach t $ts { lappend pts [list $c $t] } }
    return $pts
}

# Charges of every cycle of a run as a table (the transferred charge of each code).
proc ::mdac::blk::charge_table {job f tp path} {
    set b [bench_params]
    set o "# MDAC transferred charge, [dict get $job source] [dict get $job corner] $tp C (vref [dict get $b vref] V)\n"
    append o "tag\tcode\tsign\tvin_V\tcharge_fC\tcharge_LSB\n"
    foreach c [cycles [dict get $job kind]] {
        lassign $c code sg vin tag
        if {$tag eq "start"} continue
        set q [dict get $f q $tag]
        set l [expr {[dict get $f ok] ? [format %.4f [expr {$q/[dict get $f lsb]}]] : "NA"}]
        append o "$tag\t$code\t$sg\t$vin\t[expr {[string is double -strict $q] ? [format %.6g [expr {$q*1e15}]] : "NA"}]\t$l\n"
    }
    util::spit $path $o
}

proc ::mdac::blk::sim {opts} {
    set source [dict get $opts source]
    if {$source eq "layout"} { util::fail "mdac: benches run on 'schematic' or 'pex' netlists" }
    set short [dict get $opts short]
    set whole [expr {![dict exists $opts corner] && ![dict exists $opts temp]}]
    set kind [expr {$short ? "short" : "long"}]
    set jobs [charge_jobs [points $opts] $source $kind]
    set extra {}
    if {$source eq "schematic" && $whole} {
        set extra [concat [mc_jobs $short] [noise_jobs] [ron_jobs]]
    }
    set all [spice::run [concat $jobs $extra] [dict get $opts jobs]]
    set mcres {}; set noise {}; set ron {}; set charge {}
    foreach j $all {
        if {[dict exists $j seed]} { lappend mcres $j } elseif {[dict exists $j noise]} { lappend noise $j } \
        elseif {[dict exists $j ron]} { lappend ron $j } else { lappend charge $j }
    }
    set summ ""
    foreach j $charge {
        set c [dict get $j corner]
        if {[dict get $j rc] != 0} { util::progress mdac "sim FAILED" [dict get $j label] "see [file rootname [dict get $j deck]].log" }
        foreach t [dict get $j temps] {
            set f [charge_figures $j $t]
            charge_table $j $f $t [dir charges_${source}_${c}_$t.tsv]
            if {![dict get $f ok]} {
                foreach id {mdac.dnl mdac.inl mdac.sign_sym mdac.c_unit} { spec::record mdac $id $c $t $source NA }
                continue
            }
            spec::record mdac mdac.dnl $c $t $source [format %.4f [dict get $f dnl]]
            spec::record mdac mdac.inl $c $t $source [format %.4f [dict get $f inl]]
            spec::record mdac mdac.sign_sym $c $t $source [format %.4f [dict get $f sym]]
            spec::record mdac mdac.c_unit $c $t $source [format %.5g [expr {[dict get $f cu]*1e15}]]
            append summ "$source $c $t C: LSB [format %.5g [expr {[dict get $f lsb]*1e15}]] fC; weights [join [lmap x [dict get $f w] {format %.4f $x}] { }]; DNL [format %.4f [dict get $f dnl]] INL [format %.4f [dict get $f inl]] LSB; sign symmetry [format %.4f [dict get $f sym]] LSB; superposition residual [format %.4f [dict get $f sup]] LSB\n"
        }
    }
    util::spit [dir weights_$source.txt] $summ
    if {[llength $mcres]} { mc_record $mcres }
    if {[llength $noise]} { noise_record $noise }
    if {[llength $ron]} { ron_record $ron }
    if {$source eq "pex"} { pex_verdict }
}

# ---------------------------------------------------------------- Monte Carlo (capacitor mismatch)
# Fixed seeds 1..n of the kit's mismatch section (tt_mm: every unit capacitor, and every switch,
# with its own draw) at the row's corner; each run measures the bit weights (superposition gives
# every code's DNL and INL).  The unit sigma is pooled over the bits and seeds:
#   eps_k = w_k/2^k - 1,  Var(eps_k) = sigma_u^2 (1/2^k - 1/(2^N - 1))  (w normalized to full scale)
# and the DNL limit is stated in sigma of the largest-variance transition (2^(N-1)-1 -> 2^(N-1)):
#   sigma_DNL = sigma_u sqrt(2^N - 1) LSB.
proc ::mdac::blk::mc_seeds {short} { return [expr {$short ? 8 : 30}] }
proc ::mdac::blk::mc_jobs {short {cellfile ""} {tag ""}} {
    set r [spec::row mdac.mc_dnl]
    set n [mc_seeds $short]
    set seeds {}
    for {set i 1} {$i <= $n} {incr i} { lappend seeds $i }
    return [charge_jobs [list [list [dict get $r corners] [dict get $r temps]]] schematic mc $cellfile $tag 1 $seeds]
}

proc ::mdac::blk::mc_record {jobs} {
    set b [bench_params]
    set N [dict get $b bits]; set full [expr {(1 << $N) - 1}]
    set o "seed\tDNL_LSB\tINL_LSB\tweights_LSB\n"
    set s2 0.0; set nd 0; set worst_dnl 0.0; set worst_inl 0.0; set bad 0; set dnls {}
    foreach j [lsort -command {apply {{a b} {expr {[dict get $a seed] - [dict get $b seed]}}}} $jobs] {
        set f [charge_figures $j [lindex [dict get $j temps] 0]]
        if {![dict get $f ok]} { incr bad; append o "[dict get $j seed]\tNA\tNA\tNA\n"; continue }
        append o "[dict get $j seed]\t[format %.4f [dict get $f dnl]]\t[format %.4f [dict get $f inl]]\t[join [lmap x [dict get $f w] {format %.4f $x}] { }]\n"
        set worst_dnl [expr {max($worst_dnl, [dict get $f dnl])}]
        set worst_inl [expr {max($worst_inl, [dict get $f inl])}]
        lappend dnls [dict get $f dnl]
        for {set k 0} {$k < $N} {incr k} {
            set e [expr {[lindex [dict get $f w] $k]/double(1 << $k) - 1.0}]
            set s2 [expr {$s2 + $e*$e/(1.0/(1 << $k) - 1.0/$full)}]
            incr nd
        }
    }
    set j0 [lindex $jobs 0]
    set c [dict get $j0 corner]; set t [lindex [dict get $j0 temps] 0]
    if {$bad || $nd == 0} {
        foreach id {mdac.mc_dnl mdac.mc_inl mdac.unit_sigma mdac.dnl_sigma} { spec::record mdac $id $c $t schematic NA }
        util::spit [dir mc.tsv] $o
        return
    }
    set su [expr {sqrt($s2/$nd)}]
    # upper 95 % bound of sigma from nd degrees of freedom (large-sample chi-square)
    set suu [expr {$su*(1.0 + 1.645/sqrt(2.0*$nd))}]
    set sdnl [expr {$suu*sqrt($full)}]
    # the systematic DNL of the nominal schematic at this point, measured by the charge bench
    set sys 0.0
    foreach r [spec::results mdac] {
        if {[dict get $r id] eq "mdac.dnl" && [dict get $r corner] eq $c && [dict get $r temp] eq $t && [dict get $r source] eq "schematic" && [string is double -strict [dict get $r measured]]} {
            set sys [dict get $r measured]
        }
    }
    set lim [spec::limit mdac.dnl]
    set nsig [expr {($lim - $sys)/$sdnl}]
    set hand [dict get [sizes] su]
    set rep "Monte Carlo (${c}_mm, $t C, fixed seeds 1..[llength $jobs], capacitor and switch mismatch): worst DNL [format %.4f $worst_dnl] LSB, worst INL [format %.4f $worst_inl] LSB\n"
    append rep "unit sigma pooled over $nd bit weights: [format %.4f [expr {$su*100}]] % (upper 95 % bound [format %.4f [expr {$suu*100}]] %; hand M2 [format %.4f [expr {$hand*100}]] %)\n"
    append rep "sigma of the largest DNL transition sigma_u*sqrt($full) = [format %.4f $sdnl] LSB: the $lim LSB limit less the nominal DNL ([format %.4f $sys]) is [format %.2f $nsig] sigma\n"
    util::spit [dir mc.tsv] $o
    util::spit [dir mc_summary.txt] $rep
    util::progress mdac "monte carlo" [string map {\n "; "} [string trim $rep]]
    spec::record mdac mdac.mc_dnl $c $t schematic [format %.4f $worst_dnl]
    spec::record mdac mdac.mc_inl $c $t schematic [format %.4f $worst_inl]
    spec::record mdac mdac.unit_sigma $c $t schematic [format %.4f [expr {$suu*100}]]
    spec::record mdac mdac.dnl_sigma $c $t schematic [format %.3f $nsig]
}

# A copy of the block's subckt with extra ports (internal nets brought out for a probe bench).
proc ::mdac::blk::probe_copy {file sub extra path} {
    set txt [string map {"\n+" " "} [util::slurp $file]]
    set out ""
    foreach line [split $txt \n] {
        if {[regexp -nocase "^\\.subckt\\s+$sub\\s+(.*)$" $line -> rest]} {
            append out ".subckt ${sub}_probe $rest [join $extra { }]\n"; continue
        }
        append out "$line\n"
    }
    util::spit $path $out
    return $path
}

# ---------------------------------------------------------------- kT/C noise (M5)
# .noise of the transferred charge: the ideal integrator (bench only; its DC path a noiseless
# resistor) on sum, full-scale code, in each phase's state (p1 on: plates at vref through A; p2
# on: plates at vin through B).  The charge noise of one state is C_f times the integrated
# output noise; CDS samples both states, so the variances add.
proc ::mdac::blk::noise_jobs {} {
    set r [spec::row mdac.ktc_noise]
    set c [dict get $r corners]; set t [dict get $r temps]
    set b [bench_params]
    set vdd [dict get $b vdd]; set N [dict get $b bits]; set cf [dict get $b cf]
    set cell [netlist schematic]
    set o "* MDAC kT/C noise, p1 then p2 state\n.include $cell\nVdd vdd 0 $vdd\nVvss vss 0 0\n"
    append o "Vref vref 0 [dict get $b vref]\nVin vin 0 DC [dict get $b vin_hi] AC 1\n"
    append o "Vp1 p1 0 $vdd\nVp2 p2 0 0\nVsg sign 0 0\n"
    set nets [dict create vin vin vref vref sum sum sign sign p1 p1 p2 p2 vdd vdd vss vss]
    for {set k 0} {$k < $N} {incr k} { append o "Vb$k b$k 0 $vdd\n"; dict set nets b$k b$k }
    append o "Vcm cm 0 [dict get $b vsum]\nEamp qo cm sum cm 1e7\nCf sum qo $cf\nRf sum qo 1e12 noisy=0\n"
    set l "Xdut"
    foreach p [mdbench::subckt_ports $cell mdac] { append l " [dict get $nets $p]" }
    append o "$l mdac\n.control\nnoise v(qo) Vin dec 20 10 1e12\nsetplot noise2\n"
    append o "let qn = onoise_total*$cf\necho \"@@ qn_p1 \$&qn\"\n"
    append o "alter Vp1 dc=0\nalter Vp2 dc=$vdd\nnoise v(qo) Vin dec 20 10 1e12\nsetplot noise4\n"
    append o "let qn = onoise_total*$cf\necho \"@@ qn_p2 \$&qn\"\n.endc\n"
    set d [spice::deck [dir noise] noise $c $t $o options ".option reltol=1e-5"]
    return [list [dict create deck $d block mdac label "kT/C noise $c ${t}C, p1 and p2 states" corner $c temp $t noise 1]]
}

proc ::mdac::blk::noise_record {jobs} {
    set s [sizes]
    set v 0.0; set ok 1; set parts {}
    set j [lindex $jobs 0]
    foreach st {p1 p2} {
        set q [expr {[dict exists $j figures qn_$st] ? [dict get $j figures qn_$st] : "NA"}]
        if {[dict get $j rc] != 0 || ![string is double -strict $q]} { set ok 0; continue }
        set v [expr {$v + $q*$q}]
        lappend parts "$st [format %.4g [expr {$q*1e18}]] aC"
    }
    set lsbq [expr {[dict get $s cu]*[dict get $s vpk]}]
    set n [expr {$ok ? [format %.4f [expr {sqrt($v)/$lsbq}]] : "NA"}]
    util::spit [dir noise.txt] "kT/C charge noise at [dict get $j corner] [dict get $j temp] C, full-scale code: [join $parts {, }]; both samples [expr {$ok ? [format %.4g [expr {sqrt($v)*1e18}]] : "NA"}] aC = $n LSB (LSB charge C_u V_pk [format %.4g [expr {$lsbq*1e18}]] aC; hand M5 [format %.4f [dict get $s ktc]] LSB)\n"
    spec::record mdac mdac.ktc_noise [dict get $j corner] [dict get $j temp] schematic $n
}

# ---------------------------------------------------------------- switch path resistance (M12, M13)
# DC: p2 on, sign 0, code 2^(N-1) (the MSB selected): the path vin -> S_b0 -> B -> S_p2 -> X ->
# S_b(MSB) -> MSB plate carries a 0.1 uA probe current; R = (V(plate) - V(vin))/I over the
# signal range, at every corner and temperature.
proc ::mdac::blk::ron_jobs {} {
    set b [bench_params]
    set vdd [dict get $b vdd]; set N [dict get $b bits]
    set cell [probe_copy [netlist schematic] mdac [list bp[expr {$N-1}]] [dir ron mdac_probe.spice]]
    set bycorner [dict create]
    foreach pt [points {} mdac.ron_path] { dict lappend bycorner [lindex $pt 0] [lindex $pt 1] }
    set jobs {}
    dict for {c ts} $bycorner {
        set o "* MDAC switch path resistance\n.include $cell\nVdd vdd 0 $vdd\nVvss vss 0 0\n"
        append o "Vref vref 0 [dict get $b vref]\nVin vin 0 [dict get $b vin_lo]\nVp1 p1 0 0\nVp2 p2 0 $vdd\nVsg sign 0 0\nVsum sum 0 [dict get $b vsum]\n"
        set nets [dict create vin vin vref vref sum sum sign sign p1 p1 p2 p2 vdd vdd vss vss bp[expr {$N-1}] pl]
        for {set k 0} {$k < $N} {incr k} { append o "Vb$k b$k 0 [expr {$k == $N-1 ? $vdd : 0}]\n"; dict set nets b$k b$k }
        append o "Ipr 0 pl 1e-7\n"
        set l "Xdut"
        foreach p [mdbench::subckt_ports $cell mdac_probe] { append l " [dict get $nets $p]" }
        append o "$l mdac_probe\n.control\n"
        foreach t $ts {
            set n [string map {- m} $t]
            append o "option temp=$t\ndc Vin [dict get $b vin_lo] [dict get $b vin_hi] 0.025\n"
            append o "let r = (v(pl) - v(vin))/1e-7\nlet rmax = vecmax(r)\necho \"@@ rmax_$n \$&rmax\"\n"
            append o "meas dc rlo find r at=[dict get $b vin_lo]\nmeas dc rhi find r at=[dict get $b vin_hi]\necho \"@@ rlo_$n \$&rlo\"\necho \"@@ rhi_$n \$&rhi\"\ndestroy all\n"
        }
        append o ".endc\n"
        set d [spice::deck [dir ron $c] ron $c [lindex $ts 0] $o options ".option reltol=1e-6"]
        lappend jobs [dict create deck $d block mdac label "switch path R $c [join $ts /]C" corner $c temps $ts ron 1]
    }
    return $jobs
}

proc ::mdac::blk::ron_record {jobs} {
    set o "corner\ttemp\tR_at_V_lo_kohm\tR_at_V_hi_kohm\tR_max_kohm\n"
    foreach j $jobs {
        set f [dict get $j figures]
        foreach t [dict get $j temps] {
            set n [string map {- m} $t]
            set v {}
            foreach k {rlo rhi rmax} {
                lappend v [expr {[dict get $j rc] == 0 && [dict exists $f ${k}_$n] && [string is double -strict [dict get $f ${k}_$n]] ? [format %.4g [expr {[dict get $f ${k}_$n]/1e3}]] : "NA"}]
            }
            lassign $v lo hi m
            append o "[dict get $j corner]\t$t\t$lo\t$hi\t$m\n"
            spec::record mdac mdac.ron_path [dict get $j corner] $t schematic $m
        }
    }
    util::spit [dir ron_path.tsv] $o
}

# lay.pex: every pex-source row of the block measured and passing.
proc ::mdac::blk::pex_verdict {} {
    set ok 1; set any 0
    foreach r [spec::results mdac] {
        if {[dict get $r source] ne "pex"} continue
        if {[dict get $r id] eq "lay.pex"} continue
        incr any
        if {[dict get $r pass] ne "1" && [dict get $r pass] ne "info"} { set ok 0 }
    }
    spec::record mdac lay.pex - - pex [expr {$any && $ok ? "pass" : "fail"}]
}

# ---------------------------------------------------------------- layout
proc ::mdac::blk::geom_params {{s {}}} {
    if {$s eq ""} { set s [sizes] }
    return [dict create w [dict get $s w] px [dict get $s px] py [dict get $s py] nc [dict get $s nc] nr [dict get $s nr] \
        place [dict get $s place] wb [dict get $s wb] wsh [dict get $s wsh] bits [dict get $s p bits]]
}

proc ::mdac::blk::layout {opts} {
    set d [dir layout]
    file delete -force $d
    set p [geom_params]
    util::progress mdac "layout" "drawing the array, its routing and the switch rows"
    set body "set g \[mdac::draw [list $p]\]\n"
    append body "lassign \[odt::bbox mdac\] w h\nputs \"RESULT bbox \$w \$h\"\n"
    append body "odt::write_gds mdac gds\nodt::write_lef mdac lef\nsave mdac\n"
    set r [magicflow::run mdac $d $body]
    lassign [dict get $r results bbox] w h
    set area [expr {$w*$h}]
    set s [sizes]
    util::spit [dir layout area.txt] [format "mdac %.3f x %.3f um = %.1f um2 (hand M16 %.1f um2: array %.1f um2 + switch row %.2f um high)\n" \
        $w $h $area [dict get $s area_total] [dict get $s area] [dict get $s hsw]]
    spec::record mdac mdac.area - - layout [format %.1f $area]
    util::progress mdac "layout" "[format %.3f $w] x [format %.3f $h] um = [format %.1f $area] um2"
    return $area
}

proc ::mdac::blk::need_layout {} {
    if {![file exists [dir layout mdac.mag]]} { layout {} }
}

# ---------------------------------------------------------------- DRC
proc ::mdac::blk::drc {opts} {
    need_layout
    set res [signoff::drc mdac [dir layout] [list mdac]]
    spec::record mdac lay.drc - - layout [dict get $res total]
    common_centroid
    return $res
}

# The project's common-centroid rule (lib/signoff/rules.tcl, row lay.common_centroid) on the
# drawn array: units grouped by their bottom plate's net (the switched plate is the weight's
# own net; the top plates are all sum).
proc ::mdac::blk::common_centroid {} {
    need_layout
    util::progress mdac "drc" "common-centroid rule on the unit array"
    set cc [signoff::rules::common_centroid [dir layout] mdac "" -plate bottom]
    set o "common centroid (units by bottom-plate net, tolerance [dict get $cc tol] um): [expr {[dict get $cc pass] ? "pass" : "FAIL"}]\n"
    append o "lattice pitch [dict get $cc pitch] um; dummies [dict get $cc dummies count], ring complete [dict get $cc dummies ring_complete]\n"
    dict for {net g} [dict get $cc groups] {
        append o "  $net: [dict get $g n_units] units, centroid ([dict get $g centroid_x], [dict get $g centroid_y]), offset [dict get $g offset_um] um\n"
    }
    foreach r [dict get $cc reasons] { append o "  reason: $r\n" }
    util::spit [dir layout common_centroid.txt] $o
    puts -nonewline $o
    spec::record mdac lay.common_centroid - - layout [expr {[dict get $cc pass] ? "pass" : "fail"}]
    return $cc
}

# ---------------------------------------------------------------- LVS
proc ::mdac::blk::lvs {opts} {
    need_layout
    set nl [schematic]
    set res [signoff::lvs mdac [dir layout] [list [list mdac [dict get $nl lvs] mdac]]]
    spec::record mdac lay.lvs - - layout [expr {[dict get $res clean] ? "clean" : "not-clean"}]
    return $res
}

# ---------------------------------------------------------------- PEX
# C-only extraction (every coupling kept, cthresh 0) for the weight benches; R+C for reference.
proc ::mdac::blk::pex {opts} {
    need_layout
    set files [signoff::pex mdac [dir layout] mdac [dir pex]]
    par_bit [lindex $files 0]
    return $files
}

# Extracted parasitic between each bit's plate net and sum (C-only netlist), split into what is
# proportional to the bit's units and what is not (row mdac.par_bit).  The per-unit part is a
# gain term; the rest moves the weights.  A second extraction of a probe drawing (each weight
# unit's plate its own net, cut from its track) gives each unit's own coupling to sum, and the
# bit nets' routing alone.
proc ::mdac::blk::sum_caps {file} {
    set c [dict create]
    foreach line [split [util::slurp $file] \n] {
        if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b v]} continue
        if {$a ne "sum" && $b ne "sum"} continue
        set n [expr {$a eq "sum" ? $b : $a}]
        set v [string map {f e-15 a e-18 p e-12} $v]
        if {![string is double -strict $v]} continue
        dict set c $n [expr {([dict exists $c $n] ? [dict get $c $n] : 0.0) + $v}]
    }
    return $c
}

proc ::mdac::blk::par_bit {pexfile} {
    set s [sizes]
    set N [dict get $s p bits]
    set c [sum_caps $pexfile]
    # the probe drawing
    set pd [dir pex probe]
    file delete -force $pd
    magicflow::run mdac $pd "set ::mdac::PROBE 1\nmdac::draw [list [geom_params]]\nsave mdac\n"
    set pf [lindex [signoff::pex mdac $pd mdac [file join $pd x]] 0]
    set pc [sum_caps $pf]
    set units {}; set route [dict create]
    dict for {n v} $pc {
        if {[string match u_* $n]} { lappend units $v } elseif {[regexp {^bp\d+$} $n]} { dict set route $n $v }
    }
    set tot 0.0; set nu 0
    for {set k 0} {$k < $N} {incr k} {
        set v [expr {[dict exists $c bp$k] ? [dict get $c bp$k] : 0.0}]
        set tot [expr {$tot + $v}]; incr nu [expr {1 << $k}]
    }
    set cbar [expr {$tot/$nu}]
    set lsb [expr {[dict get $s cu] + $cbar}]
    set o "extracted coupling between each bit's plates and sum (C-only, cthresh 0), hand M9 [format %.4f [expr {[dict get $s cr]*1e15}]] fF per unit\n"
    append o [format "%-5s %6s %11s %11s %13s %13s %11s\n" bit units C_par/fF per_unit/fF routing/fF non-prop/fF non-prop/LSB]
    set worst 0.0
    for {set k 0} {$k < $N} {incr k} {
        set n [expr {1 << $k}]
        set v [expr {[dict exists $c bp$k] ? [dict get $c bp$k] : 0.0}]
        set d [expr {$v - $n*$cbar}]
        set worst [expr {max($worst, abs($d)/$lsb)}]
        set r [expr {[dict exists $route bp$k] ? [dict get $route bp$k] : 0.0}]
        append o [format "%-5s %6d %11.4f %11.4f %13.4f %13.4f %11.4f\n" b$k $n [expr {$v*1e15}] [expr {$v/$n*1e15}] [expr {$r*1e15}] [expr {$d*1e15}] [expr {$d/$lsb}]]
    }
    if {[llength $units]} {
        set mu [expr {[tcl::mathop::+ {*}$units]/[llength $units]}]
        append o [format "per-unit plate coupling (probe extraction, %d units): mean %.4f fF, min %.4f, max %.4f fF\n" [llength $units] \
            [expr {$mu*1e15}] [expr {[tcl::mathfunc::min {*}$units]*1e15}] [expr {[tcl::mathfunc::max {*}$units]*1e15}]]
    }
    append o [format "effective unit after extraction C_u + C_par = %.4f fF (hand C_u,eff %.4f fF)\n" [expr {$lsb*1e15}] [expr {[dict get $s cue]*1e15}]]
    if {[dict exists $c vss]} { append o [format "sum to vss (dummies, spine, shields): %.2f fF\n" [expr {[dict get $c vss]*1e15}]] }
    util::spit [dir pex par_bit.txt] $o
    spec::record mdac mdac.par_bit - - pex [format %.4f $worst]
    return $worst
}

# ---------------------------------------------------------------- faults
# Spec fault (the MDAC-level data of tap.fault_half_msb): the MSB's units at half capacitance in
# a schematic copy, the charge bench at tt 27 C: the weight check (mdac.dnl, mdac.inl) must
# fail.  For information the same with a single MSB unit halved (a 0.5 LSB step).
# Layout faults through signoff::layout_faults (open, short, spacing cut, mis-sized switch),
# and a placement fault (two units of different bits swapped: the netlist is unchanged, so LVS
# stays clean; the common-centroid rule must catch it).
proc ::mdac::blk::faults {opts} {
    set s [sizes]
    set rows {}
    set N [dict get $s p bits]
    set jobs {}
    foreach {tag over} {_half_msb {half_msb 1} _half_unit {half_unit 1}} {
        set nl [schematic $s $tag $over]
        lappend jobs {*}[charge_jobs {{tt 27}} schematic short [dict get $nl sim] $tag]
    }
    # in a fixed order (the runner returns the runs as they finish)
    foreach j [lsort -command {apply {{a b} {string compare [dict get $a deck] [dict get $b deck]}}} [spice::run $jobs [dict get $opts jobs]]] {
        set f [charge_figures $j 27]
        set lim [spec::limit mdac.dnl]; set liminl [spec::limit mdac.inl]
        set ok [dict get $f ok]
        set seen [expr {$ok ? "DNL [format %.3f [dict get $f dnl]] INL [format %.3f [dict get $f inl]] LSB; MSB weight [format %.3f [lindex [dict get $f w] end]]" : "bench failed"}]
        set fails [expr {$ok && ([dict get $f dnl] > $lim || [dict get $f inl] > $liminl)}]
        if {[string match *half_msb* [dict get $j deck]]} {
            lappend rows [list "MSB unit capacitors at half capacitance (schematic)" "weight check (mdac.dnl/inl)" $seen [expr {$fails ? "yes" : "no"}]]
            set v [expr {$fails ? "fail" : "pass"}]
            spec::record mdac mdac.fault_half_msb tt 27 schematic $v
            spec::record mdac tap.fault_half_msb tt 27 schematic $v
        } else {
            lappend rows [list "one MSB unit at half capacitance (schematic), reported" "weight check (mdac.dnl/inl)" $seen info]
        }
    }
    # layout faults
    need_layout
    set nl [schematic]
    # the cells are drawn in one Magic run and read back from their files by the checking run
    # (Magic 8.3 extracts no native device from a cell painted in the same session once a
    # drc(full) check has run on it)
    set dd [dir faults_draw]
    file delete -force $dd
    set draw "mdac::draw [list [geom_params]] mdac\n"
    foreach k {open short spacing wide_switch swap} { append draw "mdac::fault $k f_$k\n" }
    magicflow::run mdac $dd $draw
    # DRC and LVS of every copy in runs of their own (signoff::drc, signoff::lvs), each reading
    # the cells from their files
    set cells {mdac f_open f_short f_spacing f_wide_switch}
    set lab [dict create mdac {"good block (control)" none} f_open {"net opened in layout (MSB bus cut)" LVS} \
        f_short {"net shorted in layout (MSB bus to the next)" LVS} f_spacing {"spacing cut (met1 at 0.10 um)" DRC} \
        f_wide_switch {"key device mis-sized in layout (MSB switch 2x wide)" {LVS property}}]
    set dr [signoff::drc mdac $dd $cells]
    set lv [signoff::lvs mdac $dd [lmap c $cells {list $c [dict get $nl lvs] mdac}]]
    set lrows {}
    foreach c $cells {
        lassign [dict get $lab $c] label exp
        set n 0
        regexp -line "^magic $c: (\\d+) \\(flattened (\\d+)\\)" [dict get $dr detail] -> a b
        set n [expr {max($a, $b)}]
        set rep [dict get $lv report]
        set clean [regexp -line "^$c: clean\$" $rep]
        set why ""
        if {!$clean && [regexp "(?n)^$c: NOT clean\n((?:    .*\n?)*)" $rep -> why]} { set why [string trim $why] }
        set lvtxt [expr {$clean ? "clean" : [lindex [split $why \n] 0]}]
        switch -- $exp {
            none           { set ok [expr {$n == 0 && $clean}]; set exp "none (control)" }
            LVS            { set ok [expr {!$clean}] }
            DRC            { set ok [expr {$n > 0}] }
            {LVS property} { set ok [expr {!$clean && [string match -nocase *propert* $why]}] }
        }
        lappend lrows [list $label $exp "drc=$n lvs=[string trim $lvtxt]" [expr {$ok ? "yes" : "no"}]]
    }
    lappend rows {*}$lrows
    # the placement fault: common centroid must fail on it, and pass on the good block
    set cc [signoff::rules::common_centroid $dd f_swap "" -plate bottom]
    set why [lindex [dict get $cc reasons] 0]
    lappend rows [list "two units of different bits swapped (placement)" "common-centroid rule" \
        [expr {[dict get $cc pass] ? "passed" : "failed: [string range $why 0 90]"}] [expr {[dict get $cc pass] ? "no" : "yes"}]]
    set o "fault\texpected catcher\tseen\tcaught\n"
    foreach r $rows { append o [join $r \t]\n }
    util::spit [dir faults.tsv] $o
    return $rows
}

# ---------------------------------------------------------------- views
# LEF from the layout; a behavioural Verilog model: the signed weight the MDAC applies, latched
# when p1 rises from b0..b7 and sign (x when a bit changes within the setup time before p1),
# and the charge in units of C_u*(vin - vref) as a real for a system model.
proc ::mdac::blk::views {opts} {
    need_layout
    set s [sizes]
    set N [dict get $s p bits]
    set tsu [expr {[dict get [mdbench::timing [dict get $s p fs]] tsu]*1e9}]
    set v [dir views mdac.v]
    set bl [join [lmap k [lsort -integer -decreasing [lmap k [lrange {0 1 2 3 4 5 6 7 8 9} 0 [expr {$N-1}]] {set k}]] {set x "b$k"}] ", "]
    set o "// mdac: behavioural model of the ${N}-bit + sign MDAC (oddtap-sizer, generated).\n"
    append o "// The weight is latched when p1 rises: w = (1 - 2*sign) * {b[expr {$N-1}]..b0}; a bit or sign that\n"
    append o "// changes less than T_SU before p1 rises makes it unknown.  The charge into sum from the\n"
    append o "// end of p1 to the end of p2 is w * C_U * (vin - vref) (C_U, volts as reals in the system model).\n"
    append o "`timescale 1ns/1ps\n"
    append o "module mdac #(parameter real T_SU = $tsu, parameter real C_U = [format %.4g [dict get $s cue]]) (\n"
    append o "    inout wire vin, inout wire vref, inout wire sum,\n"
    append o "    input wire [join [lmap k [lrange {0 1 2 3 4 5 6 7 8 9} 0 [expr {$N-1}]] {set x "b$k"}] {, input wire }],\n"
    append o "    input wire sign, input wire p1, input wire p2, inout wire vdd, inout wire vss);\n"
    append o "    wire \[[expr {$N-1}]:0\] code = {$bl};\n"
    append o "    integer weight = 0;\n    reg valid = 1'b0;\n    realtime t_chg = -1.0e9;\n"
    append o "    always @(code or sign) t_chg = \$realtime;\n"
    append o "    always @(posedge p1) begin\n"
    append o "        if (\$realtime - t_chg < T_SU || ^code === 1'bx || sign === 1'bx) valid = 1'b0;\n"
    append o "        else begin valid = 1'b1; weight = sign ? -code : code; end\n    end\nendmodule\n"
    util::spit $v $o
    set nl [schematic]
    set res [signoff::views mdac [dir layout] mdac [dict get $nl lvs] $v [dir views]]
    # vectors: every single-bit code of both signs, full scale, and a bit changed inside the setup time
    set tb [dir views tb_mdac.v]
    set t "`timescale 1ns/1ps\nmodule tb;\n  reg \[[expr {$N-1}]:0\] c = 0; reg sg = 0, p1 = 0, p2 = 0;\n  wire vin, vref, sum, vdd, vss;\n  integer errs = 0, i;\n"
    append t "  mdac dut(.vin(vin), .vref(vref), .sum(sum), [join [lmap k [lrange {0 1 2 3 4 5 6 7 8 9} 0 [expr {$N-1}]] {set x ".b$k\(c\[$k\])"}] {, }], .sign(sg), .p1(p1), .p2(p2), .vdd(vdd), .vss(vss));\n"
    append t "  task cyc(input \[[expr {$N-1}]:0\] code, input s, input integer want, input integer late);\n"
    append t "    begin c = code; sg = s; #(late ? [expr {$tsu/2}] : [expr {$tsu + 5}]); p1 = 1; #460; p1 = 0; #20; p2 = 1; #460; p2 = 0; #20;\n"
    append t "      if (late) begin if (dut.valid !== 1'b0) begin errs = errs + 1; \$display(\"late change not flagged\"); end end\n"
    append t "      else if (dut.valid !== 1'b1 || dut.weight != want) begin errs = errs + 1; \$display(\"code %0d sign %0d: weight %0d want %0d\", code, s, dut.weight, want); end\n    end\n  endtask\n"
    append t "  initial begin\n    for (i = 0; i < $N; i = i + 1) begin cyc(1 << i, 0, 1 << i, 0); cyc(1 << i, 1, -(1 << i), 0); end\n"
    append t "    cyc([expr {(1<<$N)-1}], 0, [expr {(1<<$N)-1}], 0); cyc([expr {(1<<$N)-1}], 1, -[expr {(1<<$N)-1}], 0); cyc(0, 0, 0, 0);\n"
    append t "    cyc(5, 0, 5, 1);\n    if (errs == 0) \$display(\"VECTORS OK\"); else \$display(\"VECTORS FAILED %0d\", errs);\n    \$finish;\n  end\nendmodule\n"
    util::spit $tb $t
    set vvp [dir views tb_mdac.vvp]
    lassign [util::run [list iverilog -g2012 -o $vvp $v $tb]] c1 l1
    lassign [expr {$c1 == 0 ? [util::run [list vvp -n $vvp]] : [list 1 $l1]}] c2 l2
    set vok [expr {$c2 == 0 && [string match "*VECTORS OK*" $l2]}]
    dict append res report "verilog vectors (single-bit codes of both signs, full scale, a bit changed inside the setup time): [expr {$vok ? "pass" : "FAIL: [string trim $l2]"}]\n"
    if {!$vok} { dict set res ok 0 }
    spec::record mdac views.lef_verilog - - layout [expr {[dict get $res ok] ? "present" : "missing"}]
    return $res
}

# ---------------------------------------------------------------- datasheet (blocks/mdac/sheet.tcl)
proc ::mdac::blk::hand_figure {id c t} {
    set s [sizes]
    set nu [expr {(1 << [dict get $s p bits]) - 1}]
    switch $id {
        mdac.dnl - mdac.inl { return "0 (nominal); 3 sigma mismatch [format %.3f [dict get $s e3]]" }
        mdac.sign_sym { return "<= [format %.3f [expr {[dict get $s eleak] + 0.05}]] (M11 + M14)" }
        mdac.c_unit { return "C_u [format %.4g [expr {[dict get $s cu]*1e15}]], C_u,eff [format %.4g [expr {[dict get $s cue]*1e15}]]" }
        mdac.mc_dnl - mdac.mc_inl { return "3 sigma: [format %.3f [dict get $s e3]]" }
        mdac.unit_sigma { return [format %.4f [expr {[dict get $s su]*100}]] }
        mdac.dnl_sigma { return [format %.2f [expr {[spec::limit mdac.dnl]/([dict get $s su]*sqrt($nu))}]] }
        mdac.ktc_noise { return "<= [format %.4f [dict get $s ktc]]" }
        mdac.ron_path {
            set r [expr {[dict get $s rmax]*(2.0/[dict get $s wsh] + 1.0/[lindex [dict get $s wb] end])}]
            return "<= [format %.4g [expr {$r/1e3}]] (worst corner)"
        }
        mdac.par_bit { return "0 (identical units)" }
        mdac.area { return [format %.1f [dict get $s area_total]] }
        mdac.fault_half_msb { return "fail (MSB weight [expr {1 << ([dict get $s p bits] - 2)}])" }
    }
    return "-"
}

# The CACE datasheet (major-transition DNL and sign symmetry over corners and temperatures);
# where CACE cannot run, the ngspice decks' figures stand and the datasheet says so.  Run by the
# datasheet verb (blocks/mdac/sheet.tcl, which builds docs/datasheets/mdac.md).
proc ::mdac::blk::cace_run {opts} {
    if {[info commands ::mdac::cace::run] eq ""} { source [file join [util::root] blocks mdac cace.tcl] }
    set o [dict create jobs [dict get $opts jobs]]
    if {[dict get $opts short]} { dict set o corners {tt}; dict set o temps {27} }
    set r [::mdac::cace::run $o]
    if {[dict get $r ran] eq "cace"} {
        set txt "CACE [lindex [cace::available] 1] (parameter mdac_w: major-transition DNL and full-scale sign symmetry; status [dict get $r status]) for the figures below marked CACE, and the ngspice decks of blocks/mdac/bench.tcl for every other figure"
        set o2 "result\tcondition\tvalue\n"
        dict for {res vals} [dict get $r figures] { foreach {k v} $vals { append o2 "$res\t$k\t$v\n" } }
        util::spit [dir cace_figures.tsv] $o2
    } else {
        set txt "ngspice decks (blocks/mdac/bench.tcl); CACE not used: [dict get $r reason]"
        file delete -force [dir cace_figures.tsv]
    }
    util::spit [dir cace ran.txt] $txt
    return $r
}

# Lines `oddtap check mdac` prints above the table: the unit capacitor, hand and chosen, and
# what the other model's coefficient would make of it; the extracted unit when there is one.
proc ::mdac::blk::check_notes {} {
    set f [dir sizes.tcl]
    if {![file exists $f]} { return {} }
    set sizes {}
    source $f
    set s $sizes
    set o {}
    lappend o [format "unit capacitor: chosen W = L = %s um (capm.1; matching needs %s um with the simulated libs.tech/combined coefficient), C_u %.4g fF, hand C_u,eff %.4g fF (per-unit parasitic %.3g fF)" \
        [dict get $s w] [format %.3f [expr {[sizing::mm_coeff sw_mm_cmim]/([dict get $s p e_mm]/(3.0*sqrt((1 << [dict get $s p bits]) - 1))) - [sizing::cap_param sw_cap_mim_dw]*1e6}]] \
        [expr {[dict get $s cu]*1e15}] [expr {[dict get $s cue]*1e15}] [expr {[dict get $s cr]*1e15}]]
    lappend o [format "  sigma_u %.3f %%, 3-sigma full-scale weight error %.3f LSB (combined); with libs.ref's 2.8 %%*um: %.3f LSB, unit side %s um" \
        [expr {[dict get $s su]*100}] [dict get $s e3] [dict get $s e3ref] [dict get $s wref]]
    set pb [dir pex par_bit.txt]
    if {[file exists $pb]} {
        foreach l [split [util::slurp $pb] \n] { if {[string match "effective unit*" $l]} { lappend o "  extracted: $l" } }
    }
    return $o
}
