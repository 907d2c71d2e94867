# Delay-line bench: the eight slots sample, hold for eight periods and drive their MDAC loads.
#
# DUT: .subckt delayline vin s0..s7 tap0..tap7 ibias vdd vss (schematic or extracted netlist).
# Bench-only elements: the input source, the sampling clocks (0 .. V_boost, the clock driver is not
# part of the block), the ibias current source, the supply, and per tap a lumped model of one
# tap's MDAC (hand analysis sec. 7, D7): its bottom plates, n_u unit MIM capacitors of the MDAC's
# unit (the kit's cap_mim_m3_1, MF = n_u) plus k_bp for the bottom-plate parasitic, reached through
# an ideal switch of R_mdac in phase m and returned to V_ref (the MDAC reference) otherwise.
#
# Period n (T = 1/f_s): slot n mod 8 tracks 0 .. t_tr (its clock falls in t_fall, ending at t_tr;
# sin falls 3 ns later, the input moves 5 ns later); phase m
# t_tr + t_nov .. + t_m (the MDACs on the taps); the rest is the amplify phase.
# Rounds of eight periods (each slot samples once per round, or none in a hold round):
#   R1: even slots sample lo, odd hi; input parked at hi outside the tracking windows
#   H1: no sampling, input at hi           (the lo samples held against the opposite end)
#   R2: even slots hi, odd lo; input parked at lo
#   H2: no sampling, input at lo           (the hi samples held against the opposite end)
#   M:  every slot samples mid (short form: slot 0 only)
# Figures (per temperature; the deck runs every temperature of one corner, the library loads once):
#   first use f = V(MDAC node) at the end of phase m of the sampling period; last use l = the same
#   seven periods later (the eighth period of the sample's life); droop = |l - f|;
#   held_err = |l - mean of l over the slots at the same input|; gain, offset from the means at
#   lo and hi; inl = mean f(mid) - (mean f(lo) + mean f(hi))/2; track_err = V(h) - V(vin) just
#   before the switch opens; settle_err = |V(MDAC node) at the end of phase m - V(tap) just before
#   phase m|; supply current = average of the vdd source (bias reference included); ktc = the
#   integrated noise at slot 0's hold node with its switch on (noise analysis at t = 0).
package require oddtap::util
package require oddtap::spice

namespace eval ::dlbench {}

# The rounds of the sequence: list of {kind even odd idle}.
proc ::dlbench::rounds {short} {
    set r {{R lo hi hi} {H - - hi} {R hi lo lo} {H - - lo}}
    lappend r [list M mid mid mid]
    return $r
}

# The periods of the sequence: list of {n kind slot level idle} (slot -1 = none samples).
proc ::dlbench::periods {short {mc 0}} {
    set out {}
    set n 0
    foreach r [rounds $short] {
        lassign $r kind ev od idle
        if {$mc && $kind ne "R"} continue
        for {set k 0} {$k < 8} {incr k} {
            if {$kind eq "M" && $short && $k > 0} break
            switch $kind {
                R { lappend out [list $n R $k [expr {$k % 2 ? $od : $ev}] $idle] }
                H { lappend out [list $n H -1 - $idle] }
                M { lappend out [list $n M $k mid $idle] }
            }
            incr n
        }
    }
    if {$mc} {
        # the Monte Carlo uses first uses only: one more period is enough
        lappend out [list $n H -1 - mid]
    }
    return $out
}

# Deck body.  s: sizes; b: dict cellfile probe(proc name) temps short mc r_mdac n_u cu k_bp
proc ::dlbench::body {s b} {
    set T [expr {1.0/[dict get $b fs]}]
    set ttr [dict get $b t_tr]; set tnov [dict get $b t_nov]; set tm [dict get $b t_m]; set te [dict get $b t_edge]; set tf [dict get $b t_fall]
    set vb [dict get $s v_boost]
    set lv [dict create lo [dict get $s vin_lo] hi [dict get $s vin_hi] mid [expr {([dict get $s vin_lo] + [dict get $s vin_hi])/2.0}]]
    set per [periods [dict get $b short] [dict get $b mc]]
    set np [llength $per]
    set tstop [expr {$np*$T}]
    set o "* delay-line bench: $np periods, [expr {[dict get $b short] ? "short" : "full"}] form\n"
    append o ".include [dict get $b cellfile]\n"
    append o "Vdd vdd 0 1.2\nVss vss 0 0\nIbias vdd ibias [dict get $s ib]\n"
    # input: the sampled level from the period start until 5 ns after the hold instant, else idle
    set vin [list 0 [dict get $lv [lindex $per 0 3]]]
    set clk [dict create]
    for {set k 0} {$k < 8} {incr k} { dict set clk $k [list 0 0] }
    foreach x $per {
        lassign $x n kind k lev idle
        set t0 [expr {$n*$T}]
        set vi [dict get $lv $idle]
        if {$kind ne "H"} {
            set v [dict get $lv $lev]
            if {$n > 0} { lappend vin $t0 [lindex $vin end] [expr {$t0 + $te}] $v }
            lappend vin [expr {$t0 + $ttr + 5e-9}] $v [expr {$t0 + $ttr + 5e-9 + $te}] $vi
            set c [dict get $clk $k]
            # slot 0 starts high at t = 0: the operating point of the noise analysis has its switch on
            if {$n == 0} { set c [list 0 $vb] } else { lappend c $t0 0 [expr {$t0 + $te}] $vb }
            # the falling edge (the hold instant) takes t_fall and ends at t_tr
            lappend c [expr {$t0 + $ttr - $tf}] $vb [expr {$t0 + $ttr}] 0
            dict set clk $k $c
        } else {
            lappend vin $t0 [lindex $vin end] [expr {$t0 + $te}] $vi
        }
    }
    append o "Vin vin 0 PWL([join $vin { }]) ac 1\n"
    # sin: the input switch on (and the shunt off) while a slot samples, 3 ns past its hold instant
    set sp [list 0 $vb]
    foreach x $per {
        lassign $x n kind
        if {$kind eq "H"} continue
        set t0 [expr {$n*$T}]
        if {$n > 0} { lappend sp $t0 0 [expr {$t0 + $te}] $vb }
        lappend sp [expr {$t0 + $ttr + 3e-9}] $vb [expr {$t0 + $ttr + 3e-9 + $te}] 0
    }
    # the clock drivers get 100 ohm of output resistance (a real driver has more; an ideal source
    # on a bare gate stalls the solver at an edge)
    append o "Vsin sin_d 0 PWL([join $sp { }])\nRsin sin_d sin 100\n"
    for {set k 0} {$k < 8} {incr k} { append o "Vs$k s${k}_d 0 PWL([join [dict get $clk $k] { }])\nRs$k s${k}_d s$k 100\n" }
    # the MDAC loads
    set mp [list 0 0]; set rp [list 0 1]
    foreach x $per {
        set t0 [expr {[lindex $x 0]*$T}]
        set a [expr {$t0 + $ttr + $tnov}]; set e [expr {$a + $tm}]
        lappend mp $a 0 [expr {$a + $te}] 1 $e 1 [expr {$e + $te}] 0
        lappend rp [expr {$a - 5e-9}] 1 [expr {$a - 5e-9 + $te}] 0 [expr {$e + 5e-9}] 0 [expr {$e + 5e-9 + $te}] 1
    }
    append o "Vphm phm 0 PWL([join $mp { }])\nVphr phr 0 PWL([join $rp { }])\nVref vref 0 [dict get $s v_ref]\n"
    append o ".model swm sw vt=0.5 vh=0.1 ron=[dict get $b r_mdac] roff=1e13\n.model swr sw vt=0.5 vh=0.1 ron=1k roff=1e13\n"
    set cu [dict get $b cu]
    set wu [dict get $b wu]
    for {set k 0} {$k < 8} {incr k} {
        append o "Sm$k tap$k mb$k phm 0 swm\nSr$k mb$k vref phr 0 swr\n"
        append o "XCL$k mb$k vss sky130_fd_pr__cap_mim_m3_1 W=$wu L=$wu MF=[dict get $b n_u]\n"
        append o "Cbp$k mb$k vss [expr {[dict get $b k_bp]*[dict get $b n_u]*$cu}]\n"
    }
    # the DUT's ports by name, in the order of its .subckt line
    set nets {}
    foreach pn [dict get $b ports] {
        if {$pn ni [concat vin sin ibias vdd vss [lmap k {0 1 2 3 4 5 6 7} {set _ s$k}] [lmap k {0 1 2 3 4 5 6 7} {set _ tap$k}]]} {
            util::fail "delay-line bench: unexpected port '$pn' of [dict get $b dut]"
        }
        lappend nets $pn
    }
    if {[llength $nets] != 21} { util::fail "delay-line bench: [dict get $b dut] has [llength $nets] ports, not 21" }
    append o "Xdut [join $nets { }] [dict get $b dut]\n"
    # control: every temperature; measurement vectors are named m_* (never a node's name)
    append o ".control\n"
    foreach t [dict get $b temps] {
        set tg [tag $t]
        append o "option temp=$t\n"
        if {!([dict get $b mc])} {
            append o "noise v([{*}[dict get $b probe] 0]) vin dec 10 1 1e12 1\n"
            append o "let m_ktc = onoise_total\necho \"@@ ktc$tg \$&m_ktc\"\nset s_ktc = \$&m_ktc\n"
        }
        append o "tran 1n $tstop 0 10n\n"
        foreach x $per {
            lassign $x n kind k lev idle
            set t0 [expr {$n*$T}]
            set a [expr {$t0 + $ttr + $tnov}]; set e [expr {$a + $tm - 1e-9}]
            # every slot's MDAC node at the end of phase m, and its tap just before phase m
            for {set j 0} {$j < 8} {incr j} {
                append o "meas tran m_b${n}_$j find v(mb$j) at=$e\necho \"@@ b$n.$j$tg \$&m_b${n}_$j\"\n"
                if {$kind eq "R"} {
                    append o "meas tran m_p${n}_$j find v(tap$j) at=[expr {$a - 6e-9}]\necho \"@@ p$n.$j$tg \$&m_p${n}_$j\"\n"
                }
            }
            if {$kind ne "H"} {
                set th [expr {$t0 + $ttr - $tf - 2e-9}]
                append o "meas tran m_h$n find v([{*}[dict get $b probe] $k]) at=$th\nmeas tran m_v$n find v(vin) at=$th\n"
                append o "let m_tr$n = m_h$n - m_v$n\necho \"@@ tr$n$tg \$&m_tr$n\"\n"
            }
        }
        append o "meas tran m_idd avg i(Vdd) from=0 to=$tstop\nlet m_i = -m_idd\necho \"@@ idd$tg \$&m_i\"\n"
        if {[dict exists $b cace] && [dict get $b cace]} { append o [cace_tail $per] }
    }
    append o ".endc\n"
    return $o
}

# For the CACE datasheet: the figures of one temperature computed in the control section (the
# worst droop, tracking, settling and crosstalk, and the current), in SI units (the crosstalk as a
# fraction: CACE shows it in %), as the control variables s_droop s_track s_settle s_xtalk s_idd (s_ktc: the noise analysis).
proc ::dlbench::cace_tail {per} {
    set o "let r_droop = 0\nlet r_track = 0\nlet r_settle = 0\nlet r_xtalk = 0\n"
    set up {apply {{v e} { return "let m_x = $e\nif m_x > $v\nlet $v = m_x\nend\n" }}}
    foreach x $per {
        lassign $x n kind k
        if {$kind eq "H"} continue
        append o [{*}$up r_track "abs(m_tr$n)"]
        if {$kind ne "R"} continue
        append o [{*}$up r_droop "abs(m_b[expr {$n + 7}]_$k - m_b${n}_$k)"]
        for {set j 0} {$j < 8} {incr j} { append o [{*}$up r_settle "abs(m_b${n}_$j - m_p${n}_$j)"] }
        if {$n < 8} continue
        foreach j [list [expr {$k - 1}] [expr {$k + 1}]] {
            if {$j < 0 || $j > 7} continue
            set m [expr {$j > $k ? $n + ($j - $k) : $n + 8 + ($j - $k)}]
            if {$m > [lindex $per end 0]} continue
            lassign [lindex $per $m] - mk mj
            if {$mk eq "H" || $mj != $j} continue
            append o [{*}$up r_xtalk "abs((m_b${m}_$k - m_b[expr {$m - 1}]_$k)/(m_b${m}_$j - m_b[expr {$m - 1}]_$j))"]
        }
    }
    foreach v {droop track settle xtalk} { append o "set s_$v = \$&r_$v\n" }
    append o "set s_idd = \$&m_i\n"
    return $o
}

proc ::dlbench::tag {t} { return "__[string map {- m . p} $t]" }

# Figures of one temperature from a deck's parsed output f (dict name -> value).
# Returns dict: held_err droop track_err settle_err gain offset inl idd ktc (volts, amps) and, for
# the Monte Carlo, per-slot lo/hi first-use values (slots {k {lo hi}}).
proc ::dlbench::figures {f t s short {mc 0}} {
    set tg [tag $t]
    set g {apply {{f k} { if {[dict exists $f $k]} { return [dict get $f $k] } ; return NA }}}
    set per [periods $short $mc]
    set np [llength $per]
    set first [dict create]; set last [dict create]
    set bad 0
    set tr 0; set se 0
    foreach x $per {
        lassign $x n kind k lev idle
        if {$kind eq "H"} continue
        set fv [{*}$g $f b$n.$k$tg]
        set h [{*}$g $f tr$n$tg]
        if {$fv eq "NA" || $h eq "NA"} { incr bad; continue }
        set tr [expr {max($tr, abs($h))}]
        dict lappend first $lev [list $k $fv]
        if {$kind eq "R" && !$mc} {
            set lv [{*}$g $f b[expr {$n + 7}].$k$tg]
            if {$lv eq "NA"} { incr bad; continue }
            dict lappend last $lev [list $k $lv $fv]
            for {set j 0} {$j < 8} {incr j} {
                set bb [{*}$g $f b$n.$j$tg]; set pp [{*}$g $f p$n.$j$tg]
                if {$bb eq "NA" || $pp eq "NA"} { incr bad; continue }
                set se [expr {max($se, abs($bb - $pp))}]
            }
        }
    }
    # crosstalk: a held value's change over the period in which a neighbour slot resamples, per
    # unit change of the neighbour's tap (right neighbour in R2, left neighbour in M)
    set xt 0
    foreach x $per {
        lassign $x n kind k lev idle
        if {$kind ne "R" || $n < 8 || $mc} continue
        foreach j [list [expr {$k - 1}] [expr {$k + 1}]] {
            if {$j < 0 || $j > 7} continue
            # the period in which slot j resamples while slot k holds (k sampled in period n)
            set m [expr {$j > $k ? $n + ($j - $k) : $n + 8 + ($j - $k)}]
            if {$m > [lindex $per end 0]} continue
            lassign [lindex $per $m] - mk mj
            if {$mk eq "H" || $mj != $j} continue
            set a0 [{*}$g $f b[expr {$m - 1}].$k$tg]; set a1 [{*}$g $f b$m.$k$tg]
            set n0 [{*}$g $f b[expr {$m - 1}].$j$tg]; set n1 [{*}$g $f b$m.$j$tg]
            if {"NA" in [list $a0 $a1 $n0 $n1]} { incr bad; continue }
            if {abs($n1 - $n0) < 0.1} continue
            set xt [expr {max($xt, abs(($a1 - $a0)/($n1 - $n0)))}]
        }
    }
    set out [dict create]
    if {$bad} {
        foreach k {held_err droop track_err settle_err gain offset inl idd ktc xtalk} { dict set out $k NA }
        dict set out slots {}
        return $out
    }
    set mean {apply {{l i} { set s 0.0; foreach x $l { set s [expr {$s + [lindex $x $i]}] }; expr {$s/[llength $l]} }}}
    set lo [dict get $s vin_lo]; set hi [dict get $s vin_hi]
    set slots [dict create]
    if {$mc} {
        foreach lev {lo hi} { foreach x [dict get $first $lev] { dict set slots [lindex $x 0] $lev [lindex $x 1] } }
        dict set out slots $slots
        return $out
    }
    set he 0; set dr 0
    foreach lev {lo hi} {
        set m [{*}$mean [dict get $last $lev] 1]
        foreach x [dict get $last $lev] {
            lassign $x k lv fv
            set he [expr {max($he, abs($lv - $m))}]
            set dr [expr {max($dr, abs($lv - $fv))}]
        }
    }
    set mlo [{*}$mean [dict get $last lo] 1]; set mhi [{*}$mean [dict get $last hi] 1]
    set flo [{*}$mean [dict get $first lo] 1]; set fhi [{*}$mean [dict get $first hi] 1]
    set fmid [{*}$mean [dict get $first mid] 1]
    dict set out held_err $he
    dict set out droop $dr
    dict set out track_err $tr
    dict set out settle_err $se
    dict set out gain [expr {($mhi - $mlo)/($hi - $lo)}]
    dict set out offset [expr {($mhi + $mlo)/2.0 - ($hi + $lo)/2.0}]
    dict set out inl [expr {$fmid - ($flo + $fhi)/2.0}]
    dict set out idd [{*}$g $f idd$tg]
    dict set out ktc [{*}$g $f ktc$tg]
    dict set out xtalk $xt
    dict set out slots {}
    return $out
}
